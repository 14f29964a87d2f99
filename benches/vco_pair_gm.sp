VCO pair transconductance at a forced operating point

.include $ROOT/benches/fixtures/coil.sp

* Supply, gate bias and the code 16 tail current (16 units of 129 uA)
vsupply vdd 0 {vdd}
vbias vbn 0 0.8
itail tail 0 2.064m

* Pair on the coil, which sets its common mode
xpair outp outn tail vbn vdd 0 vco_pair
xcoil outp outn coil

* Bench copy of the pair, its nodes forced to the operating point above
* Stepping one forced node at a time gives each device's gm without reading
* device parameters, which are renumbered in the extracted netlist.
xcopy copyp copyn copytail copyvbn copyvdd 0 vco_pair
vcopyvdd copyvdd 0 {vdd}
vcopyp copyp 0 0.6
vcopyn copyn 0 0.6
vcopytail copytail 0 0.2
vcopyvbn copyvbn 0 0.8

.control
* Find the operating point
op
let vcm = (v(outp) + v(outn)) / 2
set vcm = $&vcm
set vtail = $&v(tail)

* Force the copy to it
alter vcopyp dc = $vcm
alter vcopyn dc = $vcm
alter vcopytail dc = $vtail

* Step vbn for both NMOS, each seen in its own drain
alter vcopyvbn dc = 0.801
op
set pup = $&i(vcopyp)
set nup = $&i(vcopyn)
alter vcopyvbn dc = 0.799
op
let gmn1_ms = abs($pup - i(vcopyp)) / 2m * 1e3
let gmn2_ms = abs($nup - i(vcopyn)) / 2m * 1e3
set gmn1 = $&gmn1_ms
set gmn2 = $&gmn2_ms
alter vcopyvbn dc = 0.8

* Step outn for the PMOS that drives outp
alter vcopyn dc = $vcm + 1m
op
set pup = $&i(vcopyp)
alter vcopyn dc = $vcm - 1m
op
let gmp1_ms = abs($pup - i(vcopyp)) / 2m * 1e3
set gmp1 = $&gmp1_ms
alter vcopyn dc = $vcm

* Step outp for the PMOS that drives outn
alter vcopyp dc = $vcm + 1m
op
set nup = $&i(vcopyn)
alter vcopyp dc = $vcm - 1m
op
let gmp2_ms = abs($nup - i(vcopyn)) / 2m * 1e3

* Report each device and the weakest
let gmn1_ms = $gmn1
let gmn2_ms = $gmn2
let gmp1_ms = $gmp1
let gm_min_ms = min(min(gmn1_ms, gmn2_ms), min(gmp1_ms, gmp2_ms))
let vcm_v = $vcm
let vtail_v = $vtail
print gm_min_ms gmn1_ms gmn2_ms gmp1_ms gmp2_ms vcm_v vtail_v
.endc
