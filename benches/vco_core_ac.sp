VCO core tank resonance at code 16

.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp

* Supply, enable, bias reference and a fixed pair bias
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xiref iref ref_iref
vbias vbn 0 0.8

* Code 16 through a driver resistance
vhigh high 0 {vdd}
rbit0 0 b0 1k
rbit1 0 b1 1k
rbit2 0 b2 1k
rbit3 0 b3 1k
rbit4 high b4 1k

* Core on the coil, tuning voltage through its source impedance
xcore outp outn vtune b0 b1 b2 b3 b4 en iref vbd vbn vdd 0 vco_core
vtune tunesource 0 0.6
rtune tunesource vtune 1k
xcoil outp coilend coil
vcoil coilend outn 0

* Differential test current into outp
* The AC analysis holds the pair at its operating point, so the tank is read
* with the pair's own capacitance and gain and nothing builds up.
itest outn outp dc 0 ac 1

.control
* Set the kit's varactor well diode to TLEVC = 1
* Its default temperature law drives the junction potential negative above about 52 C.
foreach index 1 2 3 4 5 6 7 8 9
  altermod xcore.xvaractor.xv$index:dsubw tlevc = 1
end

* Sweep the tank and the core alone, the coil's current taken out
op
let vcm = (v(outp) + v(outn)) / 2
set vcm = $&vcm
ac lin 1401 1.8g 3.2g
let z = v(outp) - v(outn)
let ytotal = 1 / z
let ycore = (1 - i(vcoil)) / z
let btotal = imag(ytotal)
let gtotal = real(ytotal)
let ccore = imag(ycore) / (2 * pi * frequency)
meas ac fres when btotal = 0
meas ac gres find gtotal when btotal = 0
meas ac cband find ccore at = 2.44e9

* Report the resonance and the core's differential capacitance at the band centre
let f_res_ghz = fres / 1e9
let g_net_ms = gres * 1e3
let c_core_ff = cband * 1e15
let vcm_v = $vcm
print f_res_ghz g_net_ms c_core_ff vcm_v
.endc
