Tail DAC full-scale current at a forced tail

.include $ROOT/benches/fixtures/refs.sp

* Supply, enable and bias reference
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref

* Every code bit high through a driver resistance
vbits drive 0 {vdd}
rbit0 drive b0 1k
rbit1 drive b1 1k
rbit2 drive b2 1k
rbit3 drive b3 1k
rbit4 drive b4 1k

* DAC with its tail forced at 0.15 V
xdac forced b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac
vforce forced 0 0.15

.control
* Full scale, then the keep-alive unit alone
op
let i_fs_ma = -i(vforce) * 1e3
set fullscale = $&i_fs_ma
alter vbits dc = 0
op
let i_keep_ua = -i(vforce) * 1e6
let i_fs_ma = $fullscale
let fs_units = i_fs_ma * 1e3 / i_keep_ua
let vbd_v = v(vbd)
print i_fs_ma i_keep_ua fs_units vbd_v
.endc
