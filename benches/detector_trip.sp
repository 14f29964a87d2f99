Detector trip amplitude on the detector alone
.include $ROOT/benches/fixtures/refs.sp

.param amp_v = 0.8
.param strobe_at = 70n
.param window = {5 / 2.44g}
.csparam read_from = {strobe_at - window}
.csparam strobe_at = {strobe_at}
.csparam run_stop = {strobe_at + 1n}

* The tank common mode stands in at vdd - 0.6 V, as in the trip bench with the comparator.
.param tank_cm = {vdd - 0.6}

* Power the bench
vsup vdd 0 {vdd}
ven en 0 {vdd}

* Drive the tank nodes, each through half of the loaded 230 ohm differential Rp
vtankp tankp 0 sin({tank_cm} {amp_v/2} 2.44g 0 0 0)
vtankn tankn 0 sin({tank_cm} {amp_v/2} 2.44g 0 0 180)
rtankp tankp outp 115
rtankn tankn outn 115

* Bias the references and the sinks
xvrefn vrefn ref_vref level={vrefn_v}
xvrefp vrefp ref_vref level={vrefp_v}
xiref vbd ref_iref
xdiode vbd vbd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* Detect
xdet outp outn vrefn vrefp vbd en vpk vrep vdd 0 detector

* Load each output with a gate of the comparator's input pair
* The drains sit at a fixed low level in place of the comparator's latch nodes.
vdrain loaddrain 0 0.2
xloadpk loaddrain vpk vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
xloadrep loaddrain vrep vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2

.control
* The amplitudes span the trip window with a step beyond each end.
set amplitudes = ( 0.72 0.76 0.80 0.84 0.88 )
let amplitude = vector(5)
let margin = vector(5)
let index = 0
let failed = 0

* Read vpk - vrep over the five whole cycles before the strobe, at each amplitude
foreach amp $amplitudes
  alterparam amp_v = $amp
  reset
  tran 5p $&run_stop 0 20p
  let difference = v(vpk) - v(vrep)
  let level = 1e9
  meas tran level avg difference from=$&read_from to=$&strobe_at
  set level_read = "$&level"
  setplot const
  if $level_read > 1e8
    echo detector_trip: no level read at $amp V
    let failed = 1
  else
    let amplitude[index] = $amp
    let margin[index] = $level_read
    echo amplitude $amp V, vpk - vrep $level_read V
  end
  let index = index + 1
end

* Interpolate the amplitude where vpk - vrep crosses zero
let trip_v = 0
let found = 0
let index = 0
while index < 4
  let low = margin[index]
  let high = margin[index + 1]
  if found = 0
    if low <= 0
      if high > 0
        let trip_v = amplitude[index] - low * (amplitude[index + 1] - amplitude[index]) / (high - low)
        let found = 1
      end
    end
  end
  let index = index + 1
end
if failed = 1
  echo detector_trip: FAILED, a level was not read
else
  if found = 0
    echo detector_trip: FAILED, vpk - vrep does not cross zero from 0.72 to 0.88 V
  else
    print trip_v
  end
end
.endc

.end
