NMOS gate bias operating point

.include $ROOT/benches/fixtures/refs.sp

* Supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* Bias diode fed by the reference current, as in the tail DAC
xiref vbd ref_iref
xdiode vbd vbd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* Gate bias under test
xnbias vbn en vbd vdd 0 nbias

.control
* Read the replica's gate and the supply current
op
let vbn_v = v(vbn)
let idd_ua = -i(vsupply) * 1e6
print vbn_v idd_ua
.endc

.end
