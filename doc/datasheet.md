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
| vrefp | analog in | detector threshold, 0.845 V |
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
| vrefn, vrefp | 0.45 V and 0.845 V, each through at most 2 kohm |
| clk | 50 MHz, edges of 50 ps or slower |
| LO pin load | 50 fF each |

## Calibrating and powering down

Raise en with clk running, once vdd has settled within 1.08 to 1.32 V. A search made while vdd is still rising finds its code at a lower supply than the one it then runs at, and the amplitude can end above its window once the supply settles. The search waits two clock cycles for its synchroniser, then tries code 16 for eight cycles so that the oscillator can start from rest, and each further bit for four cycles. The comparator is strobed in the last cycle of each trial, and the bit is kept when the amplitude reads below the trip. done rises 27 clock edges after en (about 0.53 us), and railed rises with it if the search ended at code 0 or 31, which means the amplitude target could not be reached. After done the code holds, and you can stop clk. To calibrate again, for example after a large change of supply or temperature, drop en and raise it again. en clears the search asynchronously, so the new search starts from code 16 whatever state the old one was in.

With en low, every path from vdd is off and the macro draws leakage only. The tail DAC's reference diode stays biased from iref, whose current comes from outside the macro.

## Performance

Every figure below comes from the run of `.ci/run` on a clean clone of commit 7642861 on 2026-12-25 (`signoff run signoff/bauvco.toml`). The view column says what was simulated. "Extracted" means the drawn core's extraction (pair, varactors, fixed capacitors and tail DAC with their routing, and the routing resistance of the tank nodes) together with the extracted detector, comparator and nbias, with the LO path and the pin buffers from their schematics. "Extracted core alone" is the drawn core with the extracted nbias and the coil, without the detector and the LO loads. "Model" is the Verilog-A model with that corner's parameters.

| figure | view | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| supply, temperature | | 1.20 V, 27 C | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C |
| calibrated code | extracted | 15 | 19 | 17 | 14 |
| calibrated amplitude, differential peak (V) | extracted | 0.782 | 0.787 | 0.782 | 0.783 |
| frequency at vtune 0.1 V (GHz) | extracted | 2.3224 | 2.3500 | 2.3679 | 2.2880 |
| frequency at vtune 0.6 V (GHz) | extracted | 2.4095 | 2.4728 | 2.4854 | 2.3538 |
| frequency at vtune 1.1 V (GHz) | extracted | 2.6349 | 2.7216 | 2.7112 | 2.5419 |
| tuning gain, vtune 0.35 to 0.85 V (MHz/V) | extracted | 306 | 401 | 361 | 229 |
| supply pushing at vtune 0.6 V (MHz/V) | extracted | 247 | 337 | 298 | 206 |
| calibration time after en (us) | extracted | 0.527 | 0.527 | 0.527 | 0.527 |
| supply current, calibrated (mA) | extracted | 4.04 | 3.66 | 3.86 | 4.49 |
| supply current, en low (uA) | extracted | 0.15 | 0.11 | 0.17 | 0.72 |
| amplitude after the supply moves to the far end (V) | extracted | 0.825 | 0.912 | 0.897 | 0.711 |
| tank Rp and Q at vtune 0.1 V (ohm, -) | extracted core alone | 253, 8.50 | 263, 8.73 | 266, 8.75 | 246, 8.37 |
| phase noise at 1 MHz, estimate (dBc/Hz) | extracted | -119.6 | -118.7 | -118.6 | -119.9 |
| amplitude step from the calibrated code to the next (mV) | extracted core alone | 26.5 | 21.6 | 22.6 | 35.9 |
| amplitude at code 31 (V) | extracted core alone | 1.063 | 0.9645 | 0.980 | 1.145 |
| model amplitude error, worst code, over max(10%, 30 mV) | model | 0.45 | 0.49 | 0.26 | 0.88 |

Seven of the macro's eleven blocks are drawn. The LO path and the pin buffers are not drawn yet and the blocks are not yet assembled into one macro, so the whole macro has no area figure. The sizes below are the bounding boxes that `make layout` printed at 7642861.

| block | size (um) | area (um2) |
|---|---|---|
| vco_core (vco_pair, vco_varactor, vco_caps and tail_dac, assembled) | 239.1 x 205.0 | 49011 |
| detector | 85.6 x 99.1 | 8485 |
| comparator | 14.6 x 24.4 | 356 |
| nbias | 40.4 x 18.4 | 741 |

The model is within its limit at every code and every corner. The supply pushing misses its stretch target of 20 MHz/V, because the tank's common mode, and with it the varactor bias, follows the supply. The amplitude after the supply moves comes from a calibration at the nominal detector. With the detector's trip 3 sigma high (26 mV) at ss_cold, the search kept code 20 (0.812 V) and the amplitude reached 0.938 V at 1.32 V (extracted core, top at ss_cold with vrefp raised by 22 mV at b946be1, before the varactors were widened to their present size). If your supply can move by that much after enable, calibrate again after it settles.

The plots in this datasheet are drawn by `scripts/plots.py` from the output folder of the run named in each title.

## Amplitude per code

