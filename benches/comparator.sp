Comparator offset and decision time
.param preset_diff = 30m
.param test_diff = 0
.param after_diff = 0

* The detector's averaged outputs sit near 0.42 to 0.46 V at the trip point.
.param input_cm = 0.44

* Power the bench
vsup vdd 0 {vdd}

* Drive the inputs through the detector's output filter
* The input holds preset_diff through the first strobe, test_diff through the second and
* after_diff through the third. Each step comes 1 ns after a strobe ends, which leaves the
* 60 ns of the search's reset phase for the filter and the kickback to settle.
vinp srcp 0 pwl(0 {input_cm + preset_diff/2} 31n {input_cm + preset_diff/2}
+ 32n {input_cm + test_diff/2} 111n {input_cm + test_diff/2}
+ 112n {input_cm + after_diff/2})
vinn srcn 0 pwl(0 {input_cm - preset_diff/2} 31n {input_cm - preset_diff/2}
+ 32n {input_cm - test_diff/2} 111n {input_cm - test_diff/2}
+ 112n {input_cm - after_diff/2})
rfiltp srcp inp 50k
rfiltn srcn inn 50k
cfiltp inp 0 50f
cfiltn inn 0 50f

* Strobe through a kit inverter as the search does
* clk is high for 20 ns every 80 ns, from 10, 90 and 170 ns.
vstrobe strobe 0 pulse({vdd} 0 10n 50p 50p 20n 80n)
rstrobe strobe strobe_in 50
xclk clk strobe_in vdd 0 sg13g2_inv_1

* Compare and load the outputs with logic
xcmp inp inn clk q qb vdd 0 comparator
xloadq q_load q vdd 0 sg13g2_inv_1
xloadqb qb_load qb vdd 0 sg13g2_inv_1

.control
let offsets = vector(2)
let presets_ok = 1
let side = 0

* Bisect the offset from above and from below
* The operating point leaves the SR latch balanced at mid-rail, a state it never has in use.
* Every trial therefore strobes first at 30 mV of preset_diff, so the test strobe finds the
* latch where a real decision left it (high from above, low from below).
while side < 2
  let preset = 30m - 60m * side
  alterparam preset_diff = $&preset
  if side eq 0
    echo approaching from above, latch preset high
  else
    echo approaching from below, latch preset low
  end
  let lo = -20m
  let hi = 20m
  let trial = 1
  while trial <= 10
    let diff = (lo + hi) / 2
    alterparam test_diff = $&diff
    alterparam after_diff = $&diff
    reset
    tran 5p 110n 0 50p
    meas tran presetq find v(q) at=29n
    meas tran presetqb find v(qb) at=29n
    meas tran qlevel find v(q) at=109n
    meas tran qblevel find v(qb) at=109n
    let input = v(inp) - v(inn)
    meas tran settled find input at=89.9n
    set run = $curplot
    let half = v(vdd)[0] / 2
    let preset_high = presetq gt presetqb
    let side_high = side eq 0
    if preset_high ne side_high
      echo error: the preset strobe at $&preset V did not set the latch as intended
      let presets_ok = 0
    end
    if abs(qlevel - qblevel) < half
      echo error: q and qb did not separate by the end of the test strobe
      let presets_ok = 0
    end
    if qlevel > qblevel
      echo trial $&trial input $&diff V high, $&settled V at the strobe
      setplot const
      let hi = diff
    else
      echo trial $&trial input $&diff V low, $&settled V at the strobe
      setplot const
      let lo = diff
    end
    destroy $run
    let trial = trial + 1
  end
  let offsets[side] = (lo + hi) / 2
  let side = side + 1
end

* Report the offset only when every preset held
if presets_ok eq 1
  let offset_above_mv = offsets[0] * 1e3
  let offset_below_mv = offsets[1] * 1e3
  let hysteresis_mv = offset_below_mv - offset_above_mv
  let offset_mv = (offset_above_mv + offset_below_mv) / 2
  print offset_above_mv offset_below_mv hysteresis_mv offset_mv
else
  echo error: no offset, because a preset or a decision failed
end

* Time both decisions at the overdrive about the offset
* The first strobe sets the latch high at 30 mV above the offset. The second then sees the
* offset less 5 mV after a high decision, and the third the offset plus 5 mV after a low one.
let offset = (offsets[0] + offsets[1]) / 2
let preset = offset + 30m
let below = offset - 5m
let above = offset + 5m
alterparam preset_diff = $&preset
alterparam test_diff = $&below
alterparam after_diff = $&above
reset
tran 5p 190n 0 50p
let half = v(vdd)[0] / 2
meas tran fall_time trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=90n
meas tran rise_time trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=170n
if fall_time > rise_time
  let decision_ns = fall_time * 1e9
else
  let decision_ns = rise_time * 1e9
end
echo q falls $&fall_time s and rises $&rise_time s after clk
print decision_ns
.endc

.end
