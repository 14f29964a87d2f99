NMOS gate bias mismatch

.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp

* Supply, enable and bias reference
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref

* Code 31 through a driver resistance
vbits drive 0 {vdd}
rbit0 drive b0 1k
rbit1 drive b1 1k
rbit2 drive b2 1k
rbit3 drive b3 1k
rbit4 drive b4 1k

* Pair, bias and DAC with the coil for the DC path
xdac tail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac
xnbias vbn en vbd vdd 0 nbias
xpair outp outn tail vbn vdd 0 vco_pair
xcoil outp outn coil

.control
op
let vtail_v = v(tail)
let vbn_v = v(vbn)
print vtail_v vbn_v
.endc
