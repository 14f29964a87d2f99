# bauvco

bauvco is a 2.4 GHz complementary LC VCO hard macro for IHP SG13G2. It drives an off-core 2.0 nH differential coil, tunes across 2.400 to 2.4835 GHz with accumulation-mode varactors, and runs from 1.08 to 1.32 V over -40 to 85 C. At enable it calibrates its own tail current: a 5-bit successive-approximation search sets a binary-weighted NMOS tail DAC so that the differential peak amplitude at the tank is 0.80 V. A buffered LO with pin drivers and a divide-by-2 input stage follow the tank. With en low the macro draws leakage only.

## Block diagram

```
              vdd
               |
   +-----------+------------+     outp, outn to the off-core coil
   | vco_pair: PMOS pair  [D]|
   |   (DC cross-coupled),   |---+--> lo_buffer x2 (AC-coupled, self-biased) --+--> lo_driver x2 --> lo_p, lo_n
   |   NMOS pair (cmim-      |   |                                           +--> div2 (lo_p), dummy (lo_n) --> div2_out
   |   coupled, gates on vbn)|   +--> detector [D]: peak of outp (NMOS follower) and trough of outn (PMOS follower),
   | vco_varactor (vtune) [D]|        each against a DC replica, averaged --> vpk, vrep --> comparator [D] --> comp
   | vco_caps             [D]|
   +-----------+------------+
               | tail          nbias [D]: replica pair fingers on an rppd --> vbn
   tail_dac [D] (31 binary units and a keep-alive unit) <-- b[4:0] <-- amp_cal (clk, en, comp) --> strobe, done, railed
               |
              vss            iref (25 uA) biases tail_dac, nbias and the detector; en gates every path from vdd
```

Blocks marked [D] are drawn, seven of the macro's eleven, and every bench simulates their extraction. The LO path (lo_buffer, div2 and lo_driver) and the pin buffers run from their schematics, and the search logic is routed on its own but not yet placed in the macro.

The analog top is `ip/bauvco.sp`, with one block a file under `ip/`. Its digital pins are buffered by kit inverters. The search is `rtl/amp_cal.sv`, which the testbenches run in Icarus through ngspice's d_cosim, connected to the analog top's b[4:0], strobe and comp pins. The core (vco_pair, vco_varactor, vco_caps and tail_dac) and the calibration path (detector, comparator and nbias) are drawn by `layout/core.py`, and every whole-circuit run simulates their extractions.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| outp, outn | analog | tank nodes, to the coil |
| vtune | analog in | varactor wells, 0.1 to 1.1 V |
| iref | analog in | 25 uA bias current into the macro |
| vrefn | analog in | detector bias, 0.45 V |
| vrefp | analog in | detector threshold, 0.845 V, set once for a trip near 0.80 V that leaves room for a +3 sigma detector and a supply rise at ss_cold |
| en | digital in | high enables the macro, and a rising edge starts a calibration; low powers every block down |
| clk | digital in | 50 MHz search clock |
| lo_p, lo_n | digital out | buffered LO, rail to rail, for a load of 50 fF each |
| div2_out | digital out | divider input stage, half the tank frequency |
| code[4:0], done, railed | digital out | calibrated code, search finished, search ended at code 0 or 31 |

## Calibration and power-down

When en rises, the search waits two clock cycles and then tries code 16 for eight cycles (160 ns), which gives the oscillator time to start from rest. Each further bit is tried for four cycles. The comparator is strobed in the last cycle of each trial, and the bit is kept if the amplitude reads below the trip. The search ends about 0.53 us after en with done high, and with railed high if it ended at code 0 or 31. The trip lies a little above 0.80 V (0.80 to 0.82 V from det_trip), so the result lands within about one step below it.

With en low, the tail DAC's bit drivers and bias feed, nbias, the detector, the LO buffers and the dividers draw no current from vdd. The tail DAC's reference diode stays biased from the iref pin, whose current comes from outside the macro. A keep-alive unit of the tail DAC is on whenever en is high, so the tank's common mode sits near its working level before the first trial.

## Model, phase noise and search logic

