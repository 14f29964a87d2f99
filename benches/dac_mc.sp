Tail DAC monotonicity under mismatch

.include $ROOT/benches/fixtures/refs.sp

* Supply, enable and bias reference
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref

* DAC with its tail forced at 0.15 V, code from one swept source
vcode code 0 0
bbit0 static0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bbit1 static1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 static2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 static3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbit4 static4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
rstatic0 static0 b0 1k
rstatic1 static1 b1 1k
rstatic2 static2 b2 1k
rstatic3 static3 b3 1k
rstatic4 static4 b4 1k
xdac forced b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac
vforce forced 0 0.15

.control
* Sweep every code and report the smallest step
dc vcode 0 31 1
let icode = -i(vforce)
let lsb = (icode[31] - icode[0]) / 31
let steps = icode[1,31] - icode[0,30]
let step_min_lsb = vecmin(steps) / lsb
let step_max_lsb = vecmax(steps) / lsb
let i_fs_ma = icode[31] * 1e3
print step_min_lsb step_max_lsb i_fs_ma
.endc
