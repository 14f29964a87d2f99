* VCO core

.subckt vco_core outp outn vtune b0 b1 b2 b3 b4 en iref vbd vbn vdd vss

* Tank and pair
xpair outp outn tail vbn vdd vss vco_pair
xvaractor outp outn vtune vss vco_varactor
xcaps outp outn vco_caps

* Tail current
xdac tail b0 b1 b2 b3 b4 en iref vbd vdd vss tail_dac

.ends vco_core
