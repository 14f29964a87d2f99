Tail DAC currents and code steps

.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp

* Supply, enable and bias references
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref
xiref2 iref2 ref_iref

* Static DAC, tail forced at 0.15 V, code from one swept source
vcode code 0 0
bbit0 static0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bbit1 static1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 static2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 static3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 static4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rstatic0 static0 sb0 1k
rstatic1 static1 sb1 1k
rstatic2 static2 sb2 1k
rstatic3 static3 sb3 1k
rstatic4 static4 sb4 1k
xstatic forced sb0 sb1 sb2 sb3 sb4 en iref2 staticvbd vdd 0 tail_dac
vforce forced 0 0.15

* Stepped DAC through kit inverters
* Codes 0, 16 at 5 ns, 24 at 30 ns, 15 at 55 ns and 16 at 80 ns. Each source
* carries the complement of its bit, because the inverter turns it over.
vstep0 edge0 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd})
vstep1 edge1 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd})
vstep2 edge2 0 pwl(0 {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd})
vstep3 edge3 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
vstep4 edge4 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 55n 0 55.1n {vdd} 80n {vdd} 80.1n 0)
rstep0 edge0 in0 50
rstep1 edge1 in1 50
rstep2 edge2 in2 50
rstep3 edge3 in3 50
rstep4 edge4 in4 50
xdrive0 b0 in0 vdd 0 sg13g2_inv_1
xdrive1 b1 in1 vdd 0 sg13g2_inv_1
xdrive2 b2 in2 vdd 0 sg13g2_inv_1
xdrive3 b3 in3 vdd 0 sg13g2_inv_1
xdrive4 b4 in4 vdd 0 sg13g2_inv_1
xdac dactail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac

* Core as the tail load
* The tank keeps its own capacitance. 60 ohm across it holds the pair's loop
* gain below one, so the tail current is timed without an oscillation on it.
xnbias vbn en vbd vdd 0 nbias
xpair outp outn tail vbn vdd 0 vco_pair
xvaractor outp outn vtune 0 vco_varactor
xcaps outp outn vco_caps
vtune vtune 0 0.6
xcoil outp outn coil
rdamp outp outn 60
vsense tail dactail 0

* Solve with KLU
* With Magic's netlists of the DAC and pair, one device a finger, the default
* sparse solver stalled the quiescent run at ff_hot at 0.33 ns, with the step
* cut to 1e-23 s on the tail current.
.option klu

.control
* Set the kit's varactor well diode to TLEVC = 1
* Its default temperature law drives the junction potential negative above about 52 C.
foreach index 1 2 3 4 5 6 7 8 9
  altermod xvaractor.xv$index:dsubw tlevc = 1
end

* Sweep every code at the forced tail
dc vcode 0 31 1
let icode = -i(vforce)
let i_lsb_ua = (icode[31] - icode[0]) / 31 * 1e6
let i_fs_ma = icode[31] * 1e3
let steps = icode[1,31] - icode[0,30]
let dnl_max_lsb = vecmax(abs(steps / (i_lsb_ua * 1e-6) - 1))
set lsb = $&i_lsb_ua
set fullscale = $&i_fs_ma
set dnl = $&dnl_max_lsb

* Step the code and time the steps 0 to 16, 16 to 24 and 15 to 16
tran 5p 105n 0 20p
let itail = i(vsense)
wrdata steps.txt itail v(tail) v(outp) v(vbd)
let halflsb = 0.5 * $lsb * 1e-6
let worst = 0
foreach edge 5e-9 30e-9 80e-9
  let stop = $edge + 25e-9
  let average_from = stop - 4e-9
  meas tran ifinal avg itail from=$&average_from to=$&stop
  let late = time * ((abs(itail - ifinal) - halflsb) gt 0) * (time ge $edge) * (time le average_from)
  let settle = (vecmax(late) - $edge) * 1e9
  echo "step at $edge s settles in $&settle ns"
  if settle > worst
    let worst = settle
  end
end

let settle_ns = worst
let i_lsb_ua = $lsb
let i_fs_ma = $fullscale
let dnl_max_lsb = $dnl
print i_lsb_ua i_fs_ma dnl_max_lsb settle_ns
.endc
