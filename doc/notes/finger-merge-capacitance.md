# Merged fingers read less capacitance

Magic writes every finger of a drawn transistor as a device of its own, with its share of the diffusion areas and perimeters. `layout/extract.py` merges parallel fingers into one device with ng fingers and the diffusion totals, which the kit's MOS wrapper names as the extractor's job. The merge was first taken to be exact, because the extraction carries no resistance. It is not.

A 200 um PMOS at L = 0.13 um, drain on one tank node and gate on the other, all else on a 0.87 V source (ff_hot), gives these differential capacitances at 2.3 GHz:

| netlist | capacitance |
|---|---|
| 40 devices of 5 um, Magic's areas | 128.1 fF |
| one device of 200 um, ng = 1, the same totals | 129.2 fF |
| one device of 200 um, ng = 40, the same totals | 107.3 fF |
| one device of 200 um, ng = 40, areas from the kit | 107.3 fF |

So PSP's own multi-finger treatment, not the areas, takes out about 17%. For the whole drawn pair with its devices off, the merged netlist gives 267 fF and Magic's split netlist 340 fF. In the tank bench at ff_hot the lower band edge moves from 2.275 GHz (split) to 2.310 GHz (merged).

The macro's benches use the merged netlists of vco_pair, tail_dac and vco_core, because the merged form is what the kit expects and because Magic's split tail DAC (1139 devices) made the tail_dac bench overrun its time-out at ff_hot. Which view is nearer to silicon has not been established, and the band centre at tt (f_mid) would fall by about 35 MHz under the split view, below the 2.400 GHz edge of main_band_tt.
