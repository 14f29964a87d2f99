# NMOS-side voltage limit below 0.65 V at ss_cold

pair_op holds 2 (Vcm - V(tail)) at code 31 to at least 0.65 V, the lowest calibrated amplitude. At ss_cold the PMOS pair's gate-source voltage at full-scale current leaves a tank common mode near 0.44 V, and nbias holds V(tail) near 0.14 V for the tail DAC, so the limit falls short.

| attempt | change | 2 (Vcm - V(tail)) at ss_cold | cost |
|---|---|---|---|
| 1 | first cut, PMOS pair 200/0.13 um | 0.581 V | |
| 2 | revised tail DAC (3.07 mA full scale at ss_cold) and nbias replica | 0.595 V | |
| 3 | PMOS pair 300/0.13 um (first cut's DAC) | 0.638 V | 0.13 pF more tank capacitance |
| 4 | PMOS pair 400/0.13 um (revised DAC) | 0.679 V | 0.25 to 0.29 pF more tank capacitance, tank f at vtune 1.1 V falls to 2.444 GHz at ff_hot (tank AC) against 2.4835 GHz |

Attempts 3 and 4 were scratch runs of pair_op at ss_cold and tank at ff_hot. The capacitance that a wider PMOS pair adds is more than the fixed capacitors (0.16 pF) can give back, and the drawn core adds more still, so the band's upper edge at ff_hot rules them out. Raising Vcm - V(tail) otherwise needs a lower tail target, which the tail DAC's saturation and the tail mismatch row (nbias_tail_mismatch) do not allow.

The row stays in the pending list. The figure is a static proxy and pessimistic: a kicked run of the first cut's core at code 31 at ss_cold oscillated at 1.02 V, and the whole circuit calibrates at ss_cold to its target (top). AC-coupled PMOS gates under a tank common-mode loop would remove the limit.
