* Detector comparator

.subckt comparator inp inn clk q qb vdd vss

* Invert the strobe
xclk clkb clk vdd vss sg13g2_inv_1

* Switch the tail
* Every MOS leaves as/ad/ps/pd at 0, so the kit wrapper computes the junction areas and perimeters.
* A wide, short tail keeps its drop small, which leaves Vsg for the pair at ss_cold.
xtail tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* Compare the inputs
* The inputs sit near 0.46 V at ss_cold, which only a PMOS pair can take from a 1.08 V supply.
* L = 0.5 um is for matching area: 8 um2 keeps the offset sigma near 1 mV. It costs current,
* about 2.1 to 2.7 times less than L = 0.13 um at |Vgs| of 0.45 to 0.55 V at tt.
xinp drainp inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=2
xinn drainn inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=2

* Regenerate
* A low input draws more current, so outn rises when inp is above inn.
xlpp outp outn drainp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlpn outn outp drainn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlnp outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlnn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Reset to ground while clk is low
xrop outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xron outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrdp drainp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrdn drainn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Hold the decision
* Both NOR inputs are low in reset, so the latch keeps the last decision while clk is low.
xsetq q outp qb vdd vss sg13g2_nor2_1
xsetqb qb outn q vdd vss sg13g2_nor2_1

* Add estimated wire loads
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwclk clk vss cparasitic c=3f
xwq q vss cparasitic c=3f
xwqb qb vss cparasitic c=3f

.ends comparator
