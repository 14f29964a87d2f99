# bauvco datasheet

bauvco is a 2.4 GHz complementary LC VCO hard macro for IHP SG13G2. You connect a 2.0 nH differential coil with a Q of about 10 between outp and outn, and the macro tunes it across 2.400 to 2.4835 GHz with accumulation-mode varactors on vtune. At every rising edge of en it calibrates its own tail current: a 5-bit successive-approximation search sets a binary-weighted NMOS tail DAC so that the differential peak amplitude at the tank is 0.80 V, just below the voltage-limited edge at the lowest supply. A buffered rail-to-rail LO and a divide-by-2 input stage follow the tank.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| outp, outn | analog | tank nodes, to the off-core coil |
| vtune | analog in | varactor wells, 0.1 to 1.1 V |
| iref | analog in | 25 uA bias current into the macro |
| vrefn | analog in | detector bias, 0.45 V |
| vrefp | analog in | detector threshold, 0.856 V |
| en | digital in | high enables the macro, and a rising edge starts a calibration |
| clk | digital in | 50 MHz search clock |
| lo_p, lo_n | digital out | buffered LO, rail to rail, for 50 fF each |
| div2_out | digital out | divider input stage, half the tank frequency |
| code[4:0], done, railed | digital out | calibrated code, search finished, search ended at code 0 or 31 |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| junction temperature | -40 to 85 C |
| coil | 2.0 nH differential, Q of 10 at 2.4 GHz, off-core |
| iref | 25 uA from a source of at least 1 Mohm |
| vrefn, vrefp | 0.45 V and 0.856 V, each through at most 2 kohm |
| clk | 50 MHz, edges of 50 ps or slower |
| LO pin load | 50 fF each |

## Calibrating and powering down

Raise en with clk running. The search waits two clock cycles for its synchroniser, then tries code 16 for eight cycles so that the oscillator can start from rest, and each further bit for four cycles. The comparator is strobed in the last cycle of each trial, and the bit is kept when the amplitude reads below the trip. done rises 27 clock edges after en (about 0.53 us), and railed rises with it if the search ended at code 0 or 31, which means the amplitude target could not be reached. After done the code holds, and you can stop clk. To calibrate again, for example after a large change of supply or temperature, drop en and raise it again. en clears the search asynchronously, so the new search starts from code 16 whatever state the old one was in.

With en low, every path from vdd is off and the macro draws leakage only. The tail DAC's reference diode stays biased from iref, whose current comes from outside the macro.

## Performance

Every figure below comes from the run of `.ci/run` on a clean clone of commit eca452f on 2026-12-24 (`signoff run signoff/bauvco.toml`). The CI run of e33c2d8 gave the same figures. The view column says what was simulated. "Extracted core" means the drawn core's extraction (pair, varactors, fixed capacitors and tail DAC with their routing) with every other block from its schematic. "Model" is the Verilog-A model with that corner's parameters.

| figure | view | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| supply, temperature | | 1.20 V, 27 C | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C |
| calibrated code | extracted core | 15 | 19 | 17 | 13 |
| calibrated amplitude, differential peak (V) | extracted core | 0.807 | 0.806 | 0.810 | 0.779 |
| frequency at vtune 0.1 V (GHz) | extracted core | 2.3275 | 2.3547 | 2.3744 | 2.2941 |
| frequency at vtune 0.6 V (GHz) | extracted core | 2.4181 | 2.4816 | 2.4961 | 2.3609 |
| frequency at vtune 1.1 V (GHz) | extracted core | 2.6505 | 2.7378 | 2.7287 | 2.5545 |
| tuning gain, vtune 0.35 to 0.85 V (MHz/V) | extracted core | 317 | 413 | 373 | 233 |
| supply pushing at vtune 0.6 V (MHz/V) | extracted core | 228 | 324 | 288 | 238 |
| calibration time after en (us) | extracted core | 0.527 | 0.527 | 0.527 | 0.527 |
| supply current, calibrated (mA) | extracted core | 4.04 | 3.66 | 3.86 | 4.35 |
| supply current, en low (uA) | extracted core | 0.15 | 0.11 | 0.17 | 0.71 |
| amplitude after the supply moves to the far end (V) | extracted core | 0.852 | 0.931 | 0.928 | 0.710 |
| phase noise at 1 MHz, estimate (dBc/Hz) | extracted core | -119.8 | -118.9 | -118.9 | -120.1 |
| amplitude step per code at the calibrated code (mV) | extracted core alone | 27.2 | 19.9 | 20.6 | 41.5 |
| amplitude at code 31 (V) | extracted core alone | 1.080 | 0.983 | 1.000 | 1.168 |
| model amplitude error, worst code, over max(10%, 30 mV) | model | 0.42 | 1.65 | 0.76 | 0.17 |

