# Top bench overran its time-out

The first top bench (0.84 us, 2 ps step with a 5 ps ceiling, gear at reltol = 1e-4, the SPARSE solver and a trrandom seed every 10 ps) had not finished at tt after 20 minutes, and signoff stopped it.

A 150 ns cut of the same deck took 181 s. Without the seed it took 93 s, so the random source cost about half. Each draw is a breakpoint that the step control must land on, and trrandom keeps drawing after its gate closes. The rest is the cost of a step of the whole macro.

The fixes, each measured on the 150 ns cut at tt:

| change | CPU time |
|---|---|
| first deck | 181 s |
| seed as a generated PWL that ends at 120 ns | 132 s |
| reltol = 1e-3 | 107 s |
| KLU, reltol = 1e-3, 10 ps ceiling | 74 s |

Looser steps move the frequency. On 30 ns of the core alone at code 21 (tt), a 2 ps ceiling with reltol = 1e-4 gives 2.4259 GHz. With reltol = 1e-3 and KLU, gear reads 4 MHz low at a 5 ps ceiling and 17 MHz low at 10 ps, while trapezoidal integration reads 0.5 MHz low at 5 ps. The top bench therefore uses trapezoidal integration with a 5 ps ceiling, and its timeline was shortened to 0.74 us.

## Extracted core

With the core on its extraction and the timeline grown to 0.905 us for the tuning plateaus and the supply steps, the bench took 18.8 minutes of CPU at tt, and the CI run on a clean clone failed after 44 minutes of wall time. The top bench's 25-minute time-out is the likely cause, although that run's log was not kept.

A 150 ns cut of the run showed where the time goes. Of its 209 s, 179 s were spent loading the 264 compiled-model instances (PSP transistors, varactors and poly resistors) at about 5.6 us each, over 121,000 Newton iterations. The time points, not the circuit, had to be cut. Two things set them:

- ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present (the search bridges), which shortens the steps of the tank although the bridges only switch on clock breakpoints. `set xtrtol=7` restores it.
- After the noise seed ends, the 5 ps step ceiling set almost every step.

With `xtrtol=7` and a 10 ps ceiling the whole run takes 9.0 minutes at tt (`signoff sim signoff/bauvco.toml top --corner tt`, 2026-12-24). Against the 5 ps run of the same design, the frequencies read 3.1 to 4.6 MHz lower (f_mid 2.4181 against 2.4216 GHz), and the amplitudes within 1 mV. The low reading is on the safe side for the upper band edge and main_band_tt keeps 18 MHz of margin.

The longer steps also put one time point inside the 50 ps edges of the code bits, where the search monitor read code 24 for 10 ps between trials 16 and 8, and the post script counted six trials. The script now drops any code that lasts less than 0.2 ns.
