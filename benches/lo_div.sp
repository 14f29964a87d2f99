LO buffer, divider stage and pin drivers toggling

* Tank stand-in
* The cross-coupled PMOS pair holds the tank common mode one |Vgs,p| (about
* 0.6 V) below vdd, so vdd - 0.6 V stands in for it. The coupling capacitors
* block it, so its exact value does not matter here. 115 ohm is half the
* tank's Rp on each side.
.param amp = 0.65
.param fin = 2.44g
.param tstart = 5n
.param tenable = 10n
vcm cm 0 {vdd - 0.6}
vtankp source_p cm sin(0 {amp/2} {fin} {tstart})
vtankn source_n cm sin(0 {-amp/2} {fin} {tstart})
rtankp source_p meter_p 115
vmeter meter_p tankp 0
rtankn source_n tankn 115

* Enable through a kit pin buffer
* en rises with the tank already running, so the restart time is the LO
* path's own.
ven en_pin 0 pwl(0 0 {tenable} 0 {tenable + 50p} {vdd})
xbufen en_pin en vdd 0 pin_buffer
xwire_en en 0 cparasitic c=20f

* Supplies, split to read each current
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vdrv vdd_drv 0 {vdd}

* Buffers, with lo_n driving an equal dummy divider
xbufp tankp lo_p_int en vdd_buf 0 lo_buffer
xbufn tankn lo_n_int en vdd_buf 0 lo_buffer
xdiv lo_p_int div_out en vdd_div 0 div2
xdummy lo_n_int dummy_out en vdd_dummy 0 div2

* Pin drivers and their stated loads
xdrvp lo_p_int lo_p vdd_drv 0 lo_driver
xdrvn lo_n_int lo_n vdd_drv 0 lo_driver
cpinp lo_p 0 50f
cpinn lo_n 0 50f

* Next stages
xloadp load_p div_out vdd 0 sg13g2_inv_1
xloadn load_n dummy_out vdd 0 sg13g2_inv_1

.control
save v(tankp) v(tankn) v(en) v(lo_p_int) v(lo_p) v(lo_n) v(div_out) v(dummy_out) v(vdd)
save i(vbuf) i(vdiv) i(vdummy) i(vdrv) i(vmeter)
let idle_start = 2n
let idle_end = 5n
let window_start = 80n
let out_cycles = 40
let max_edges = 400

