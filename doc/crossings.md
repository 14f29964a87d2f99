# Crossings

The sign-off corners pair the slow process with the low supply, cold and the worst-case passives (ss_cold), and the fast process with the high supply, hot and the best-case passives (ff_hot). The crossings take the other combinations of the specification's ranges. Each one keeps the process and temperature of a sign-off corner and swaps either the passive corner or the supply. They are defined in `benches/crossings/crossings.toml`, which includes the project's sign-off configuration and adds these four corners:

| Corner | Process | Supply | Temperature | Resistors, capacitors and HBT |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |
| ss_cold_high_supply | ss | 1.32 V | -40 C | wcs |
| ff_hot_low_supply | ff | 1.08 V | 85 C | bcs |

The crossings are not part of the sign-off and are not run in CI. They give you an early look at the rows that are sensitive to a corner the sign-off does not reach.

## Running the crossings

You run them from the top of the repository:

```
rm -rf build/crossings
make crossings > build/crossings.console.log 2>&1
```

The target first builds `all`, which redraws the layout and writes the extracted netlists again. It then runs the shortest bench of each block (pair_op, tank, det_trip, comparator, lo_div, lo_loop, seed_noise and idle) once at each crossing, one simulation at a time:

```
signoff sim -j 1 benches/crossings/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH-CORNER
```

Every run appends its figures and its rows to `build/crossings/summary.txt`, so remove the folder before you start or the summary will hold old runs as well. The make exits with status 0 even when a run fails or a row is missed, because each run is piped through `tee`. You must read the summary to learn the result.

Drawn cells are simulated on their extracted netlists and the other cells on their schematics. signoff marks every row of these runs "on the schematic", names the cells that it took from their schematics (nbias for pair_op and tank) and prints "Not a sign-off".

The run of 2026-12-24 took 79 minutes. The two tank runs that failed took 55 of them, because one ran into the 30-minute time-out and the other spent 25 minutes in the transient operating point before it failed.

## Results of 2026-12-24

Every figure below was made by `make crossings` on 2026-12-24 at commit 1db0a54, so each cell comes from `signoff sim -j 1 benches/crossings/crossings.toml BENCH --corner CORNER` with the bench named in the heading and the corner named in the column. A figure is followed by met or missed against the bound. A run that gave no value is marked "not measured", and its error is given under Missed rows and failed runs.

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
| tank_rp_low_tune | at least 230 ohm | 267.5 ohm, met | not measured | 258.6 ohm, met | not measured |
| tank_rp_high_tune | at least 230 ohm | 389.0 ohm, met | not measured | 352.2 ohm, met | not measured |
| tank_q_low_tune | at least 7.5 | 8.933, met | not measured | 8.800, met | not measured |
| tank_q_high_tune | at least 7.5 | 10.89, met | not measured | 10.37, met | not measured |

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
| idle_current | at most 5 uA | not measured | 0.6306 uA, met | not measured | 0.5610 uA, met |

## Missed rows and failed runs

One row was missed. pair_voltage_limit gave 0.6397 V at ss_cold_bcs against at least 0.65 V. It is already in the sign-off's pending list, and the note "NMOS-side voltage limit below 0.65 V at ss_cold" gives the attempts to close it.

Five runs gave no value for their rows:

| Bench | Corner | Error reported by signoff |
|---|---|---|
| tank | ff_hot_wcs | ngspice had not finished after 30 minutes. The first tuning point had finished. At the second, dynamic gmin, true gmin and source stepping had failed, and the transient operating point was still running. |
| tank | ff_hot_low_supply | ngspice reported "Transient op failed, timestep too small" and "The operating point could not be simulated successfully" on the second tuning point, after the same three steppings failed. |
| comparator | ss_cold_bcs | The measures fall_time and rise_time found nothing, and the other figures rest on them. |
| idle | ss_cold_bcs | ngspice reported "Transient op failed, timestep too small" and "The operating point could not be simulated successfully". |
| idle | ss_cold_high_supply | ngspice reported "Transient op failed, timestep too small" and "The operating point could not be simulated successfully". |

The comparator run at ss_cold_bcs did complete its offset search, and the run log shows the search ending at 5.57 mV, outside the 4 mV bound. signoff recorded no value for either comparator row, because the delay measures that followed found no transition of q. Treat the offset at this corner as unknown until the run gives a figure.

All four tank runs were made before the tank bench raised its Newton iteration limit (`itl1 = 1000`), as described in the note "Tank bench hung at ff_hot". They have not been run again since that change.