`model/bauvco.va` is a Verilog-A model of the macro for system simulation. It gives the frequency against vtune and the differential peak amplitude against code, A = (4/pi) I Rp scaled by the pair's current gain, with a describing-function onset and a soft clip at the voltage limit. The tail current follows the DAC's compression, I = N i_unit / (1 + sqrt(N i_unit / i_half)) for N units on, the keep-alive unit included. The bench model_amp fits its parameters at each corner from operating points of the tail DAC, an AC run of the tank and a sine drive of the pair at seven codes, then compares it with the extracted core stepped through every code. The same staircase gives the amplitude at code 31, which must reach 0.95 V so that the search can rise above the window at every corner. The datasheet (`doc/datasheet.md`) explains how to use it.

The phase noise is an estimate, because ngspice has no periodic noise analysis. The bench pn_est finds the calibrated code again by replaying the search on transistors, then evaluates Leeson's formula with Rael's noise factor from Q and Rp (AC), the amplitude (transient), and gamma and the tail's g_do (noise and operating-point runs). It leaves out the pair's flicker noise and the tail current's low-frequency noise, which moves the frequency because the frequency depends on the tail current, so the estimate may be optimistic at 1 MHz as well.

The search has its own testbench, `benches/sar_tb.sv`, which runs in Icarus around the amplitude model and covers every target code, both railed ends, en dropped during a search and the clock stopped after done. `benches/sar_reset.sv` checks that no output is unknown after reset. `scripts/sar_flow.sh` takes `rtl/amp_cal.sv` through the stock OpenROAD flow for ihp-sg13g2 (`flow/amp_cal/`) and times the routed block at the slow and fast corners with a 5% derate.

## Layout

![Drawn core](doc/core-layout.png)

`layout/core.py` draws the core with the kit's PCells through KLayout's Python and assembles it with gdstk. The NMOS and PMOS pairs are common-centroid with dummies, and the tail DAC's units sit in a common-centroid array with dummies. The varactor bank is three columns of three cells, fed by four tank lines (outp, outn, outp, outn) on Metal2 to Metal5 stacks under 10 um TopMetal1 and TopMetal2, so the mirror about the tank axis exchanges outp and outn as it does in the pair. The coil's pins (the outp and outn labels) sit on TopMetal2 at the top of the two inner lines, so the reactive current between the coil and the varactors stays in the bank's own lines, and narrow spines feed the fixed caps and the pair. The drawn core measures 239 um by 205 um (bounding box of `build/gds/vco_core.gds` from `make layout` at 592f512).

Each drawn leaf (vco_pair, vco_caps, vco_varactor, tail_dac, detector, comparator and nbias) and the assembled vco_core has its own configuration under `signoff/`, which runs DRC, LVS and one row on the cell's extraction. Magic extracts the capacitance. It does not extract the kit's varactor, so `layout/extract.py` puts the varactors back into Magic's netlist. It also merges the parallel fingers that Magic writes as separate devices into one device with ng fingers, the form that the kit's MOS wrapper expects from an extractor. Magic's extraction here carries no resistance, so the script adds the routing resistance of outp and outn from the drawn metal and vias, with the sheet and via resistances of the kit's process specification, to the netlists of vco_pair, vco_varactor and vco_core. The nine varactors see 78 mohm (outp) and 84 mohm (outn) of common routing resistance at the kit's typical figures (note "Tank routing resistance"). The macro's benches simulate these netlists of vco_pair, tail_dac, vco_varactor and vco_core, and the tank bench reads the tank on the drawn core. `layout/rules.py` measures two kit rules that the decks leave to the designer, the latch-up tie distance (LU.b) and the space beside wide metal.

![Drawn calibration path: detector, comparator and nbias](doc/calibration-layout.png)

The calibration path is drawn as three leaf cells, which the macro's assembly will place beside the core. Their accuracy rests on matching, so each matched set is one group with dummies at both ends and every finger the same way up.

| cell | size (um) | matched devices and how they are drawn |
|---|---|---|
| detector | 85.6 x 99.1 | peak follower and its five replica segments in 4 um fingers, mirror-symmetric about the follower (dummy, R0, R1, half of R2, F, half of R2, R3, R4, dummy); trough follower between two pairs of its replica segments, each in its own n-well; peak and replica sinks interleaved; averaging rhigh resistors A B B A between dummies; hold and filter caps and the vpk and vrep lines mirrored about one axis |
| comparator | 14.6 x 24.4 | input pair as a cross-coupled quad in two rows (dummy, A, A, B, B, dummy over dummy, B, B, A, A, dummy), so inp and inn and the two drains are mirror images; latch halves and resets mirrored about the axis, the tail on it; kit inverters and NAND gates in a row below |
| nbias | 40.4 x 18.4 | replica drawn by the pair's own row code as four 1.5 um fingers between dummies, with its rppd target beside it; eight sinks in one row between dummies; PMOS mirror interdigitated ABBA between dummies in one n-well |

