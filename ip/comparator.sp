* Detector comparator

.subckt comparator inp inn clk q qb vdd vss

* Invert the strobe
* The smallest kit inverter: its load is the tail gate and four reset gates, about 10 fF.
xclk clkb clk vdd vss sg13g2_inv_1

* Switch the tail
* Every MOS leaves as/ad/ps/pd at 0, so the kit wrapper computes the junction areas and perimeters.
* A wide, short tail keeps its drop small, which leaves Vsg for the pair at ss_cold.
xtail tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* Compare the inputs
* The inputs sit near 0.46 V at ss_cold, which only a PMOS pair can take from a 1.08 V supply.
* L = 0.5 um is for matching area: 8 um2 keeps the offset sigma near 1 mV. It costs current,
* about 2.1 to 2.7 times less than L = 0.13 um at |Vgs| of 0.45 to 0.55 V at tt.
* Four fingers a side, as drawn: two of each device in each of two rows, their places exchanged
* between the rows, so the pair is common-centroid and inp, inn and the drains are mirror images.
xinp drainp inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=4
xinn drainn inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=4

* Regenerate
* A low input draws more current, so outn rises when inp is above inn.
* Minimum length for speed. The PMOS carry the pair's current into the outputs, and twice
* the NMOS width roughly matches their drive. The pair's 8 um2 sets the offset, not these.
xlpp outp outn drainp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlpn outn outp drainn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlnp outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlnn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Reset to ground while clk is low
* 0.5 um clears each node in well under a nanosecond of the 60 ns reset and adds little
* drain capacitance to the nodes it clears.
xrop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xron outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrdp drainp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrdn drainn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Buffer the outputs
* A latch gate's input capacitance depends on the state that the latch holds, which shifts
* the decision by up to 0.7 mV toward one side, and by several millivolts while the latch
* sits balanced at mid-rail. An inverter's output always starts high from reset, so each
* output sees the same load whatever the latch holds. The kit's smallest inverter has the
* same 0.74/1.12 um input as a latch gate.
xbufp resetb outp vdd vss sg13g2_inv_1
xbufn setb outn vdd vss sg13g2_inv_1

* Hold the decision
* Both NAND inputs are high in reset, so the latch keeps the last decision while clk is low.
* The smallest kit NAND drives the comp pin buffer and its wire.
xsetq q setb qb vdd vss sg13g2_nand2_1
xsetqb qb resetb q vdd vss sg13g2_nand2_1

.ends comparator
