# Crossings

The sign-off corners pair the slow process with the low supply and the worst-case passives (ss_cold, ss_hot), and the fast process with the high supply, hot and the best-case passives (ff_hot). The crossings take the other combinations of the specification's ranges. Each one keeps the process and temperature of a sign-off corner and swaps either the passive corner or the supply. They are defined in `benches/crossings/crossings.toml`, which includes the project's sign-off configuration and adds these five corners:

| Corner | Process | Supply | Temperature | Resistors, capacitors and HBT |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |
| ss_cold_high_supply | ss | 1.32 V | -40 C | wcs |
| ff_hot_low_supply | ff | 1.08 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |

The crossings are not part of the sign-off and are not run in CI. They give you an early look at the rows that are sensitive to a corner the sign-off does not reach. The band sits highest at ss_hot_bcs, where the best-case capacitors lift it above ss_hot, and lowest at ff_hot_wcs, so the whole circuit runs there as well and its tune_low and tune_high rows place the band's edges.

## Running the crossings

You run them from the top of the repository:

```
rm -rf build/crossings
make crossings > build/crossings.console.log 2>&1
```

The target first builds `all`, which redraws the layout and writes the extracted netlists again. `scripts/crossings.sh` then runs the shortest bench of each block (pair_op, tank, det_trip, comparator, lo_div, lo_loop, seed_noise and idle) once at each crossing, and top at ss_hot_bcs and ff_hot_wcs, one simulation at a time:

```
signoff sim -j 1 benches/crossings/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH-CORNER
signoff sim -j 1 benches/crossings/crossings.toml top --corner CORNER --at step_ceiling=5p --out build/crossings/top-CORNER
```

top runs with a 5 ps step ceiling, because its default 10 ps reads the frequency 3 to 5 MHz low, and a band edge needs the finer reading. The configuration doubles every time-out for these runs.

The output of each run is kept in `build/crossings/BENCH-CORNER.log` and appended to `build/crossings/summary.txt` after a line that names the bench and the corner. Remove the folder before you start, or the summary will hold old runs as well.

A failed run or a missed row does not stop the target. The rows that the specification holds at tt alone (main_band_tt and idd_cal) and the stretch row pushing are printed for top but not judged at a crossing. When every run has finished, the target prints `crossings: missed or failed:` followed by the runs concerned and exits with status 1, which make reports as `Error 1`. The summary gives the figures behind each name.

Drawn cells are simulated on their extracted netlists and the other cells on their schematics. The pair and the tail DAC use Magic's netlists with their parallel fingers merged, as `make layout-netlist` writes them. signoff prints "Not a sign-off" for every run, and marks a run's rows "on the schematic" where it took a cell from its schematic (the kit inverters, the LO path and the pin buffers).

The run below took 66 minutes. The short benches took 29 minutes, of which det_trip and lo_div took about two and a half minutes at each corner, and top took 16 minutes at ss_hot_bcs and 20 minutes at ff_hot_wcs.

## Results

Every figure below was made by `make crossings` on 2026-12-25 on the sources of commit 7642861, so each cell comes from `signoff sim -j 1 benches/crossings/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH-CORNER` with the bench named in the heading and the corner named in the column, and top's with `--at step_ceiling=5p` as well. A figure is followed by met or missed against the bound.

### pair_op

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| pair_tail_headroom | at least 0.12 V | 0.1253 V, met | 0.2233 V, met | 0.2008 V, met | 0.1511 V, met | 0.127 V, met |
| pair_gm_nmos | at least 8.7 mS | 9.671 mS, met | 11.16 mS, met | 10.74 mS, met | 10.49 mS, met | 9.497 mS, met |
| pair_gm_pmos | at least 8.7 mS | 12.67 mS, met | 13.49 mS, met | 13.99 mS, met | 12.53 mS, met | 11.31 mS, met |
| pair_voltage_limit | at least 0.65 V | 0.64 V, missed | 1.224 V, met | 0.9439 V, met | 0.9121 V, met | 0.7201 V, met |
| dac_full_scale_slope | at most 10 % | 7.687 %, met | 4.723 %, met | 6.103 %, met | 8.201 %, met | 12.6 %, missed |

### tank

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| tank_rp_low_tune | at least 230 ohm | 265.2 ohm, met | 244.1 ohm, met | 256.7 ohm, met | 251 ohm, met | 267.8 ohm, met |
| tank_rp_high_tune | at least 230 ohm | 384.8 ohm, met | 314 ohm, met | 349.4 ohm, met | 350.9 ohm, met | 370.2 ohm, met |
| tank_q_low_tune | at least 7.5 | 8.741, met | 8.371, met | 8.62, met | 8.463, met | 8.748, met |
| tank_q_high_tune | at least 7.5 | 10.63, met | 9.535, met | 10.15, met | 10.03, met | 10.3, met |

### det_trip

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| det_trip_window | at least 0.75, at most 0.85 V | 0.8182 V, met | 0.8076 V, met | 0.7971 V, met | 0.8311 V, met | 0.8182 V, met |
| det_trip_harmonic | at most 15 mV | 6.094 mV, met | 5.156 mV, met | 4.219 mV, met | 8.906 mV, met | 8.906 mV, met |