The sizes are the bounding boxes that `make layout` printed at 592f512. The calibration path runs in every bench from Magic's own extraction, one device a finger, so that each follower and its replica segments, and the two halves of the input pair, are simulated in the same form. The mismatch run det_mc therefore draws its 40 fixed seeds on the extracted detector and comparator, which hold the schematic's devices and their matching together with the drawn wiring capacitance. Each of the three cells has one row on the block alone in its own configuration: the detector's trip amplitude with the comparator's input gates as its load, the comparator's offset, and nbias's vbn at the reference current.

Note that PSP gives a multi-finger device less capacitance than the same fingers as separate devices. With its devices off at ff_hot, the merged pair presents 267 fF of differential capacitance where Magic's split netlist presents 340 fF (AC runs of the extracted pair alone on 2026-12-24, recorded in the note "Merged fingers read less capacitance"). In the tank bench at ff_hot (`signoff sim signoff/bauvco.toml tank --corner ff_hot`, before and after the merge, 2026-12-24) this moves the lower band edge from 2.275 to 2.310 GHz, so the band would sit about 35 MHz lower if the split view were the right one. Which view is nearer to silicon has not been established. The configurations of the drawn cells themselves simulate Magic's split netlists.

## Results

Every figure below is from the run of `.ci/run` on a clean clone of commit 7642861 on 2026-12-25 (`signoff run signoff/bauvco.toml`, 1553 s for its rows and 377 s for its planted faults on 8 cores). CI ended with exit 0 after 2110 s of wall time. bauvco was SIGNOFF OPEN with its only failure, pair_voltage_limit at ss_cold, on the pending list, and every drawn cell was SIGNOFF PASS. The view column says what was simulated. "Extracted" means that every drawn block ran as its extraction: vco_pair, vco_varactor, vco_caps and tail_dac as the drawn core with the routing between them and the tank nets' routing resistance, and the detector, comparator and nbias as Magic's extraction of each cell. The LO path and the pin buffers ran from their schematics. The calibrated code, the in-circuit trip, f_mid away from tt and the common-mode second harmonic are printed by the top bench and judged by no row.

