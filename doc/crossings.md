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

top runs with a 5 ps step ceiling, because its default 10 ps reads the frequency 3 to 5 MHz low, and a band edge needs the finer reading. Each of these two runs takes about 26 minutes, so the configuration doubles every time-out.

The output of each run is kept in `build/crossings/BENCH-CORNER.log` and appended to `build/crossings/summary.txt` after a line that names the bench and the corner. Remove the folder before you start, or the summary will hold old runs as well.

A failed run or a missed row does not stop the target. The rows that the specification holds at tt alone (main_band_tt and idd_cal) and the stretch row pushing are printed for top but not judged at a crossing. When every run has finished, the target prints `crossings: missed or failed:` followed by the runs concerned and exits with status 1, which make reports as `Error 1`. The summary gives the figures behind each name. (The run below was made before a fix that names each run once, so its console line names pair_op-ss_cold_bcs and comparator-ss_cold_bcs twice each.)

Drawn cells are simulated on their extracted netlists and the other cells on their schematics. The pair and the tail DAC use Magic's netlists with their parallel fingers merged, as `make layout-netlist` writes them. signoff marks every row of these runs "on the schematic", names the cells that it took from their schematics (nbias for pair_op and tank) and prints "Not a sign-off".

The run of 2026-12-24 took 20 minutes. det_trip and lo_div took about two minutes at each corner, 17 minutes together, and every other run finished in under half a minute.

## Results of 2026-12-24

Every figure below was made by `make crossings` on 2026-12-24 at commit 16e4c2a, so each cell comes from `signoff sim -j 1 benches/crossings/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH-CORNER` with the bench named in the heading and the corner named in the column. A figure is followed by met or missed against the bound. A run that gave no value is marked "not measured", and its error is given under Missed rows and failed runs.

After this run the tank bench stopped using an operating point for its biased copy of the core (see the note "Tank bench hung at ff_hot and ss_hot"). The tank was run again at the four crossings with `signoff sim -j 1 benches/crossings/crossings.toml tank --corner CORNER`, and every tank figure below came out the same to four digits.

### pair_op

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| pair_tail_headroom | at least 0.12 V | 0.1254 V, met | 0.2236 V, met | 0.2009 V, met | 0.1513 V, met |
| pair_gm_nmos | at least 8.7 mS | 9.743 mS, met | 11.30 mS, met | 10.82 mS, met | 10.62 mS, met |
| pair_gm_pmos | at least 8.7 mS | 12.69 mS, met | 13.54 mS, met | 14.02 mS, met | 12.57 mS, met |
| pair_voltage_limit | at least 0.65 V | 0.6397 V, missed | 1.223 V, met | 0.9437 V, met | 0.9115 V, met |
| dac_full_scale_slope | at most 10 % | 7.678 %, met | 4.719 %, met | 6.102 %, met | 8.163 %, met |

### tank

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| tank_rp_low_tune | at least 230 ohm | 274.6 ohm, met | 255.5 ohm, met | 265.5 ohm, met | 263.0 ohm, met |
| tank_rp_high_tune | at least 230 ohm | 404.6 ohm, met | 325.9 ohm, met | 365.4 ohm, met | 368.8 ohm, met |
| tank_q_low_tune | at least 7.5 | 9.021, met | 8.762, met | 8.891, met | 8.863, met |
| tank_q_high_tune | at least 7.5 | 11.06, met | 9.936, met | 10.53, met | 10.53, met |

### det_trip

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| det_trip_window | 0.75 V to 0.85 V | 0.8264 V, met | 0.8170 V, met | 0.8088 V, met | 0.8404 V, met |
| det_trip_harmonic | at most 15 mV | 5.156 mV, met | 6.094 mV, met | 5.156 mV, met | 7.969 mV, met |

### comparator

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| comparator_offset | -4 mV to 4 mV | not measured | 0.3711 mV, met | 0.5664 mV, met | 0.3320 mV, met |
| comparator_delay | at most 5 ns | not measured | 0.4827 ns, met | 0.6930 ns, met | 0.7879 ns, met |

### lo_div

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| lo_divide_low_swing | 1.99 to 2.01 | 2, met | 2, met | 2, met | 2, met |
| lo_divide_high_swing | 1.99 to 2.01 | 2, met | 2, met | 2, met | 2, met |
| lo_pin_swing_low | at least 1 | 1, met | 1, met | 1, met | 1, met |
| lo_pin_swing_high | at least 1 | 1, met | 1, met | 1, met | 1, met |

### lo_loop

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| lo_bias_stability | at least 60 deg | 78.90 deg, met | 86.10 deg, met | 79.86 deg, met | 82.71 deg, met |

### seed_noise

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| seed_sized_from_noise | 0.5 to 2.0 | 0.9376, met | 0.8717, met | 0.9121, met | 0.8236, met |

### idle

| Row | Bound | ss_cold_bcs | ff_hot_wcs | ss_cold_high_supply | ff_hot_low_supply |
|---|---|---|---|---|---|
| idle_current | at most 5 uA | 0.1025 uA, met | 0.7260 uA, met | 0.1116 uA, met | 0.6541 uA, met |

## Missed rows and failed runs

The make ended with `crossings: missed or failed: pair_op-ss_cold_bcs pair_op-ss_cold_bcs comparator-ss_cold_bcs comparator-ss_cold_bcs`. Every missed row and every row left without a value is listed in `signoff/pending`.

One row was missed. pair_voltage_limit gave 0.6397 V at ss_cold_bcs against at least 0.65 V. It is the same miss as at the sign-off corner ss_cold, and the note "NMOS-side voltage limit below 0.65 V at ss_cold" gives the attempts to close it.

One run gave no value for its rows:

| Bench | Corner | Error reported by signoff |
|---|---|---|
| comparator | ss_cold_bcs | The measures fall_time and rise_time found nothing, and the other figures rest on them. |

The comparator run at ss_cold_bcs did complete its offset search, and the run log shows the search ending at 5.57 mV, outside the 4 mV bound. signoff recorded no value for either comparator row, because the delay measures that followed found no transition of q.

The cause was the bench's start from an operating point with the comparator's latch at mid-rail, and the NOR latch's state-dependent load on the StrongARM's outputs (note "Comparator offset came from its latch"). After the bench and the latch were mended, the comparator alone was run once more at this crossing (`signoff sim -j 1 benches/crossings/crossings.toml comparator --corner ss_cold_bcs` at a020587): the offset was 0.020 mV from above and -0.020 mV from below (0 mV, within the bisection's 0.039 mV step), and the decision took 1.77 ns, so both rows are met there. The other crossings were not run again.

The earlier run at commit 1db0a54 also lost the tank at both ff crossings and idle at both ss_cold crossings. These were fixed as the notes "Tank bench hung at ff_hot and ss_hot" and "Idle current had no operating point at ss_cold" describe, and every one of those runs gave its figures here.
