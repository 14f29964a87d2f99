bauvco seed noise bench
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp
.include $ROOT/build/fixtures/seed.sp
.include $ROOT/ip/vco_core.sp
.include $ROOT/ip/bauvco.sp

* macro enabled at rest, every code pin low
vsupply vdd 0 {vdd}
vtune_src vtune 0 0.6
xcoil outp outn coil
xiref iref ref_iref
xvrefn vrefn ref_vref level={vrefn_v}
xvrefp vrefp ref_vref level={vrefp_v}
xdut outp outn vtune iref vrefn vrefp vdd 0 0 0 0 0 0 comp lo_p lo_n div2_out vdd 0 bauvco
cload div2_out 0 10f
cloadp lo_p 0 50f
cloadn lo_n 0 50f

* probe across the tank, and the density that the seed injects
iprobe outp outn dc 0 ac 1
bseed seed_level 0 v = sqrt(4 * 1.380649e-23 * (temper + 273.15) / {seed_rp}) * 1e12

* Use the default tolerance for the operating point
* With reltol = 1e-4 the whole macro's operating point does not converge at ss_cold.
.option reltol=1e-3

.control
* Set the kit's varactor well diode to TLEVC = 1
* Its default temperature law drives the junction potential negative above about 52 C.
* The core is simulated on its extraction, where the varactors are named xvaractor_xv1 to 9.
foreach index 1 2 3 4 5 6 7 8 9
  altermod xdut.xcore.xvaractor_xv$index:dsubw tlevc = 1
end

op
let seed_pa = v(seed_level)
noise v(outp, outn) iprobe lin 2 2.43g 2.45g
setplot noise1
let in_pa = mean(inoise_spectrum) * 1e12
let seed_ratio = op1.seed_pa / in_pa
echo "in_pa = $&in_pa"
echo "seed_pa = $&op1.seed_pa"
echo "seed_ratio = $&seed_ratio"
.endc
.end