| figure | view | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| calibrated code | extracted | | 15 | 19 | 17 | 14 |
| amplitude, differential peak (V) | extracted | 0.72 to 0.88 | 0.782 | 0.787 | 0.782 | 0.783 |
| in-circuit trip (V) | extracted | | 0.809 | 0.801 | 0.804 | 0.805 |
| largest strobe error, vpk - vrep referred to amplitude (mV) | extracted | at most 10 | 0.79 | 2.00 | 7.43 | 0.51 |
| first trial settled before its strobe (ns) | extracted | at least 20 | 138 | 125 | 137 | 142 |
| amplitude at 2.400 GHz (V) | extracted | 0.65 to 0.95 | 0.777 | 0.758 | 0.750 | 0.807 |
| amplitude at 2.4835 GHz (V) | extracted | 0.65 to 0.95 | 0.811 | 0.791 | 0.781 | 0.845 |
| amplitude after the supply moves (V) | extracted | 0.65 to 0.95 | 0.825 (1.32 V) | 0.912 (1.32 V) | 0.897 (1.32 V) | 0.711 (1.08 V) |
| f at vtune 0.6 V (GHz) | extracted | 2.400 to 2.4835 at tt | 2.4095 | 2.4728 | 2.4854 | 2.3538 |
| f at vtune 0.1 V (GHz) | extracted | at most 2.400 | 2.3224 | 2.3500 | 2.3679 | 2.2880 |
| f at vtune 1.1 V (GHz) | extracted | at least 2.4835 | 2.6349 | 2.7216 | 2.7112 | 2.5419 |
| calibration settled (us after en) | extracted | at most 1.0 | 0.527 | 0.527 | 0.527 | 0.527 |
| divider toggling (us after en) | extracted | at most 1.0 | 0.055 | 0.087 | 0.062 | 0.052 |
| calibrated supply current (mA) | extracted | at most 5.0 at tt | 4.04 | 3.66 | 3.86 | 4.49 |
| tank common-mode second harmonic (mV) | extracted | | 13.1 | 31.3 | 21.7 | 49.3 |
| supply pushing (MHz/V, stretch) | extracted | at most 20 | 247 | 337 | 298 | 206 |
| frequency drift within a pushing window (MHz/V) | extracted | at most 5 | 1.42 | 0.57 | 0.60 | 1.60 |
| supply current with en low (uA) | extracted | at most 5 | 0.15 | 0.11 | 0.17 | 0.72 |
| phase noise at 1 MHz, estimate (dBc/Hz) | extracted | at most -112 (stretch -118) | -119.6 | -118.7 | -118.6 | -119.9 |
| model amplitude error over max(10%, 30 mV), worst code | model against extracted core and nbias | at most 1 | 0.45 | 0.49 | 0.26 | 0.88 |
| amplitude at code 31 (V) | extracted core and nbias alone | at least 0.95 | 1.063 | 0.9645 | 0.980 | 1.145 |
| tank Rp at vtune 0.1 V (ohm) | extracted core and nbias | at least 230 | 253 | 263 | 266 | 246 |
| tank Q at vtune 0.1 V | extracted core and nbias | at least 7.5 | 8.50 | 8.73 | 8.75 | 8.37 |
| tank Rp at vtune 1.1 V (ohm) | extracted core and nbias | at least 230 | 348 | 380 | 367 | 316 |
| tank Q at vtune 1.1 V | extracted core and nbias | at least 7.5 | 10.05 | 10.61 | 10.31 | 9.53 |
| 2 (Vcm - V(tail)) at code 31 (V) | extracted pair, DAC and nbias | at least 0.65 | 0.926 | 0.593 | 0.670 | 1.299 |
| DAC full-scale change for V(tail) +-30 mV (%) | extracted pair, DAC and nbias | at most 10 | 5.9 | 6.7 | 8.5 | 5.5 |
| worst DAC code step settling (ns) | extracted DAC and nbias | at most 10 | 4.36 | 3.79 | 2.78 | 5.80 |
| detector trip amplitude (V) | extracted detector and comparator | 0.75 to 0.85 | 0.813 | 0.804 | 0.804 | 0.822 |
| trip shift for a 40 mV common-mode second harmonic (mV) | extracted detector and comparator | at most 15 | 5.2 | 4.2 | 6.1 | 7.0 |
| comparator offset (mV) | extracted comparator | -4 to 4 | -0.21 | -0.29 | -0.23 | -0.02 |
| comparator decision at 5 mV (ns) | extracted comparator | at most 5 | 0.84 | 1.87 | 1.55 | 0.52 |
| LO bias loop phase margin (deg) | schematic | at least 60 | 81.4 | 79.4 | 82.1 | 83.7 |

The mismatch rows ran on fixed seeds in the same CI run. The detector's trip amplitude has a sigma of 8.4 mV over 40 samples at tt (limit 25 mV), drawn on the extracted detector and comparator. The smallest tail DAC code step over 20 samples at tt is 0.935 LSB, so every step is positive. The lowest V(tail) over 20 samples of the extracted nbias and the pair is 0.136 V at ss_cold (limit 0.12 V).

The in-circuit trip, interpolated between the two trials that bracket it, lies within 5 mV of det_trip's trip at tt, ss_cold and ss_hot, and 17 mV below it at ff_hot, about the gap that the schematic path had (0.802 V against 0.818 V in the CI run of ab1b321). Each trial's vpk - vrep at its strobe has the sign of the level that it settles to, except one trial at ss_hot. There code 18 settles 1.6 mV of amplitude below the in-circuit trip, its vpk - vrep read +0.56 mV at the strobe against the -0.53 mV that it settles to, and the search kept code 17 (0.782 V) where a settled decision would have kept code 18 (0.803 V). The three drawn cells' own rows, run on their extractions in the same CI run, are below.

