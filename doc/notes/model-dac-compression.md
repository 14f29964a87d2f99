# Model's tail DAC compresses

## What failed

The amplitude model took its tail current from a linear least-squares fit of a keep-alive current and five bit currents over the DAC's 32 operating points. model_amplitude then missed at ss_cold, with err_ratio 1.654 at code 2. There the model gave 0.063 V, while the extracted core settles to 0.014 V. The fit put code 2 at 0.328 mA where the DAC gives 0.301 mA, and code 0 at 0.153 mA against 0.104 mA, so the model's onset came a code early.

## Cause

The DAC compresses. Each unit's current falls as V(tail) falls, at about 95 uA/V a unit at tt, and V(tail) falls as the total current rises, because the tank common mode drops and the NMOS pair's gate-source voltage grows. At tt, one unit alone gives 133 uA and each of the 32 units at code 31 gives 112 uA, so the full scale is about 15% below 32 times the keep-alive unit. A straight-line fit through this curve is worst at the ends, and the low end is where the onset lies.

## Fix

The model counts the units that are on, with N = 1 + b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 and the keep-alive unit (one unit, the same device as bit 0 in `ip/tail_dac.sp`) counted whenever en is high. It gives the tail current as

I = N i_unit / (1 + sqrt(N i_unit / i_half))

The form is empirical. V(tail) falls roughly with the square root of the current, as a square-law pair's gate-source voltage does, and the units lose current in proportion to the fall in V(tail), so the loss grows with about sqrt(N). Here i_unit is one unit's current with no compression, and i_half is the uncompressed total at which the DAC would give half of it.

The old parameters i_keep and i_bit0 to i_bit4 are replaced by i_unit and i_half. Every other parameter and every port is unchanged. model_amp fits the two parameters at each corner from the DAC's 32 operating points (its tail_currents run, with the pair and coil at DC), never from the staircase. With 1/I = (1/i_unit)/N + (1/sqrt(i_unit i_half))/sqrt(N), the fit is linear least squares on the relative error of 1/I. This gives the codes near onset the same weight as the full scale. The fit fails if the currents do not compress. On the operating points of all four corners, the square-root law is within 0.8% at every code. The hyperbolic law N i_unit / (1 + N i_unit / i_sat) misses code 0 by 2.9 to 3.4%, and a free power of that law adds a third parameter for little gain. The pytest case `test_fit_dac_recovers_the_law` returns known parameters to 1e-6 from synthetic currents.

## Results

Every figure below is from `signoff sim -j 1 signoff/bauvco.toml model_amp --corner CORNER --out build/helper/model-CORNER` at commit 3e48288. The four corners were run one at a time, taking 7 to 9 minutes each.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| err_ratio (at most 1) | 0.565 | 0.453 | 0.314 | 0.582 |
| worst code | 5 | 14 | 10 | 3 |
| i_unit (uA) | 137.08 | 107.23 | 128.81 | 160.92 |
| i_half (mA) | 86.97 | 68.33 | 77.16 | 104.74 |
| worst DAC fit error over 32 codes (%) | 0.71 | 0.59 | 0.32 | 0.77 |
| amplitude at code 31, staircase (V) | 1.081 | 0.978 | 1.000 | 1.170 |

The worst DAC fit error falls at code 0 at every corner, where the law reads low. At ss_cold, code 2 now reads 0.025 V in the model against 0.017 V in the core, with a ratio of 0.27, and at every corner the model begins to oscillate at the same code as the core. The remaining error comes from the describing function's shape rather than from the current. At ff_hot the model reads about 5% high at codes 5 to 9 and 4.6% low at code 31, and at ss_cold it reads 4.1 to 4.5% low at codes 12 to 16.

The err_ratio of 0.420 at tt and 0.168 at ff_hot in the CI run of eca452f are lower than these figures. The current gain, the voltage limit and the clip order were then fitted against the linear DAC's currents, whose errors probably offset part of the describing function's error above onset. This was not investigated further.

## Code 31 must settle

The staircase starts at code 31 from rest, and the noise seed gives the core a start of about 75 ns at ss_cold. With the first step 100 ns long, the envelope was still falling by 0.7 mV/ns at its end, and code 31 read 0.983 V. A staircase run at ss_cold alone, with a 500 ns first step (a scratch change of model_amp, not committed), shows that the envelope settles at 0.978 V by about 115 ns and holds there to within 1 mV up to 500 ns. The first step is now 150 ns. amp_code31_v is the staircase's settled amplitude at code 31 and is printed for the range row (at least 0.95 V). ss_cold has 28 mV of margin. You should rerun it once the tank routing's series resistance is in the extraction, because a lower Rp lowers this amplitude.

## Tank redraw: no balance at code 3

After the tank was redrawn (note "Tank routing resistance"), the CI run of 67ba58c missed model_amplitude at ss_hot (1.78 at code 6) and ff_hot (1.51 at code 3). At both corners the sine drive at code 3 found no surplus at any amplitude, 3 to 7 uA short of the coil's loss between 0.02 and 0.08 V, while the extracted core oscillates there at 0.074 V (ss_hot) and 0.081 V (ff_hot). The fit then had to hold code 3 near zero, which moved the onset late and took current_gain down to 1.14 at ss_hot, so the model read 18% low at codes 4 to 12.

The drive runs at the tank's small-signal resonance (2.572 GHz at ss_hot), which lies about 70 MHz above the oscillation, and next to onset the balance is flat, so a few percent of loss decides it. Three changes were tried.

- The tank AC run and the sine drive use the drawn core, as the staircase does, in place of the leaves, which lack the spines and the routing between them. A code whose drive finds no balance is left out of the large-signal fit, because a zero gives no amplitude to fit, and the onset there comes from the small-signal law alone. ss_hot then gave err_ratio 0.313 (code 5), but ff_hot gave 1.59, with the model at 0.034 V against 0.081 V at code 3 (`signoff sim -j 1 signoff/bauvco.toml model_amp --corner CORNER`, one corner at a time).
- A code without balance was driven again at the frequency of its own small-signal capacitance (2.381 GHz in place of 2.413 GHz at ff_hot). It still found no balance, and its small-signal conductance, now taken against the coil's loss at the lower frequency, moved the onset later, so ff_hot gave 2.71. This change was not kept.
- Code 3's drive grows over 400 ns in place of 150 ns, so the common mode and the tail keep up with the amplitude near onset. ff_hot then finds 0.0696 V at code 3 (core 0.0813 V) and gives err_ratio 0.585 (code 3). The core's envelope at code 3 on that staircase settles from 0.194 V to 0.081 V over the 60 ns dwell and moves by under 0.5 mV in its last 10 ns, so the core's figure is a settled oscillation. The first change stays as a fallback.
