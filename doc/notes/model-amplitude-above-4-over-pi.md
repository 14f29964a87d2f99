# Amplitude above (4/pi) I Rp

## What failed

The first cut of the amplitude model took the tail current from the DAC's operating point and the tank's Rp from its AC run, and set A = (4/pi) I Rp. At tt on the extracted core, with Rp = 292 ohm at vtune 0.6 V, this gives 0.744 V at code 16 and 0.409 V at code 8. The code staircase of the extracted core gives 0.841 V and 0.513 V, so the model read 13% and 25% low, against the 10% that model_amplitude allows. The core's supply current in oscillation is within 0.1 mA of the operating point's at every code, so the tail current is not the cause.

## Cause

The PMOS pair has no tail of its own. Within a cycle the tank's common mode is held by the varactor wells and the fixed capacitors, so each PMOS conducts a peaked current whose average, not its peak, equals the NMOS side's. The differential tank current is then not a square wave of height I, and its fundamental exceeds (4/pi) I. Two quasi-static attempts at the pair's large-signal transconductance from DC sweeps missed this. With a floating source across the tank, so that the common mode balances the two pairs at every point, the differential current peaks at 0.89 mA at code 16, which predicts 0.37 V. With the common mode forced, the PMOS current grows without bound, which puts the onset two codes early.

## Fix

model_amp drives the pair, tail DAC, varactors and fixed capacitors with a growing sine through a floating source, at seven codes, so that the common mode and the tail node move as they do in oscillation. The amplitude at which the delivered fundamental meets the coil's loss agrees with the staircase within 3% at codes 10 to 31 at tt. The model keeps the specification's form, (4/pi) I Rp with a describing-function onset and a clip at the voltage limit, and takes a current gain (1.5 to 1.7), the limit and the clip's order from these balance amplitudes at the same corner. It is never fitted to the staircase that it is compared against.

## Onset

With every code's drive grown over 60 ns, ff_hot read no oscillation at code 3 from the sine drive, while the extracted core settles to 0.116 V there, so err_ratio was 3.87. At that growth rate the tail node and the common mode lag the amplitude near onset, where the balance is flat. A drive grown over 150 ns finds 0.113 V at code 3, and the bench now uses it for codes 3, 4 and 6. The CI run of eca452f then gives err_ratio 0.420, 1.654, 0.760 and 0.168 at tt, ss_cold, ss_hot and ff_hot. At ss_cold the model puts code 2 at 0.063 V, where the core settles to 0.014 V. The cause was the model's linear fit of the tail DAC, which put code 2 at 0.328 mA where the DAC gives 0.301 mA. The model now follows the DAC's compression, and model_amplitude is met at every corner (note "Model's tail DAC compresses").