| row, cell alone | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| detector trip amplitude, comparator's input gates as load (V) | 0.75 to 0.85 | 0.815 | 0.808 | 0.822 |
| comparator offset (mV) | -4 to 4 | -0.21 | -0.29 | -0.02 |
| nbias vbn at the 25 uA reference (V) | 0.770 to 0.895 | 0.847 | 0.884 | 0.784 |

Every row is met at every corner except pair_voltage_limit at ss_cold, a static proxy that stands in `signoff/pending` with four recorded attempts, while the whole circuit calibrates to 0.787 V there and the staircase reaches 0.9645 V at code 31. The pushing stretch row is missed, because the tank common mode follows the supply. The largest strobe error, 7.43 mV at ss_hot, belongs to the trial at code 24, about 100 mV above the trip, where vpk - vrep read 37.2 mV at the strobe against the 39.7 mV that it settles to. The search's testbench gives no failure and no unknown output after reset, and the routed search logic has 0.865 ns of setup slack and 0.112 ns of hold slack over the slow and fast corners with a 5% derate, with no route violation. All three planted faults of the macro's configuration were caught. `signoff/pending` lists every open item. The datasheet is `doc/datasheet.md`.

With vrefp moved by the detector's +3 sigma trip shift (22 mV), top at ss_cold calibrated to code 20 (0.812 V) and reached 0.938 V after the supply moved to 1.32 V (extracted core, `signoff sim -j 1 signoff/bauvco.toml top --corner ss_cold --at vrefp_v=0.867` at b946be1, outside CI, recorded in the design review under E8). That run predates the present varactor width and was not repeated.

The band sits highest at ss, 1.08 V and 85 C with best-case passives, and lowest at ff, 1.32 V and 85 C with worst-case passives, two crossings that the sign-off corners do not reach. There the whole circuit, extracted, with a 5 ps step ceiling gives 2.3879 GHz at vtune 0.1 V and 2.5255 GHz at vtune 1.1 V, and meets each of its rows that the specification holds at every corner (`make crossings` on the sources of 7642861, recorded in `doc/crossings.md`).

The top bench took 10.4 minutes of CPU at tt on the first drawn core (`signoff sim -j 1 signoff/bauvco.toml top --corner tt` at c947473, 0.955 us of transient), and 10.1 minutes at ss_cold on the redrawn core (the vrefp run above). With the calibration path extracted as well it took 7.2 minutes at ss_cold (`signoff sim -j 1 signoff/bauvco.toml top --corner ss_cold` on the sources of 592f512). Its frequencies read 3 to 5 MHz low against a 5 ps step ceiling (top at tt at both ceilings, 2026-12-24, in the note "Top bench overran its time-out"). At a 5 ps ceiling it took 16 minutes at ss_hot_bcs and 20 minutes at ff_hot_wcs (the crossing runs above).

## Running it

You need ngspice 45 with d_cosim and the Icarus library, Icarus Verilog, OpenVAF, Magic, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, pytest and the klayout module, gdstk, NumPy and the klayout module (0.30.2 or later, for its resistance extractor) in `$PYTHON_EXE`, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off. The datasheet's plots also need matplotlib.

| command | what it does |
|---|---|
| `make layout` | draws the core, its leaf cells and the calibration path into `build/gds` and checks the project's own layout rules |
| `make layout-netlist` | writes the core's extracted netlists that the whole-circuit runs simulate |
| `make layout-picture` | draws the pictures of the core and of the calibration path |
| `make model` | compiles the Verilog-A model into `build/model/bauvco.osdi` |
| `make top` | runs the whole circuit at tt on the extracted core (about 10 minutes) and prints its figures |
| `bash scripts/sar_tb.sh` | runs the search's testbench and reset test in Icarus |
| `bash scripts/sar_flow.sh` | takes the search through the stock OpenROAD flow and prints its slack and violations |
| `python3 scripts/plots.py RUN LABEL` | draws the datasheet's plots from the output folder of a sign-off run |
| `make crossings` | runs each block's shortest bench at five crossings of the ranges, and the whole circuit at the two where the band sits highest and lowest, outside CI (see `doc/crossings.md`) |
| `make test` | runs pytest on the measurement and layout-rule scripts, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what CI needs and calls `make test`. Items that are not met or not built yet are listed in `signoff/pending`, which CI prints. `doc/design_review.rst` holds the design review's cases, and design failures with their fixes are noted under `doc/notes/`.