The drawn core measures about 239 um by 145 um. The detector, comparator, bias, LO path and pin buffers are not drawn yet, so the whole macro has no area figure.

The model misses its limit at ss_cold at code 2, the code at the edge of oscillation, where it gives 0.063 V and the core 0.014 V. Every other code at every corner is within the limit. The supply pushing misses its stretch target of 20 MHz/V, because the tank's common mode, and with it the varactor bias, follows the supply.

The plots in this datasheet are drawn by `scripts/plots.py` from the output folder of the run named in each title.

## Amplitude per code

The amplitude rises with the code from the oscillation's onset, between codes 2 and 3 at every corner, and flattens above about 0.9 V as the pair reaches its voltage limit. The calibration needs only the codes around 0.80 V, where one code moves the amplitude by 20 to 42 mV. The points are the extracted core alone (core, bias and coil, without the detector and LO loads) stepped down from code 31 at vtune 0.6 V, and the lines are the model with that corner's parameters.

![Amplitude against code](amplitude-code.png)

## Tuning

The varactors alone cover the band at every corner. Because the tank's common mode sets the varactors' bias together with vtune, the band moves with process and temperature by about 130 MHz, and the locking loop must be able to drive vtune across 0.1 to 1.1 V. The calibrated amplitude stays between 0.77 and 0.84 V at the vtune that gives each band edge.

![Frequency against vtune](frequency-vtune.png)

## Phase noise

The phase noise is an estimate from Leeson's formula with Rael's noise factor for the complementary pair, because ngspice has no periodic noise analysis. At each corner, the bench finds the calibrated code by replaying the search on transistors, and then reads Q and Rp from an AC run of the tank, the amplitude from a transient, and gamma and the tail's g_do from noise and operating-point runs. The kit gives the pair's PMOS a gamma of 1.36 to 1.93, so Rael's F is 6.3 to 12.6. Flicker noise of the pair is not included, so the estimate may be optimistic at small offsets.

| part of the estimate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| loaded Q | 8.98 | 9.33 | 9.48 | 8.83 |
| Rp (ohm) | 275.5 | 293.2 | 301.1 | 266.0 |
| tail current (mA) | 1.891 | 1.822 | 1.979 | 1.962 |
| gamma | 1.557 | 1.927 | 1.527 | 1.356 |
| tail g_do (mS) | 34.3 | 42.8 | 31.7 | 29.3 |
| Rael's F | 8.17 | 12.56 | 8.20 | 6.27 |

![Phase-noise estimate against offset](phase-noise.png)

## Behavioural model

`model/bauvco.va` is a continuous-time Verilog-A model for system simulation, compiled by OpenVAF (`make model` writes `build/model/bauvco.osdi`). Load it in ngspice with `pre_osdi` and instantiate it as below. It gives a sinusoidal differential output around v_cm, and two monitor outputs, amp (the differential peak amplitude in volts) and freq (the frequency in GHz).

```
nvco outp outn vtune b4 b3 b2 b1 b0 en amp freq vdd 0 vco
.model vco bauvco_model rp=292.4 ...
```

The code pins and en read high above half of vdd. The amplitude solves the describing-function balance of a pair whose differential current is current_gain I tanh(g0 v / (current_gain I)), with I the tail current of the code and g0 = gm_1ma (I / 1 mA)^gm_exponent. It is zero below a loop gain g0 rp of one, tends to (4/pi) current_gain I rp above it, and is clipped softly at a_lim with the order clip_order. The frequency is 1 / (2 pi sqrt(l_tank C)), with C = c_mid - c_swing tanh((vtune - v_mid) / v_width). The amplitude follows the code without delay, so the model does not show start-up or the envelope's settling.

The bench model_amp fits the parameters at each corner and writes them to `parameters.txt` in its run folder. The typical set is below.

```
.model vco bauvco_model l_tank=2n rp=292.4 c_mid=2.1176p c_swing=0.3737p v_mid=0.6 v_width=0.4
+ v_cm=0.684 i_keep=0.1957m i_bit0=0.1116m i_bit1=0.2232m i_bit2=0.4460m i_bit3=0.8902m
+ i_bit4=1.7724m gm_1ma=5.994m gm_exponent=0.7086 current_gain=1.44 a_lim=1.16 clip_order=3
```

These parameters describe the core alone at vtune 0.6 V. The frequency law comes from small-signal AC runs of the tank at the operating point, with a shift for the large-signal capacitance, so it reads about 20 MHz above the oscillating core at tt.
