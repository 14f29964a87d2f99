VCO tank AC

.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp

* Supply, enable and bias reference
* Each rises in 1 ns from zero, so the biased copy below is powered for the
* transient that finds its common mode and unpowered in the AC operating points.
vsupply vdd 0 pwl(0 0 1n {vdd})
ven en 0 pwl(0 0 1n {vdd})
xiref iref ref_iref

* Biased copy of the core at code 21, for the tank common mode
* A 3 ohm resistor stands for the coil, which would make the copy oscillate.
vbit0 drive0 0 pwl(0 0 1n {vdd})
vbit1 drive1 0 0
vbit2 drive2 0 pwl(0 0 1n {vdd})
vbit3 drive3 0 0
vbit4 drive4 0 pwl(0 0 1n {vdd})
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k
xdac biastail b0 b1 b2 b3 b4 en iref vbd vdd 0 tail_dac
xnbias vbn en vbd vdd 0 nbias
xbiaspair biasp biasn biastail vbn vdd 0 vco_pair
rbiascoil biasp biasn 3.016

* Tuning voltage through its source impedance
vtune tunesource 0 0.1
rtune tunesource vtune 1k

* Tank under test: the drawn core with its pair and DAC off at the tank common mode
* The core is simulated whole, because the spines that join the caps and the pair
* to the bank's lines, and their resistance, exist only in the core's extraction.
* The tank is thus read on the netlist that the whole circuit simulates. Its vdd and
* vbn pins sit on the common-mode source and its enable and code pins are low, so that
* the pair's capacitance and losses load the tank without any gm.
xcoil outp outn coil
xirefcore irefcore ref_iref
xcore outp outn vtune 0 0 0 0 0 0 irefcore vbdcore pairoff pairoff 0 vco_core
xloadp outp 0 cparasitic c=45f
xloadn outn 0 cparasitic c=45f
vpairoff pairoff 0 0.6
rholdp outp pairoff 1meg
rholdn outn pairoff 1meg

* Differential test current
itest outn outp dc 0 ac 1

.control
* Set the kit's well diode to TLEVC = 1, because the default law
* gives it a negative junction potential above about 52 C. The core's
* extraction names the varactors xvaractor_xv1 to 9.
foreach index 1 2 3 4 5 6 7 8 9
  altermod xcore.xvaractor_xv$index:dsubw tlevc = 1
end

* Find the common mode of the biased copy from rest
* The operating point of the biased copy with the tank under test failed at
* ff_hot and ss_hot, and ngspice's transient fallback then ran past the time-out.
tran 1n 1u 0 10n uic
let common = (v(biasp) + v(biasn)) / 2
meas tran vcm find common at=1u
set vcm = $&vcm
alter vpairoff dc = $vcm

* Sweep the tank at both ends of the tuning range
foreach tune 0.1 1.1
  alter vtune dc = $tune
  if $tune < 0.6
    set end = lo
  else
    set end = hi
  end
  ac lin 2001 1.5g 3.5g
  let z = v(outp) - v(outn)
  let zmag = mag(z)
  let zphase = ph(z)
  meas ac fres when zphase = 0
  meas ac zpeak max zmag
  meas ac rres find zmag when zphase = 0
  let edge = zpeak / sqrt(2)
  meas ac fedge1 when zmag = $&edge rise = 1
  meas ac fedge2 when zmag = $&edge fall = 1
  let q = fres / (fedge2 - fedge1)
  let c = 1 / ((2 * pi * fres)^2 * 2.0n)
  set rp_$end = $&rres
  set q_$end = $&q
  set c_$end = $&c
  set f_$end = $&fres
end

* Report both ends
* The varactor's large-signal C at 0.8 V amplitude is within 2% of this
* small-signal C at tt. In oscillation the tank common mode rises by 0.05 to
* 0.12 V above this operating point, which lowers f_lo by up to about 40 MHz.
let vcm_v = $vcm
let rp_lo_ohm = $rp_lo
let q_lo = $q_lo
let c_lo_pf = $c_lo * 1e12
let rp_hi_ohm = $rp_hi
let q_hi = $q_hi
let c_hi_pf = $c_hi * 1e12
let f_lo_ghz = $f_lo / 1e9
let f_hi_ghz = $f_hi / 1e9
print rp_lo_ohm q_lo c_lo_pf rp_hi_ohm q_hi c_hi_pf f_lo_ghz f_hi_ghz vcm_v
.endc
