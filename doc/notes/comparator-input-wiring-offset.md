# Comparator offset came from its input wiring

The schematic comparator trips within one bisection step of zero. The first drawn cell put the input pair in one row (dummy, A A, B B, B B, A A, dummy, with A on inp), contacted the A gates on a bar just above the row and the B gates on a second bar above that, and took inp out to the left edge and inn to the right. It gave -0.84 mV at tt. Drawing drainp and drainn as mirror images, each on the lower drain track on its own riser's side of the axis and on the upper one beyond it, made the offset worse, at -2.85 mV.

## Cause

The bench drives each input through 50 kΩ onto 50 fF, as the detector's filter does. At the strobe the drains, the tail and clkb all move together, and whatever they couple into inp and inn through the wiring kicks the two inputs by different amounts. In one row inp and inn cannot be mirror images, because the mirror about the axis maps the outer fingers onto themselves. The extraction of the -2.85 mV cell gave these couplings:

| net | to inp (fF) | to inn (fF) |
|---|---|---|
| tail | 0.92 | 0.70 |
| drainp and drainn | 0.63 | 0.47 |
| clkb | 0.056 | 0.086 |

Setting each of the inputs' couplings to the mean of itself and its mirror image in the extracted netlist moved the offset to -0.57 mV, and doing so for the tail's couplings alone moved it to -1.89 mV. Doing the same to every coupling of the two drains instead also gave -1.89 mV. Note that Magic couples wires up to 8 um apart, so the short piece of Metal4 on which one drain crossed the other read 0.04 fF more to clkb than the Metal3 of its partner. Putting the other drain on Metal4 gave -2.01 mV.

## Fix

The pair is now a cross-coupled quad in two rows of six fingers, the lower row dummy, A, A, B, B, dummy and the upper row dummy, B, B, A, A, dummy. The mirror about the axis exchanges A and B, so inp and inn, and drainp and drainn, are mirror images except where each pair crosses on the axis. Both rows' gates are contacted in the channel between them, and each input leaves from the lower row's bar on its own side. The schematic has ng = 4 on xinp and xinn, the drawn form. The cell grew from 14.6 x 20.0 um to 14.6 x 24.4 um.

## Results

Each figure is from `signoff run -j 2 signoff/comparator.toml`, except the crossed drains, which were run at tt only with `signoff sim`.

| corner | one row (mV) | one row, drains crossed (mV) | quad (mV) | quad decision (ns) |
|---|---|---|---|---|
| tt | -0.84 | -2.85 | -0.21 | 0.83 |
| ss_cold | -1.11 | | -0.29 | 1.86 |
| ff_hot | -0.37 | | -0.02 | 0.52 |
