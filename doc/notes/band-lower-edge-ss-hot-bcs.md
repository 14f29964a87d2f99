# Band missed 2.400 GHz at ss, hot, best-case passives

The band sits highest with slow transistors at the low supply and 85 C, because the tank's common mode, and with it the varactors' bias at a given vtune, is lowest there. At ss_hot, with worst-case passives, vtune 0.1 V gave 2.3824 GHz in CI. With the capacitors and resistors at their best case (the crossing ss_hot_bcs) the tank's capacitance at vtune 0.1 V fell by 32 fF and its small-signal resonance rose by 18 MHz, from 2.4073 to 2.4249 GHz (tank bench at both corners). No sign-off corner pairs slow transistors with best-case passives, and the crossings had run only the short benches, so tune_low was never judged there.

The whole circuit at ss_hot_bcs calibrated to code 17 (0.794 V) and gave 2.4033 GHz at vtune 0.1 V with a 5 ps step ceiling, against at most 2.400 GHz (`signoff sim -j 1 benches/crossings/crossings.toml top --corner ss_hot_bcs --at step_ceiling=5p`). At top's default 10 ps ceiling the same run read 2.3998 GHz and passed, because trapezoidal steps read the frequency low by a fraction of about (2 pi f h)^2 / 12.

## Fix

The varactors were widened from w = 9.35 um to 9.52 um, which lowers the whole band by about 15 MHz. The band's position is bounded from two sides. vtune 0.1 V must reach below 2.400 GHz at ss_hot_bcs, and vtune 0.6 V must stay above 2.400 GHz at tt (main_band_tt), where top read 2.4244 GHz. These two points are only 21 MHz apart, so a shift of about 15 MHz leaves each about 10 MHz of room. Larger fixed caps would shift the band in the same way, but the 15 MHz takes about 26 fF at tt (the core's capacitance in core_ac rose by 25.7 fF), and the caps already give 150.4 fF at ss_cold against the 175 fF that caps_differential allows (`signoff run signoff/vco_caps.toml`).

The varactors add capacitance almost evenly across the tuning range, because the drawn bank's lines grow with them. Against w = 9.35 um, a variant at 9.60 um moved the tank's resonance by -22.4 MHz at vtune 0.1 V (ss_hot_bcs), -21.9 MHz at vtune 0.6 V (core_ac at tt) and -21.6 MHz at vtune 1.1 V (ff_hot_wcs), and 9.52 um by -15.3, -15.0 and -14.7 MHz.

The runs below are `signoff sim -j 1` of the named bench and corner, before the change on the sources of 0c32dd0 and after it on the sources of the commit that made it. The top runs at the crossings are those of `make crossings`.

| run | before (w = 9.35 um) | after (w = 9.52 um) |
|---|---|---|
| top at ss_hot_bcs, 5 ps, f at vtune 0.1 V | 2.4033 GHz (code 17, 0.794 V) | 2.3879 GHz (code 18, 0.811 V) |
| top at ff_hot_wcs, 5 ps, f at vtune 1.1 V | not run | 2.5255 GHz (code 14, 0.789 V) |
| top at tt, 10 ps, f at vtune 0.6 V | 2.4244 GHz (CI of b94f2c4) | 2.4095 GHz |
| tank at ss_hot_bcs, Rp and Q at vtune 0.1 V | 271.0 ohm, 8.80 | 267.8 ohm, 8.75 |
| varactor_ac at tt, swing from vtune 0.1 to 1.1 V | 626 fF | 638 fF |

The vtune that gives 2.400 GHz at ss_hot_bcs is now 0.168 V, and the amplitude there is 0.770 V. The same crossing run found dac_full_scale_slope at 12.6 % against 10 % at ss_hot_bcs, which the varactors do not bear on. It is listed in `signoff/pending`.
