Detector trip amplitude
.include $ROOT/benches/fixtures/refs.sp

.param amp_v = 0.8
.param harmonic_v = 0
.param harmonic_deg = 0
.param strobe_at = 70n
.param cases = 3
.csparam strobe_at = {strobe_at}
.csparam run_stop = {strobe_at + 8n}
.csparam cases = {cases}

* The tank common mode is vdd less the PMOS pair's source-gate voltage at the calibrated current,
* about 0.6 V at tt. The coupling capacitors block it, so vdd - 0.6 V stands in at every corner.
.param tank_cm = {vdd - 0.6}

* Power the bench
vsup vdd 0 {vdd}
ven en 0 {vdd}

* Drive the tank nodes
vtankp tonep 0 sin({tank_cm} {amp_v/2} 2.44g 0 0 0)
vtankn tonen 0 sin({tank_cm} {amp_v/2} 2.44g 0 0 180)

* Add the common-mode second harmonic
* The tone peaks on outp a quarter period in, so a phase of harmonic_deg - 90 degrees makes
* the harmonic cos(2 wt + harmonic_deg) with wt counted from that peak.
vharmonicp tankp tonep sin(0 {harmonic_v} 4.88g 0 0 {harmonic_deg - 90})
vharmonicn tankn tonen sin(0 {harmonic_v} 4.88g 0 0 {harmonic_deg - 90})

* Each side sees half of the loaded 230 ohm differential Rp as its source impedance.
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
* The strobe rises 70 ns after the tone starts, as the search strobes 70 ns after each trial.
vstrobe strobe 0 pulse({vdd} 0 {strobe_at} 50p 50p 20n 40n)
rstrobe strobe strobe_in 50
xclk clk strobe_in vdd 0 sg13g2_inv_1

* Load the outputs with logic
xloadq q_load q vdd 0 sg13g2_inv_1
xloadqb qb_load qb vdd 0 sg13g2_inv_1

.control
let trip_v = 0
let trip_0 = 0
let trip_180 = 0
let case = 0

* Bisect the pure tone over 0.5 to 1.1 V, then the tone with 40 mV of harmonic at 0 and
* 180 degrees over 60 mV either side of the pure tone's trip
* A run with a later strobe sets cases = 1 and bisects the pure tone alone, to stay in its time.
while case < cases
  if case eq 0
    echo pure tone
    let lo = 0.5
    let hi = 1.1
    let trials = 9
  else
    let lo = trip_v - 0.06
    let hi = trip_v + 0.06
    let trials = 7
    let phase = 180 * (case - 1)
    echo common-mode second harmonic, 40 mV at $&phase degrees
    alterparam harmonic_v = 0.04
    alterparam harmonic_deg = $&phase
  end
  let trial = 1
  while trial <= trials
    let amp = (lo + hi) / 2
    alterparam amp_v = $&amp
    reset
    tran 5p $&run_stop 0 20p
    meas tran qlevel find v(q) at=$&run_stop
    meas tran qblevel find v(qb) at=$&run_stop
    let difference = v(vpk) - v(vrep)
    meas tran margin find difference at=$&strobe_at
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
  if case eq 0
    let trip_v = (lo + hi) / 2
  end
  if case eq 1
    let trip_0 = (lo + hi) / 2
  end
  if case eq 2
    let trip_180 = (lo + hi) / 2
  end
  let case = case + 1
end

* Report the trip and the larger harmonic shift
print trip_v
if cases > 1
  let shift_0 = abs(trip_0 - trip_v)
  let shift_180 = abs(trip_180 - trip_v)
  if shift_0 > shift_180
    let cm_shift_mv = 1e3 * shift_0
  else
    let cm_shift_mv = 1e3 * shift_180
  end
  echo trip with the harmonic at 0 degrees $&trip_0 V, at 180 degrees $&trip_180 V
  print cm_shift_mv
end
.endc

.end
