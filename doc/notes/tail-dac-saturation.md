# Tail DAC units in triode

The first cut's unit sources (13.5/0.5 um, fed from the 25 uA reference diode at 2 um) ran at about 0.2 V of overdrive, while V(tail) sits at 0.13 to 0.19 V at code 31. The full-scale current moved by 15.4% (tt) and 17.6% (ss_cold) for V(tail) 30 mV either side of its operating point, so the tail was a switched conductance rather than a current source.

Scaling the units and their diode four times at the same 25 uA (DC sweeps of the forced tail in scratch runs) lowered the change only to 7.9% at tt and 8.5% at ss_cold, and lost 30% of the unit current. At L = 0.5 um and low current density the diode, at Vds = Vgs, and the units, at Vds near 0.13 V, differ by their drain-induced barrier lowering, so the mirror ratio and its temperature drift suffer. At L = 1 um and 2.2 uA a square the change was 7.9% at tt and 12.6% at ss_hot, where the switch drop and the hotter knee both count.

The units are now 104/0.8 um (13 fingers of 8 um) on a bias line vbt of their own, set by a 272/0.8 um diode fed with 400 uA from sixteen copies of the reference diode through a 1:1 PMOS mirror. The density is about 1.5 uA a square, and the switches are twice as wide (16 um a unit). pair_op gives a change of 6.1% (tt), 6.9% (ss_cold), 9.2% (ss_hot) and 6.0% (ff_hot). ss_hot keeps the least margin, because its V(tail) is low and its knee is soft.
