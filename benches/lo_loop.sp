LO buffer self-bias loop gain

* Tank nodes at their common mode
* 115 ohm, half the tank's Rp, returns each coupling capacitor to AC ground
* as the tank does. vdd - 0.6 V stands in for the common mode that the PMOS
* pair sets.
vcm cm 0 {vdd - 0.6} ac 0
rtankp cm meter_p 115
vmeter meter_p tankp 0
rtankn cm tankn 115
vdd vdd 0 {vdd}
ven en 0 {vdd}

* Buffer with its loop opened at the feedback resistor
* vinj and iinj carry no DC, so the operating point is the closed-loop one.
xbufp tankp lo_p_int en vdd 0 gate feedback lo_buffer_core
vinj gate feedback dc 0 ac 1
iinj 0 gate dc 0 ac 0

* Divider, pin driver and their loads
xdiv lo_p_int div_out en vdd 0 div2
xloadp load_p div_out vdd 0 sg13g2_inv_1
xdrvp lo_p_int lo_p vdd 0 lo_driver
cpinp lo_p 0 50f

* Other side, loop closed, with its dummy divider
xbufn tankn lo_n_int en vdd 0 lo_buffer
xdummy lo_n_int dummy_out en vdd 0 div2
xloadn load_n dummy_out vdd 0 sg13g2_inv_1
xdrvn lo_n_int lo_n vdd 0 lo_driver
cpinn lo_n 0 50f

.control
save v(gate) v(feedback) i(vinj) i(vmeter) v(tankp)

* Inject a series voltage
echo "voltage injection"
op
let bias_v = v(gate)
print bias_v
ac dec 40 100k 20g
let loop_voltage = -v(feedback) / v(gate)

* Inject a shunt current
echo "current injection"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 100k 20g
let i_return = i(vinj)
let loop_current = i_return / (1 - i_return)

* Combine both injections
* Middlebrook's double injection holds each side of the break loaded by the
* other, so no replica load is needed.
let tv = ac1.loop_voltage
let loop = (tv * loop_current - 1) / (tv + loop_current + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi
let t0 = real(loop_mag[0])
print t0

* Find the unity-gain frequency and the phase there
if t0 > 1 & vecmin(loop_mag) < 1
  meas ac ugf when loop_mag=1 fall=1 > /dev/null
  meas ac phase_ugf find loop_deg at=$&ugf > /dev/null
  let ugf_mhz = real(ugf) / 1e6
  let pm_deg = 180 + real(phase_ugf)
  print ugf_mhz pm_deg
else
  echo "loop gain never crosses unity"
  let pm_deg = 180
  print pm_deg
end

* Read the tank-node load at 2.44 GHz with the loop closed
echo "tank-node load"
alter iinj acmag = 0
alter vcm acmag = 1
ac lin 1 2.44g 2.44g
let cin_ff = real(imag(i(vmeter) / v(tankp)) / (2 * pi * 2.44g) * 1e15)
let gin_us = real(i(vmeter) / v(tankp)) * 1e6
print cin_ff gin_us
.endc
.end
