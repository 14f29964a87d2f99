Detector trip amplitude under mismatch
.include $ROOT/benches/fixtures/refs.sp

.param amp_v = 0.8

* The tank common mode is vdd less the PMOS pair's source-gate voltage at the calibrated current,
* about 0.6 V at tt. The coupling capacitors block it, so vdd - 0.6 V stands in at every corner.
.param tank_cm = {vdd - 0.6}

* Power the bench
vsup vdd 0 {vdd}
ven en 0 {vdd}

* Drive the tank nodes
* Each side sees half of the loaded 230 ohm differential Rp as its source impedance.
vtankp tankp 0 sin({tank_cm} {amp_v/2} 2.44g 0 0 0)
vtankn tankn 0 sin({tank_cm} {amp_v/2} 2.44g 0 0 180)
rtankp tankp outp 115
rtankn tankn outn 115

* Bias the references and the sinks
xvrefn vrefn ref_vref level={vrefn_v}
xvrefp vrefp ref_vref level={vrefp_v}
xiref vbd ref_iref
xdiode vbd vbd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* Detect and compare
xdet outp outn vrefn vrefp vbd en vpk vrep vdd 0 detector
xcmp vpk vrep clk q qb vdd 0 comparator

* Strobe through a kit inverter
* The strobe rises 50 ns after the tone starts, when the outputs have settled to well under 1 mV,
* to keep each sample short.
vstrobe strobe 0 pulse({vdd} 0 50n 50p 50p 20n 40n)
rstrobe strobe strobe_in 50
xclk clk strobe_in vdd 0 sg13g2_inv_1

* Load the outputs with logic
xloadq q_load q vdd 0 sg13g2_inv_1
xloadqb qb_load qb vdd 0 sg13g2_inv_1

.control
let lo = 0.6
let hi = 1.0
let trial = 1

* Bisect the amplitude
while trial <= 7
  let amp = (lo + hi) / 2
  alterparam amp_v = $&amp
  reset
  tran 5p 58n 0 20p
  meas tran qlevel find v(q) at=58n
  meas tran qblevel find v(qb) at=58n
  let difference = v(vpk) - v(vrep)
  meas tran margin find difference at=50n
  set run = $curplot
  if qlevel > qblevel
    echo trial $&trial amplitude $&amp V above, vpk - vrep $&margin V
    setplot const
    let hi = amp
  else
    echo trial $&trial amplitude $&amp V below, vpk - vrep $&margin V
    setplot const
    let lo = amp
  end
  destroy $run
  let trial = trial + 1
end

let trip_mv = 1e3 * (lo + hi) / 2
print trip_mv
.endc

.end