The amplitude rises with the code from the oscillation's onset, between codes 2 and 3 at every corner, and flattens above about 0.9 V as the pair reaches its voltage limit. The calibration needs only the codes around 0.80 V, where one code moves the amplitude by 22 to 36 mV. The points are the extracted core alone (core, bias and coil, without the detector and LO loads) stepped down from code 31 at vtune 0.6 V, and the lines are the model with that corner's parameters.

![Amplitude against code](amplitude-code.png)

## Tuning

The varactors alone cover the band at every corner. Because the tank's common mode sets the varactors' bias together with vtune, the band moves with process and temperature by about 130 MHz, and the locking loop must be able to drive vtune across 0.1 to 1.1 V. The calibrated amplitude stays between 0.75 and 0.85 V at the vtune that gives each band edge.

The band sits highest with slow transistors at 1.08 V and 85 C with best-case passives, where vtune 0.1 V gives 2.388 GHz, and lowest with fast transistors at 1.32 V and 85 C with worst-case passives, where vtune 1.1 V gives 2.526 GHz. These two figures come from the whole circuit, extracted, at a 5 ps step ceiling (`make crossings` on the sources of 7642861). The plotted curves come from a 10 ps ceiling, which reads 3 to 5 MHz low.

![Frequency against vtune](frequency-vtune.png)

## Phase noise

The phase noise is an estimate from Leeson's formula with Rael's noise factor for the complementary pair, because ngspice has no periodic noise analysis. At each corner, the bench finds the calibrated code by replaying the search on transistors, and then reads Q and Rp from an AC run of the tank, the amplitude from a transient, and gamma and the tail's g_do from noise and operating-point runs. The kit gives the pair's PMOS a gamma of 1.36 to 1.93, so Rael's F is 6.4 to 12.2. The estimate leaves out the pair's flicker noise. It also leaves out the tail current's low-frequency noise, from the tail DAC's flicker noise and from any noise on the iref current, which moves the frequency because the frequency depends on the tail current. The estimate may therefore be optimistic at small offsets and at 1 MHz as well.

| part of the estimate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| calibrated code, replayed search | 16 | 19 | 17 | 14 |
| loaded Q | 8.637 | 9.048 | 9.023 | 8.422 |
| Rp (ohm) | 264.8 | 283.7 | 285.8 | 253.6 |
| tail current (mA) | 2.001 | 1.821 | 1.978 | 2.093 |
| gamma | 1.557 | 1.927 | 1.527 | 1.359 |
| tail g_do (mS) | 36.4 | 42.8 | 31.7 | 31.4 |
| Rael's F | 8.32 | 12.20 | 7.86 | 6.39 |

The replayed search at tt keeps code 16, one above the whole circuit's code 15. In the whole circuit at tt, code 16 read -0.19 mV of vpk - vrep at its strobe against the comparator's -0.21 mV offset, so a small difference between the two benches decides that bit.

![Phase-noise estimate against offset](phase-noise.png)

## Behavioural model

`model/bauvco.va` is a continuous-time Verilog-A model for system simulation, compiled by OpenVAF (`make model` writes `build/model/bauvco.osdi`). Load it in ngspice with `pre_osdi` and instantiate it as below. It gives a sinusoidal differential output around v_cm, and two monitor outputs, amp (the differential peak amplitude in volts) and freq (the frequency in GHz).

```
nvco outp outn vtune b4 b3 b2 b1 b0 en amp freq vdd 0 vco
.model vco bauvco_model rp=279.43 ...
```

The code pins and en read high above half of vdd. The tail current of a code is I = N i_unit / (1 + sqrt(N i_unit / i_half)), where N counts the units that are on (1 + b0 + 2 b1 + 4 b2 + 8 b3 + 16 b4 with en high, the keep-alive unit included, and 0 with en low). It follows the DAC's compression, about 15% at full scale. The amplitude solves the describing-function balance of a pair whose differential current is current_gain I tanh(g0 v / (current_gain I)), with I the tail current of the code and g0 = gm_1ma (I / 1 mA)^gm_exponent. It is zero below a loop gain g0 rp of one, tends to (4/pi) current_gain I rp above it, and is clipped softly at a_lim with the order clip_order. The frequency is 1 / (2 pi sqrt(l_tank C)), with C = c_mid - c_swing tanh((vtune - v_mid) / v_width). The amplitude follows the code without delay, so the model does not show start-up or the envelope's settling.

The bench model_amp fits the parameters at each corner and writes them to `parameters.txt` in its run folder. The typical set is below.

```
.model vco bauvco_model l_tank=2n rp=279.43 c_mid=2.1405p c_swing=0.3666p v_mid=0.6 v_width=0.4
+ v_cm=0.684 i_unit=0.1371m i_half=86.74m gm_1ma=6.129m gm_exponent=0.7029 current_gain=1.52
+ a_lim=1.3 clip_order=2
```

These parameters describe the core alone at vtune 0.6 V. The frequency law comes from small-signal AC runs of the tank at the operating point, with a shift for the large-signal capacitance, so it reads about 11 MHz above the oscillating core at tt (2.4325 against 2.4215 GHz).
