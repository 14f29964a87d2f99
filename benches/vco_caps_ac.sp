VCO fixed capacitors, differential capacitance

* Caps under test, held at DC by high resistances
xcaps outp outn vco_caps
rholdp outp 0 1g
rholdn outn 0 1g

* Differential test current
itest outn outp dc 0 ac 1

* Copies driven from one side, the other side grounded
xcapsp sidep 0 vco_caps
xcapsn 0 siden vco_caps
rsidep sidep 0 1g
rsiden siden 0 1g
isidep 0 sidep dc 0 ac 1
isiden 0 siden dc 0 ac 1

.control
* Read the capacitances at the band centre
ac lin 1 2.44g 2.44g
let omega = 2 * pi * 2.44e9
let cdiff_ff = real(-1e15 / (omega * imag(v(outp) - v(outn))))
let cp_ff = real(-1e15 / (omega * imag(v(sidep))))
let cn_ff = real(-1e15 / (omega * imag(v(siden))))
let imbalance_ff = cp_ff - cn_ff
print cdiff_ff cp_ff cn_ff imbalance_ff
.endc
