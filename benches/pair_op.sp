VCO pair operating point

.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp

* Supply, enable and bias reference
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref

* Code pins at code 31, static levels through a driver resistance
vbit0 drive0 0 {vdd}
vbit1 drive1 0 {vdd}
vbit2 drive2 0 {vdd}
vbit3 drive3 0 {vdd}
vbit4 drive4 0 {vdd}
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k

* Core without varactors and fixed caps, coil for the DC path
xdac dactail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac
xnbias vbn en vbd vdd 0 nbias
xpair outp outn tail vbn vdd 0 vco_pair
xcoil outp outn coil
vsense tail dactail 0

* Bench copy of the DAC at code 31, its tail forced
xdaccopy forced b0 b1 b2 b3 b4 en irefcopy vbdcopy vdd 0 tail_dac
xirefcopy irefcopy ref_iref
vforce forced 0 0.15

* Bench copy of the pair, its nodes forced to the operating point above
* Stepping one forced node at a time gives each device's gm without reading
* device parameters, which are renumbered under signoff run.
xcopy copyp copyn copytail copyvbn copyvdd 0 vco_pair
vcopyvdd copyvdd 0 {vdd}
vcopyp copyp 0 0.6
vcopyn copyn 0 0.6
vcopytail copytail 0 0.2
vcopyvbn copyvbn 0 0.8

.control
* Operate at code 31
op
let vcm = (v(outp) + v(outn)) / 2
let itail = i(vsense)
set vtail31 = $&v(tail)
set vcm31 = $&vcm
set itail31 = $&itail

* Force the copy 30 mV either side of the code 31 tail
alter vforce dc = $vtail31 - 0.03
op
set ibelow = $&i(vforce)
alter vforce dc = $vtail31 + 0.03
op
let dac_slope_pct = 100 * (i(vforce) - $ibelow) / $itail31
set slope = $&dac_slope_pct

* Operate at code 16
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
op
let vcm = (v(outp) + v(outn)) / 2
let itail = i(vsense)
set vtail16 = $&v(tail)
set vcm16 = $&vcm
set vbn = $&v(vbn)
set itail16 = $&itail

* Force the copy to the code 16 point
alter vcopyp dc = $vcm16
alter vcopyn dc = $vcm16
alter vcopytail dc = $vtail16

* Step vbn for gm of the NMOS on copyp
alter vcopyvbn dc = $vbn + 1m
op
set iup = $&i(vcopyp)
alter vcopyvbn dc = $vbn - 1m
op
let gmn_ms = abs($iup - i(vcopyp)) / 2m * 1e3
set gmn = $&gmn_ms
alter vcopyvbn dc = $vbn

* Step copyn for gm of the PMOS on copyp
alter vcopyn dc = $vcm16 + 1m
op
set iup = $&i(vcopyp)
alter vcopyn dc = $vcm16 - 1m
op
let gmp_ms = abs($iup - i(vcopyp)) / 2m * 1e3

* Report the lower tail and common mode of the two codes
let gmn_ms = $gmn
let vtail_v = min($vtail16, $vtail31)
let vcm_v = min($vcm16, $vcm31)
let vbn_v = $vbn
let vlim_v = 2 * ($vcm31 - $vtail31)
let vtail16_v = $vtail16
let vtail31_v = $vtail31
let vcm16_v = $vcm16
let itail16_ma = $itail16 * 1e3
let itail31_ma = $itail31 * 1e3
let dac_slope_pct = abs($slope)
print vtail_v vcm_v vbn_v gmn_ms gmp_ms vlim_v dac_slope_pct
print vtail16_v vtail31_v vcm16_v itail16_ma itail31_ma
.endc
