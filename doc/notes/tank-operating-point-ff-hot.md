# Tank bench hung at ff_hot

Once the tank bench ran on the drawn pair and tail DAC, its operating point at ff_hot no longer converged in Newton's 100 iterations. Gmin stepping and source stepping failed after it, and ngspice fell back to its transient operating point, which took tiny steps and had not finished when signoff stopped the run (10 minutes at ff_hot, 30 minutes at the ff_hot_wcs crossing). The rows tank_rp_low_tune to tank_q_high_tune went unmeasured there. The same deck converged at every ss corner.

Taking out either the varactor bank or the unbiased pair under test let the point converge in under a second, and so did the bias core alone, so no single block was at fault. A nodeset on the tank nodes did not help, and neither did a coil replaced by its 3 ohm resistance, so the transient fallback was not a hidden oscillation of the bias core.

The bench now sets `itl1 = 1000`. Dynamic gmin stepping then completes at ff_hot, and the whole bench runs in 51 s (`signoff sim signoff/bauvco.toml tank --corner ff_hot`, 2026-12-24), with rp_lo_ohm = 251.1 and q_lo = 8.68.
