VCO varactor bank, differential capacitance at the ends of the tuning range

* Bank under test, tank nodes held at a 0.6 V common mode
xvar outp outn vtune 0 vco_varactor
vcm cm 0 0.6
rholdp outp cm 1meg
rholdn outn cm 1meg

* Tuning voltage through its source impedance
vtune tunesource 0 0.1
rtune tunesource vtune 1k

* Differential test current
itest outn outp dc 0 ac 1

.control
* Set the kit's well diode to TLEVC = 1, because the default law
* gives it a negative junction potential above about 52 C.
altermod xvar.xv1:dsubw tlevc = 1
altermod xvar.xv2:dsubw tlevc = 1
altermod xvar.xv3:dsubw tlevc = 1
altermod xvar.xv4:dsubw tlevc = 1
altermod xvar.xv5:dsubw tlevc = 1
altermod xvar.xv6:dsubw tlevc = 1
altermod xvar.xv7:dsubw tlevc = 1
altermod xvar.xv8:dsubw tlevc = 1
altermod xvar.xv9:dsubw tlevc = 1

* Read the capacitance at the band centre at each end of the range
let omega = 2 * pi * 2.44e9
ac lin 1 2.44g 2.44g
let c_lo_ff = real(-1e15 / (omega * imag(v(outp) - v(outn))))
set clo = $&c_lo_ff
alter vtune dc = 1.1
ac lin 1 2.44g 2.44g
let c_hi_ff = real(-1e15 / (omega * imag(v(outp) - v(outn))))
let c_lo_ff = $clo
let swing_ff = c_lo_ff - c_hi_ff
print swing_ff c_lo_ff c_hi_ff
.endc
