Comparator offset and decision time
.param input_diff = 0
.param overdrive = 5m

* The detector's averaged outputs sit near 0.42 to 0.46 V at the trip point.
.param input_cm = 0.44

* Power the bench
vsup vdd 0 {vdd}

* Drive the inputs through the detector's output filter
* The offset search holds input_diff, and the timing run steps it by twice the overdrive.
vinp srcp 0 pwl(0 {input_cm + input_diff/2 + overdrive/2} 20n {input_cm + input_diff/2 + overdrive/2}
+ 21n {input_cm + input_diff/2 - overdrive/2} 50n {input_cm + input_diff/2 - overdrive/2}
+ 51n {input_cm + input_diff/2 + overdrive/2})
vinn srcn 0 pwl(0 {input_cm - input_diff/2 - overdrive/2} 20n {input_cm - input_diff/2 - overdrive/2}
+ 21n {input_cm - input_diff/2 + overdrive/2} 50n {input_cm - input_diff/2 + overdrive/2}
+ 51n {input_cm - input_diff/2 - overdrive/2})
rfiltp srcp inp 50k
rfiltn srcn inn 50k
cfiltp inp 0 50f
cfiltn inn 0 50f

* Strobe through a kit inverter, rising at 10, 40 and 70 ns
vstrobe strobe 0 pulse({vdd} 0 10n 50p 50p 10n 30n)
rstrobe strobe strobe_in 50
xclk clk strobe_in vdd 0 sg13g2_inv_1

* Compare and load the outputs with logic
xcmp inp inn clk q qb vdd 0 comparator
xloadq q_load q vdd 0 sg13g2_inv_1
xloadqb qb_load qb vdd 0 sg13g2_inv_1

.control
let lo = -20m
let hi = 20m
let trial = 1

* Bisect the offset with a static input
alterparam overdrive = 0
while trial <= 10
  let diff = (lo + hi) / 2
  alterparam input_diff = $&diff
  reset
  tran 5p 18n 0 50p
  meas tran qlevel find v(q) at=18n
  meas tran qblevel find v(qb) at=18n
  set run = $curplot
  if qlevel > qblevel
    echo trial $&trial input $&diff V high
    setplot const
    let hi = diff
  else
    echo trial $&trial input $&diff V low
    setplot const
    let lo = diff
  end
  destroy $run
  let trial = trial + 1
end
let offset = (lo + hi) / 2
let offset_mv = offset * 1e3
print offset_mv

* Time both decisions at the overdrive about the offset
alterparam input_diff = $&offset
alterparam overdrive = 5m
reset
tran 5p 80n 0 50p
let half = v(vdd)[0] / 2
meas tran fall_time trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=40n
meas tran rise_time trig v(clk) val=$&half rise=3 targ v(q) val=$&half rise=1 td=70n
if fall_time > rise_time
  let decision_ns = fall_time * 1e9
else
  let decision_ns = rise_time * 1e9
end
echo q falls $&fall_time s and rises $&rise_time s after clk
print decision_ns
.endc

.end
