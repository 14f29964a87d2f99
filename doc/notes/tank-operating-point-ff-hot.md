# Tank bench hung at ff_hot and ss_hot

Once the tank bench ran on the drawn pair and tail DAC, its operating point at ff_hot no longer converged in Newton's 100 iterations. Gmin stepping and source stepping failed after it, and ngspice fell back to its transient operating point, which took tiny steps and had not finished when signoff stopped the run (10 minutes at ff_hot, 30 minutes at the ff_hot_wcs crossing). The rows tank_rp_low_tune to tank_q_high_tune went unmeasured there.

Taking out either the varactor bank or the unbiased pair under test let the point converge in under a second, and so did the biased copy of the core alone, so no single block was at fault. A nodeset on the tank nodes did not help.

The first fix raised itl1 to 1000, after which dynamic gmin stepping completed at ff_hot. The next CI run on a clean clone then hung in the same way at ss_hot, so that fix was not robust.

The bench no longer asks for an operating point of the biased copy. Its supply, enable and code bits rise from zero in 1 ns, a 1 us transient from rest (uic) finds the copy's common mode, and the AC operating points that follow see those sources at their zero initial value, with the copy unpowered. A 3 ohm resistor stands for the copy's coil, because with the coil the copy oscillates in the transient. At ff_hot the transient gives the same common mode as the operating point did (0.87094 V), and each corner now runs in about 10 s (`signoff sim signoff/bauvco.toml tank --corner CORNER`, 2026-12-24). The four crossings gave the same figures as with the operating point, to four digits.
