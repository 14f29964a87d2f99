bauvco idle current
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp
.include $ROOT/ip/vco_core.sp
.include $ROOT/ip/bauvco.sp

* macro with en low and every logic pin low
* At ss_cold no operating point of the whole macro converges, so the supply
* rises from rest and the current is read from the transient.
vsupply vdd 0 pwl(0 0 1n {vdd})
vtune_src vtune 0 0.6
xcoil outp outn coil
xiref iref ref_iref
xvrefn vrefn ref_vref level={vrefn_v}
xvrefp vrefp ref_vref level={vrefp_v}
xdut outp outn vtune iref vrefn vrefp 0 0 0 0 0 0 0 comp lo_p lo_n div2_out vdd 0 bauvco
cload div2_out 0 10f
cloadp lo_p 0 50f
cloadn lo_n 0 50f

.control
* Set the kit's varactor well diode to TLEVC = 1
* Its default temperature law drives the junction potential negative above about 52 C.
* The core is simulated on its extraction, where the varactors are named xvaractor_xv1 to 9.
foreach index 1 2 3 4 5 6 7 8 9
  altermod xdut.xcore.xvaractor_xv$index:dsubw tlevc = 1
end

* Read the current after 3 us
* Weakly driven nodes still charge then, and the current falls by about 20%
* over the last microsecond, so the figure bounds the settled leakage from above.
tran 0.1n 3u 0 20n uic
meas tran early_a avg i(vsupply) from=2u to=2.5u
meas tran idle_a avg i(vsupply) from=2.5u to=3u
meas tran vbn_v find v(xdut.vbn) at=3u
let common = (v(outp) + v(outn)) / 2
meas tran vcm_v find common at=3u
let idle_ua = -idle_a * 1e6
let drift_ua = (early_a - idle_a) * 1e6
print idle_ua drift_ua vbn_v vcm_v
.endc
.end
