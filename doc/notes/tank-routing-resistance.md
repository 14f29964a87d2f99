# Tank routing resistance

The first drawn core was extracted for capacitance only, so its netlists carried no resistance between the tank pins and the varactors. The tank rows (tank_rp_low_tune to tank_q_high_tune) passed only because of that. The varactor bank was one row of nine cells, 215 um long, fed from its centre by Metal2 lines 1.47 um wide with Metal4 over them, and the Metal5 spines met those lines through via stacks a few cuts wide.

`layout/extract.py` now adds the resistance of outp and outn to the extracted netlists of vco_varactor, vco_pair and vco_core. Read with it, the first drawing gives the varactors 1.88 ohm (outp) and 1.48 ohm (outn) of common routing resistance at the kit's target figures, most of it in the via stacks where the spines meet the bank's lines. The tank bench on that core then reads Rp at vtune 0.1 V of 158 ohm at tt and 142 ohm at ff_hot, and Q of 5.29 and 4.80, against 230 ohm and 7.5.

## How the resistance is extracted

Magic's resistance extraction is not used, because it does not extract the kit's varactor and the varactors are put back by the script. For each tank net, KLayout's square-counting extractor (`klayout.pex`) reads the net's Metal1 to TopMetal2 as traced from its label. Cuts are gathered into one equivalent via per 2 um tile, and every contact on the net's Metal1 becomes a tap of the device terminal that it feeds: a varactor's gate, the pair's PMOS gate, or a MOS source or drain. MIM caps are tapped at their top-plate cuts and on a 2 um grid of their bottom plate. The coil's lead lands at the net's label, which is the pin.

A terminal drives its taps in proportion to their contacts. The network is reduced to the pin and one node per terminal, so the kit cell's own Metal1 fingers and gate bars are part of the routing. Where the proportional taps leave a small negative branch (12 per net in the core, all from the top plate of the pair's coupling cap), the branch is dropped and a resistor in series with the terminal restores the resistance that the terminal saw to its pin.

The sheet and via figures come from the kit's SG13G2 Process Specification Rev. 1.2, section 2.13 (metal sheet resistances and their temperature coefficients) and section 2.14 (contact and via resistances). signoff reads plain resistor values only, so the netlists carry the target figures, with TC1 for the temperature. The vias take the Metal2 to Metal5 coefficient, because the specification gives none for them.

The script's known-answer tests are in `tests/test_extract.py`: a strip of 51.5 squares with a 16-cut via, ladders of 3 and 6 equal taps, and two terminals on either side of a pin.

## What was drawn

The bank is three columns of three varactors, each cell turned a quarter so that its gate bars run up the column. Four tank lines run between and beside the columns, outp, outn, outp and outn from the left, so the mirror about the tank axis exchanges outp and outn, as it does in the pair. Each line is a Metal2 to Metal5 stack over the gate bars (7.8 um wide, a row of Via1 on each bar), under TopMetal1 and TopMetal2 lines 10 um wide. A TopMetal1 bridge for each net joins its outer line to its inner one across the other net's inner line, whose TopMetal1 is cut there. The bridges are the only part that breaks the mirror. The outp bridge sits above the outn bridge, so the outn current to its outer line crosses the cut, and outn sees 8% more resistance than outp.

The coil's pins (the outp and outn labels) are at the top of the two inner lines, on TopMetal2 at the core's top edge, 18 um apart and mirrored about the tank axis. The reactive current between the coil and the varactors, most of the tank's, then flows only through the bank's own lines. Narrow TopMetal2 and TopMetal1 spines run down from the inner lines over the fixed caps' arms, which now carry TopMetal1 with TopVia1 along their length, to pads on the pair's inner straps. They carry only the current of the caps and the pair.

The core now measures 239 um by 206 um.

## Resistance before and after

Common resistance that the nine varactors see from their pin, at the kit's lowest, target and highest figures, from `make layout-netlist`:

| drawing | net | lowest (mohm) | target (mohm) | highest (mohm) |
|---|---|---|---|---|
| single row (cec730a) | outp | 1329 | 1878 | 3054 |
| single row (cec730a) | outn | 995 | 1477 | 2586 |
| three columns | outp | 50 | 78 | 130 |
| three columns | outn | 54 | 84 | 140 |

## Band trim

The thick lines add about 50 fF of fixed capacitance to the tank. The fixed caps came down from 6.85 um to 6.6 um, which leaves 124.4 fF at ff_hot against the 120 fF that caps_differential asks for, and the varactors from w = 9.74 um to 9.35 um. The core's capacitance at vtune 0.6 V and tt is then 2101.4 fF, where the first drawing had 2101.7 fF (`signoff sim -j 1 signoff/vco_core.toml core_ac --corner tt`, 2.4432 GHz against 2.4431 GHz).

## Figures

The tank bench now simulates the drawn core itself, with its pair and DAC off at the tank common mode, because the spines exist only in the core's extraction. Tank rows at the target figures (`signoff sim -j 1 signoff/bauvco.toml tank --corner CORNER --out build/helper/tank-CORNER`):

| corner | Rp at 0.1 V (ohm) | Q at 0.1 V | Rp at 1.1 V (ohm) | Q at 1.1 V | f at 0.1 V (GHz) | f at 1.1 V (GHz) |
|---|---|---|---|---|---|---|
| tt | 255.6 | 8.54 | 351.8 | 10.10 | 2.3528 | 2.7480 |
| ss_cold | 266.2 | 8.78 | 384.0 | 10.66 | 2.3854 | 2.8455 |
| ss_hot | 269.1 | 8.80 | 370.3 | 10.35 | 2.4073 | 2.8236 |
| ff_hot | 248.6 | 8.42 | 319.7 | 9.58 | 2.3225 | 2.6319 |

With the kit's highest sheet and via figures at every corner (`--figures high`), the lowest Rp is 240.8 ohm and the lowest Q 8.15, both at ff_hot. Before the band trim, the new core read 258.3 ohm at tt without the routing resistance and 248.1 ohm with it, so the routing costs about 4% of Rp.

The whole circuit on the new core (`signoff sim -j 1 signoff/bauvco.toml top --corner CORNER`):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| f at vtune 0.6 V (GHz) | 2.4273 | 2.4890 | 2.5023 | 2.3703 |
| f at vtune 0.1 V (GHz) | 2.3380 | 2.3659 | 2.3832 | 2.3040 |
| f at vtune 1.1 V (GHz) | 2.6520 | 2.7375 | 2.7269 | 2.5589 |
| amplitude (V) | 0.814 | 0.792 | 0.807 | 0.791 |
| calibrated code | 16 | 19 | 18 | 14 |
| supply current (mA) | 4.16 | 3.67 | 3.96 | 4.49 |

Every row of the top bench is met at these corners except the pushing stretch row, as before.
The band's lower edge at ss_hot has 16.8 MHz of margin below 2.400 GHz, where the first drawing had 25.6 MHz, because the fixed capacitance of the lines narrows the tuning range.

## Limits

Magic's capacitance on a tank net stays at the pin, so its current sees no routing resistance. The netlists of vco_caps come from Magic through signoff and hold no resistance, and the caps' routing is read only in the core. The model_amp bench reads the tank on the leaves, which hold the bank's and the pair's resistance but not the spines'.
