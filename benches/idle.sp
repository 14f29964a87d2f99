bauvco idle current
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp
.include $ROOT/ip/vco_core.sp
.include $ROOT/ip/bauvco.sp

* macro with en low and every logic pin low
vsupply vdd 0 {vdd}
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

op
let idle_ua = -i(vsupply) * 1e6
let vbn_v = v(xdut.vbn)
let vcm_v = (v(outp) + v(outn)) / 2
print idle_ua vbn_v vcm_v
.endc
.end