### comparator

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| comparator_offset | at least -4, at most 4 mV | -0.293 mV, met | -0.01953 mV, met | -0.3516 mV, met | -0.09766 mV, met | -0.2344 mV, met |
| comparator_delay | at most 5 ns | 1.87 ns, met | 0.5225 ns, met | 0.7592 ns, met | 0.8588 ns, met | 1.555 ns, met |

### lo_div

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| lo_divide_low_swing | at least 1.99, at most 2.01 | 2, met | 2, met | 2, met | 2, met | 2, met |
| lo_divide_high_swing | at least 1.99, at most 2.01 | 2, met | 2, met | 2, met | 2, met | 2, met |
| lo_pin_swing_low | at least 1 | 1, met | 1, met | 1, met | 1, met | 1, met |
| lo_pin_swing_high | at least 1 | 1, met | 1, met | 1, met | 1, met | 1, met |

### lo_loop

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| lo_bias_stability | at least 60 deg | 78.9 deg, met | 86.1 deg, met | 79.86 deg, met | 82.71 deg, met | 81.76 deg, met |

### seed_noise

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| seed_sized_from_noise | at least 0.5, at most 2 | 0.9275, met | 0.8561, met | 0.9011, met | 0.813, met | 0.759, met |

### idle

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply | ss_hot_bcs |
|---|---|---|---|---|---|---|
| idle_current | at most 5 uA | 0.1018 uA, met | 0.7312 uA, met | 0.111 uA, met | 0.6585 uA, met | 0.1603 uA, met |

### top

| Figure or row | Bound | ss_hot_bcs | ff_hot_wcs |
|---|---|---|---|
| calibrated code | | 18 | 14 |
| amp_centred, amplitude at vtune 0.6 V | 0.72 to 0.88 V | 0.8107 V, met | 0.7886 V, met |
| frequency at vtune 0.6 V | | 2.5100 GHz | 2.3412 GHz |
| tune_low, frequency at vtune 0.1 V | at most 2.4 GHz | 2.3879 GHz, met | 2.2761 GHz, met |
| tune_high, frequency at vtune 1.1 V | at least 2.4835 GHz | 2.7416 GHz, met | 2.5255 GHz, met |
| amp_band_low, amplitude at 2.400 GHz | 0.65 to 0.95 V | 0.7704 V, met | 0.8163 V, met |
| amp_band_high, amplitude at 2.4835 GHz | 0.65 to 0.95 V | 0.8012 V, met | 0.8503 V, met |
| supply_moved_amplitude | 0.65 to 0.95 V | 0.9298 V (1.32 V), met | 0.7084 V (1.08 V), met |
| startup_cal | at most 1 us | 0.527 us, met | 0.527 us, met |
| startup_lo | at most 1 us | 0.0615 us, met | 0.0533 us, met |
| main_divide_all | 1.99 to 2.01 | 2.000, met | 2.000, met |
| first_trial_settled | at least 20 ns | 138.3 ns, met | 141.7 ns, met |
| strobe_settled | at most 10 mV | 0.558 mV, met | 3.88 mV, met |
| pushing_window_settled | at most 5 MHz/V | 1.08 MHz/V, met | 1.10 MHz/V, met |
| supply current, calibrated | | 3.93 mA | 4.53 mA |
| in-circuit trip | | 0.816 V | 0.795 V |
| tank common-mode second harmonic, largest plateau | | 18.3 mV | 45.3 mV |

The vtune that gives 2.400 GHz is 0.168 V at ss_hot_bcs, and the vtune that gives 2.4835 GHz is 1.007 V at ff_hot_wcs. Both runs were read trial by trial and cycle by cycle. In the 20 ns before each strobe the cycle peaks spread by at most 1.0 mV, vpk - vrep at each strobe had the sign of the level that it settled to, the code changed only at the trials (16, 24, 20, 18, 19, 18 at ss_hot_bcs and 16, 8, 12, 14, 15, 14 at ff_hot_wcs) and then held, and the tank's common mode sat at 0.63 V and 0.94 V.

## Missed rows

The make ended with `crossings: missed or failed: pair_op-ss_cold_bcs pair_op-ss_hot_bcs`. Every run gave a value for each of its rows, and both missed rows are listed in `signoff/pending`.

pair_voltage_limit gave 0.640 V at ss_cold_bcs against at least 0.65 V. It is the same miss as at the sign-off corner ss_cold, and the note "NMOS-side voltage limit below 0.65 V at ss_cold" gives the attempts to close it.

dac_full_scale_slope gave 12.6 % at ss_hot_bcs against at most 10 %. V(tail) at code 31 is 0.127 V there, against the 0.12 V down to which the DAC's units are meant to stay saturated. It has not been worked on.

The run before the varactors were widened (note "Band missed 2.400 GHz at ss, hot, best-case passives") gave 2.4033 GHz at vtune 0.1 V at ss_hot_bcs, and tune_low was missed there.