* Measure results go to /dev/null so that only the figures are printed.
foreach amp_text 0.65 0.95
  if $amp_text < 0.8
    set tag = "065"
  else
    set tag = "095"
  end
  echo "running amplitude $amp_text V"

  * Simulate one amplitude
  alterparam amp = $amp_text
  reset
  tran 2p 120n
  let vsup = v(vdd)[0]
  let vth = vsup / 2
  let vlow = vsup / 10
  let vhigh = vsup - vlow
  let idd_lo = -(i(vbuf) + i(vdiv) + i(vdummy) + i(vdrv))

  * Read the idle current before en rises and the tank starts
  meas tran idle avg idd_lo from=$&idle_start to=$&idle_end > /dev/null
  let idle_ua_{$tag} = idle * 1e6
  meas tran ten when v(en)=$&vth rise=1 > /dev/null

  * Take the input period from 40 input cycles
  meas tran tin_first when v(tankp)=v(tankn) rise=5 > /dev/null
  meas tran tin_last when v(tankp)=v(tankn) rise=45 > /dev/null
  let tperiod = (tin_last - tin_first) / 40

  * Count output rising edges, in all and after the window start
  let qabove = v(div_out) gt vth
  let npts = length(qabove)
  let tafter = time[1,npts-1]
  let qrises = qabove[1,npts-1] * (1 - qabove[0,npts-2])
  let q_edges = mean(qrises) * length(qrises)
  let q_edges_window = mean(qrises * (tafter gt window_start)) * length(qrises)

  if q_edges_window >= out_cycles

    * Bound the window by whole output cycles
    meas tran tq_first when v(div_out)=$&vth rise=1 from=$&window_start > /dev/null
    meas tran tq_last when v(div_out)=$&vth rise=$&out_cycles from=$&window_start > /dev/null
    let inside = (tafter gt tq_first) * (tafter le tq_last)

    * Count input cycles within the window
    let above = (v(tankp) - v(tankn)) gt 0
    let rises = above[1,npts-1] * (1 - above[0,npts-2]) * inside
    let in_cycles = mean(rises) * length(rises)
    let ratio_{$tag} = in_cycles / (out_cycles - 1)

    * Read the divider's output and clock levels
    meas tran q_max max v(div_out) from=$&tq_first to=$&tq_last > /dev/null
    meas tran q_min min v(div_out) from=$&tq_first to=$&tq_last > /dev/null
    let swing_{$tag} = (q_max - q_min) / vsup
    meas tran clk_max max v(lo_p_int) from=$&tq_first to=$&tq_last > /dev/null
    meas tran clk_min min v(lo_p_int) from=$&tq_first to=$&tq_last > /dev/null
    let clk_low_{$tag} = clk_min / vsup
    let clk_high_{$tag} = clk_max / vsup

    * Read the pin levels, worse pin of the two
    meas tran p_max max v(lo_p) from=$&tq_first to=$&tq_last > /dev/null
    meas tran p_min min v(lo_p) from=$&tq_first to=$&tq_last > /dev/null
    meas tran n_max max v(lo_n) from=$&tq_first to=$&tq_last > /dev/null
    meas tran n_min min v(lo_n) from=$&tq_first to=$&tq_last > /dev/null
    let pin_low_{$tag} = (p_min * (p_min ge n_min) + n_min * (n_min gt p_min)) / vsup
    let pin_high_{$tag} = (p_max * (p_max le n_max) + n_max * (n_max lt p_max)) / vsup

    * Count the cycles in which each pin passes both the 10% and 90% levels
    let p_high = v(lo_p) gt vhigh
    let p_low = v(lo_p) lt vlow
    let n_high = v(lo_n) gt vhigh
    let n_low = v(lo_n) lt vlow
    let p_high_count = mean(p_high[1,npts-1] * (1 - p_high[0,npts-2]) * inside) * length(rises)
    let p_low_count = mean(p_low[1,npts-1] * (1 - p_low[0,npts-2]) * inside) * length(rises)
    let n_high_count = mean(n_high[1,npts-1] * (1 - n_high[0,npts-2]) * inside) * length(rises)
    let n_low_count = mean(n_low[1,npts-1] * (1 - n_low[0,npts-2]) * inside) * length(rises)
    let pin_counts = vector(4)
    let pin_counts[0] = p_high_count
    let pin_counts[1] = p_low_count
    let pin_counts[2] = n_high_count
    let pin_counts[3] = n_low_count
    let pin_full_{$tag} = vecmin(pin_counts) / in_cycles

    * Read the supply currents over the window
    meas tran ibuf avg i(vbuf) from=$&tq_first to=$&tq_last > /dev/null
    meas tran idiv avg i(vdiv) from=$&tq_first to=$&tq_last > /dev/null
    meas tran idrv avg i(vdrv) from=$&tq_first to=$&tq_last > /dev/null
    meas tran ilo avg idd_lo from=$&tq_first to=$&tq_last > /dev/null
    let idd_buf_ma_{$tag} = -ibuf * 1e3
    let idd_div_ma_{$tag} = -idiv * 1e3
    let idd_drv_ma_{$tag} = -idrv / 2 * 1e3
    let idd_lo_ma_{$tag} = ilo * 1e3

    * Fit the tank load as i = C dv/dt over the window
    let slope = deriv(v(tankp))
    let window = (time ge tq_first) * (time le tq_last)
    let charge_fit = integ(i(vmeter) * slope * window)
    let slope_fit = integ(slope * slope * window)
    let cload_ff_{$tag} = charge_fit[npts-1] / slope_fit[npts-1] * 1e15
  else
    echo "div2 did not toggle through the window"
    let ratio_{$tag} = 0
    let swing_{$tag} = 0
    let clk_low_{$tag} = 1
    let clk_high_{$tag} = 0
    let pin_low_{$tag} = 1
    let pin_high_{$tag} = 0
    let pin_full_{$tag} = 0
    let idd_buf_ma_{$tag} = 0
    let idd_div_ma_{$tag} = 0
    let idd_drv_ma_{$tag} = 0
    let idd_lo_ma_{$tag} = 0
    let cload_ff_{$tag} = 0
  end
  print ratio_{$tag} swing_{$tag} clk_low_{$tag} clk_high_{$tag} pin_low_{$tag} pin_high_{$tag} pin_full_{$tag}
  print idd_buf_ma_{$tag} idd_div_ma_{$tag} idd_drv_ma_{$tag} idd_lo_ma_{$tag} idle_ua_{$tag} cload_ff_{$tag}

  * Time the restart from en, for the dividers and for the pins
  * A crossing whose spacing from the one before is not the expected period
  * marks a missed or late cycle. Each output has settled after its last one.
  let restart_div = 0
  let restart_pin = 0
  set signals = ( div_out dummy_out lo_p lo_p lo_n lo_n )
  set directions = ( rise rise rise fall rise fall )
  set level_fractions = ( 0.5 0.5 0.9 0.1 0.9 0.1 )
  set falling_flags = ( 0 0 0 1 0 1 )
  set period_counts = ( 2 2 1 1 1 1 )
  let check = 1
  while check <= 6
    set signal = $signals[$&check]
    set direction = $directions[$&check]
    set periods = $period_counts[$&check]
    let level = $level_fractions[$&check] * vsup
    let falling = $falling_flags[$&check]
    let expected = $periods * tperiod

    * Count the crossings
    let beyond = (v($signal) gt level) * (1 - falling) + (v($signal) lt level) * falling
    let crossings = beyond[1,npts-1] * (1 - beyond[0,npts-2])
    let count = mean(crossings) * length(crossings)

    * Find the last crossing that ends a wrong period
    let settled_edge = 1
    let edge = 2
    meas tran tedge_prev when v($signal)=$&level $direction=1 > /dev/null
    while edge <= count & edge <= max_edges
      meas tran tedge when v($signal)=$&level $direction=$&edge > /dev/null
      if abs((tedge - tedge_prev) / expected - 1) > 0.1
        let settled_edge = edge
      end
      let tedge_prev = tedge
      let edge = edge + 1
    end

    * Treat an output that stops before the end as never started
    if count < 1
      let restart_this = 1e3
    else
      if tedge_prev < time[npts-1] - 3 * expected
        let restart_this = 1e3
      else
        meas tran tsettled when v($signal)=$&level $direction=$&settled_edge > /dev/null
        let restart_this = (tsettled - ten) * 1e9
      end
    end
    if $periods > 1
      let restart_div = restart_div * (restart_div ge restart_this) + restart_this * (restart_this gt restart_div)
    else
      let restart_pin = restart_pin * (restart_pin ge restart_this) + restart_this * (restart_this gt restart_pin)
    end
    let check = check + 1
  end
  let restart_ns_{$tag} = restart_div
  let pin_restart_ns_{$tag} = restart_pin
  print restart_ns_{$tag} pin_restart_ns_{$tag}

  * Keep the figures needed past this plot
  set restart_{$tag} = "$&restart_div"
  set pin_restart_{$tag} = "$&restart_pin"
  let idle_now = idle_ua_{$tag}
  set idle_{$tag} = "$&idle_now"
end

* Report the 0.95 V current, the slower restart and the larger idle current
let idd_ma = idd_lo_ma_095
let restart_065 = $restart_065
let restart_095 = $restart_095
let restart_ns = restart_065 * (restart_065 ge restart_095) + restart_095 * (restart_095 gt restart_065)
let pin_restart_065 = $pin_restart_065
let pin_restart_095 = $pin_restart_095
let pin_restart_ns = pin_restart_065 * (pin_restart_065 ge pin_restart_095) + pin_restart_095 * (pin_restart_095 gt pin_restart_065)
let idle_065 = $idle_065
let idle_095 = $idle_095
let idle_ua = idle_065 * (idle_065 ge idle_095) + idle_095 * (idle_095 gt idle_065)
let fin_ghz = 1e-9 / tperiod
print fin_ghz idd_ma restart_ns pin_restart_ns idle_ua
.endc
.end
