Design review
=============

The plan was reviewed before design work began, by reading and hand calculation, with the device figures checked in short kit runs. Each finding below names its failing case, its severity, the fix that the design carries, and the bench or row that covers it. Findings R1 to R8 come from the first review of the plan, and C1 to C4 from a second review of the revised plan. D1 to D11 come from the review of the first cut, which read its whole-circuit runs cycle by cycle. The fixes for D1, D2, D6 and D7 change the topology of the detector, the search timing, the power-down and the LO outputs, so that revision of the plan was reviewed again by one reviewer who had no part in it and got only the specification and the plan, working cases in short kit runs. Its findings are P1 to P6. E1 to E9 come from the review of the built macro, which read its whole-circuit raw files cycle by cycle, and its netlists, benches and layout scripts. The fix for E2 changes the comparator's latch, so that change was reviewed by one reviewer who had no part in it, working cases in short kit runs (L1). V1 to V5 are findings against a plan that was not built (AC-coupled varactor gates), which is the reason they have no test. A row named here is a row of the project's sign-off configuration, run at every corner unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold the DC-coupled stack of NMOS and PMOS gate-source voltages exceeds 1.08 V, so no code oscillates.
     - High
     - Pair at L = 0.13 um. The NMOS pair is cross-coupled through cap_cmim with its gates on vbn through rhigh, so the stack is abs(Vgs,p) + Vds,n + V(tail).
     - pair_op rows pair_tail_headroom, pair_gm_nmos, pair_gm_pmos and pair_voltage_limit; top rows startup_cal and amp_cal.
   * - R2
     - A comparator with two input pairs cannot subtract detector outputs that follow vdd, so at ff_hot every trial reads low and the code rails.
     - High
     - Detector inputs AC-coupled through cap_cmim, follower gates on vrefn and the replica's gate on vrefp through matched rhigh, and a StrongARM with one input pair.
     - det_trip row det_trip_window (0.80 V +- 50 mV), det_mc row detector_sigma, and the planted detector fault.
   * - R3
     - Gate-switched DAC units recharge the bias line through the 25 uA diode for 60 to 90 ns, so trials read low and the code rails.
     - High
     - Unit gates stay on the decoupled bias line with series switches in the drains. Each bit takes four clock cycles, 70 ns from trial to strobe.
     - tail_dac row dac_step_settle; top row startup_cal.
   * - R4
     - A varactor of 0.80 pF gives about 0.33 pF of swing, which misses the band edges at ff_hot and ss with wcs passives.
     - High
     - The varactor is sized from the kit model's large-signal C-V to about 65% of the tank, and the fixed cmim is small.
     - tank bench at every corner; top rows tune_low and tune_high.
   * - R5
     - A DC-coupled LO buffer at ff_hot sees a tank common mode of 0.93 V, far above its switching point, and stops switching.
     - High
     - Each buffer is AC-coupled through cap_cmim and its first inverter is self-biased by an rhigh feedback resistor.
     - lo_div rows lo_divide_low_swing and lo_divide_high_swing; lo_loop row lo_bias_stability; top rows main_divide_all and startup_lo.
   * - R6
     - Near the oscillation threshold (4/pi) I Rp overstates the amplitude, so the model misses the transistors by a ratio of 1.3 to 2.3.
     - Medium
     - model/bauvco.va solves the describing-function balance, with (4/pi) I Rp and a clip at the voltage limit as its large-signal limits. DC sweeps of the pair could not give Gm(A), because the PMOS pair draws its peaks from the tank's common-mode capacitance (note "Amplitude above (4/pi) I Rp"), so its parameters come from a sine drive of the pair, DAC and tank capacitors at seven codes. The staircase dwells 60 ns on each code below 8, and the drive grows over 150 ns at the codes near onset.
     - model_amp row model_amplitude, met at tt, ss_hot and ff_hot and missed at ss_cold at code 2 (in signoff/pending).
   * - R7
     - Long transients at four corners overrun the CI aim of 30 minutes.
     - Medium
     - The top bench saves only the probed nets, uses KLU with trapezoidal integration, keeps trtol at 7 beside the XSPICE bridges, takes a 10 ps step ceiling, and seeds noise only up to 120 ns. The planted faults aim at the short det_trip and tail_dac benches.
     - The CPU time of top and the wall time of CI, recorded in the table below.
   * - R8
     - A follower at L = 10 um has a transit time far above the period, which the quasi-static model would hide.
     - Medium
     - The followers are drawn at L = 0.5 um.
     - det_trip at ss_cold and ff_hot.
   * - C1
     - The assembled core is never drawn or extracted, so routing resistance and capacitance between the leaves and a short between outp and outn go unseen.
     - High
     - layout/core.py draws the pair, the varactors, the fixed capacitors, the tail DAC and the core as one layout. The core's extraction, its routing included, is what every whole-circuit bench simulates. A Metal5 bridge between the outp and outn spines, drawn on a scratch copy, failed LVS with the two ports shorted.
     - vco_core configuration (DRC, LVS, core_resonance); top on the extracted core; the planted layout fault in the tail DAC configuration.
   * - C2
     - A diode stacked on a saturated replica DAC unit leaves vbn undefined, so a 3% feed mismatch moves V(tail) by about 75 mV.
     - High
     - The replica NMOS stands on an rppd that sets the V(tail) target, fed by one current mirrored from vbd.
     - nbias_mc row nbias_tail_mismatch (20 samples at tt); pair_op row pair_tail_headroom.
   * - C3
     - At ss_cold the search is expected to rail at code 31, far past the voltage-limited edge, and a later rise of the supply would then push the amplitude above 0.95 V.
     - Medium
     - The search does not rail at ss_cold, because the loaded tank Rp there is about 280 ohm, not 230. The AC-coupled PMOS gates under a tank common-mode loop are not adopted. The top bench moves the supply to the other end of its range after calibration (D8).
     - top rows amp_cal, railed and supply_moved_amplitude.
   * - C4
     - A start-up seed of 20 ns ends before the first trial code reaches the tail, so the oscillator would start from solver error.
     - High
     - The seed runs from rest to 120 ns, beyond the first trial at about 65 ns. Its density is the tank's thermal noise from the fixture, held against a .noise run.
     - top row seed_covers_first_trial; seed_noise row seed_sized_from_noise.
   * - D1
     - The first cut's followers peak-detect each tank node about its mean, so they read half the amplitude plus the common-mode second harmonic (36 mV at ss_cold, 41 mV at ff_hot). The trip inside the circuit lay near 0.72 V at ss_cold and 0.86 V at ff_hot, against 0.78 and 0.83 V from the sine-driven bench.
     - High
     - The harmonic could not be removed at its source (a 10 pF vtune capacitor lowered it only from 31 to 20 mV at ff_hot on the core). The detector now senses the peak of outp with an NMOS follower and the trough of outn with a PMOS follower at the same instant, each against a DC replica, averaged into the comparator, so the common-mode term cancels.
     - det_trip row det_trip_harmonic (40 mV at 0 and 180 degrees, shift at most 15 mV); det_trip_window; top rows amp_centred and amp_cal.
   * - D2
     - At ss_hot the first trial was strobed while the oscillator was still starting from the seed (0.815 V at the strobe, 0.830 V settled), and the search ended above its trip.
     - High
     - The first trial lasts eight clock cycles and the others four. The search ends about 0.53 us after en.
     - top row strobe_settled (largest strobe error over the trials, at most 10 mV).
   * - D3
     - The search keeps the largest code that reads below the trip, so the result lies up to one step below it.
     - Medium
     - The references placed the trip half a step above 0.80 V (0.823 V at tt). E8 later lowered vrefp to 0.845 V.
     - top row amp_centred (0.72 to 0.88 V); det_trip_window.
   * - D4
     - With the code calibrated at vtune 0.6 V, ss_cold at vtune 0.1 V gave 0.626 V and ff_hot at 1.1 V gave 0.975 V.
     - Medium
     - Centring (D3) and the revised detector. top steps vtune through 0.1, 0.35, 0.6, 0.85 and 1.1 V and interpolates the amplitude at the vtune that gives each band edge.
     - top rows amp_band_low and amp_band_high (0.65 to 0.95 V).
   * - D5
     - The tail DAC units ran in triode, so the full-scale current moved by 15.4% (tt) to 17.6% (ss_cold) for V(tail) 30 mV either side of its operating point.
     - Medium
     - Units of 104/0.8 um on a bias line of their own at about 1.5 uA a square, fed with 400 uA, and switches twice as wide.
     - pair_op row dac_full_scale_slope (at most 10%).
   * - D6
     - With en low the macro drew 64 to 479 uA, mostly in the self-biased LO buffers.
     - Medium
     - en enters the macro and gates every path from vdd: the DAC's bit drivers and its bias feed, nbias, the detector's sinks and followers, the LO buffers (gate clamped, feedback resistor opened) and the dividers (qb held high).
     - idle row idle_current (at most 5 uA, read 2.5 to 3 us after the supply rises with en low).
   * - D7
     - lo_p and lo_n left the macro from the buffers' last inverters, which also drive the divider stage.
     - Low
     - A pin driver (lo_driver) for a stated load of 50 fF on each pin, with its own first stage beside the divider's clock gates.
     - lo_div rows lo_pin_swing_low and lo_pin_swing_high; top and every bench of the LO path carry 50 fF on both pins.
   * - D8
     - A supply rise after calibration at 1.08 V was not simulated.
     - Medium
     - top moves the supply to the other end of its range (1.08 to 1.32 V, 1.32 to 1.08 V, 1.2 to 1.32 V) with the code held and measures the amplitude there.
     - top row supply_moved_amplitude (0.65 to 0.95 V).
   * - D9
     - The tail-voltage mismatch row ran only at tt, with a one-finger replica (sigma about 8.8 mV), where ss_cold would fail about one part in eight.
     - Medium
     - The nbias replica is four pair fingers at the same density.
     - nbias_mc row nbias_tail_mismatch at tt and ss_cold (20 samples).
   * - D10
     - The DAC step row timed only the step from 15 to 16, where the bias-line kick cancels, with 100 pF holds that hid the tank's own dynamics.
     - Medium
     - The bench now times the steps 0 to 16, 16 to 24 and 15 to 16 with the tank's own capacitance and a damped coil. That showed 21 ns at ss_cold, fixed by a keep-alive unit, 10 kohm NMOS gate bias and a 400 uA bias feed.
     - tail_dac row dac_step_settle (worst of the three steps, at most 10 ns).
   * - D11
     - The comparator's comment gave the wrong reason for its input length, and the detector's claimed weak inversion for its followers.
     - Low
     - Both reasons corrected. The comparator's L = 0.5 um is for matching area, and the detector's reasons were rewritten for its new sizes.
     - Reading of ip/comparator.sp and ip/detector.sp.
   * - P1
     - The planned LO pin driver hung on the divider's clock node and stopped toggling at ss_cold and ss_hot (pins 0.6 to 1.12 V, clock 0.12 to 0.98 V).
     - High
     - The driver has its own first stage and a taper of about 2.5, with Wp = 1.5 Wn.
     - lo_div rows lo_divide_low_swing, lo_divide_high_swing, lo_pin_swing_low and lo_pin_swing_high.
   * - P2
     - The planned detector's trip drifted from 0.768 V (ss_cold) to 0.871 V (ff_hot), mostly with temperature, because its DC replicas do not see the followers' pulsed gate-source excess.
     - Medium
     - The replicas run at four to five times their followers' density, as series stacks of follower-sized segments. The trip now spans 0.815 to 0.830 V.
     - det_trip row det_trip_window; top row amp_centred.
   * - P3
     - The plan's trip equation had the wrong sign on the trough bias, so the planned references tripped at 1.14 V.
     - Medium
     - Equation corrected to k A = vrefp - vrefn + vb + x. The references were 0.45 and 0.856 V, and vrefp is now 0.845 V (E8).
     - det_trip row det_trip_window.
   * - P4
     - With en low the planned detector still drew 0.3 to 1.9 uA from vdd through its followers and averaging resistors.
     - Low
     - NMOS switches open every sink and both PMOS follower drains, and a PMOS holds the PMOS sources' gate line at vdd.
     - idle row idle_current.
   * - P5
     - The plan took the LO drivers' C V^2 f power for their current, and so underestimated the supply current.
     - Low
     - With a 100 fF load the LO path drew 1.44 mA at tt, so the stated load is 50 fF (0.32 mA a pin).
     - top row idd_cal.
   * - P6
     - The nbias mirror has little headroom at ss_cold, so it delivers 184 uA of its 200 uA.
     - Low
     - No change. V(tail) at code 31 is 0.139 V at ss_cold with that current, and its mismatch row passes there.
     - pair_op row pair_tail_headroom; nbias_mc row nbias_tail_mismatch.

   * - E1
     - model_amplitude missed at ss_cold, code 2 (1.654 against 1.0). The model's DAC was a linear least-squares fit of bit currents, while the DAC's full scale sits about 15% below 32 units, so code 2 was modelled at 0.328 mA against 0.301 mA and the onset came a code early.
     - Medium
     - The model counts the units that are on and compresses their current, I = N i_unit / (1 + sqrt(N i_unit / i_half)). model_amp fits the two parameters from the DAC's 32 operating points at the same corner, never from the staircase. After the tank redraw, the tank AC run and the sine drive read the drawn core, and code 3's drive grows over 400 ns, because at ss_hot and ff_hot a 150 ns drive found no balance where the core oscillates at 0.07 to 0.08 V (note "Model's tail DAC compresses").
     - model_amp row model_amplitude; pytest case test_fit_dac_recovers_the_law.
   * - E2
     - The comparator bench gave 2.56 mV of offset at ss_cold, and 5.57 mV with no decision at 2.5 mV of overdrive at ss_cold_bcs.
     - Medium
     - Each bisection step started from an operating point that left the NOR latch at mid-rail, and the NOR gates loaded the StrongARM's outputs by the state they held (0.43 to 1.45 mV of hysteresis with the latch preset). The bench now presets the latch with a real strobe and finds the offset from above and from below. The outputs drive kit inverters into a NAND latch (note "Comparator offset came from its latch").
     - comparator rows comparator_offset and comparator_delay; the ss_cold_bcs crossing run in the crossings record; L1.
   * - L1
     - Review of the buffered NAND latch (E2): decision polarity, reset and hold, load on each output in each state, timing at ss_cold, kickback, supply current and power-down, at ss_cold, ss_hot and ff_hot.
     - None
     - No fault was shown. Clock to comp through both pin buffers took 2.68 ns at ss_cold with 0.1 mV of input, the kickback settled within 1 uV before the next strobe, and the hysteresis stayed within the 0.039 mV step of the bench at every corner. Mismatch, the crossings and the extracted netlist were not part of that review.
     - comparator rows comparator_offset and comparator_delay; det_trip; top.
   * - E3
     - The extraction carried no resistance on the tank nodes. Read with the project's extractor, the single-row bank gave the varactors 1.88 ohm (outp) and 1.48 ohm (outn) of common routing resistance, mostly in the via stacks, which puts Rp at vtune 0.1 V at 158 ohm (tt) and 142 ohm (ff_hot), against 230 ohm.
     - High
     - The bank is three columns of three varactors on Metal2 to Metal5 stacks under 10 um TopMetal1 and TopMetal2 lines, with the coil's pins at the top of the inner lines, and 78 to 84 mohm remain. layout/extract.py adds the tank nets' resistance from the drawn metal and vias with the kit's sheet and via figures, and the tank bench reads the drawn core (note "Tank routing resistance").
     - tank rows tank_rp_low_tune, tank_rp_high_tune, tank_q_low_tune and tank_q_high_tune on the core; top; pytest cases in tests/test_extract.py.
   * - E4
     - lo_start_us read 0.371 us at ff_hot, because the divider edge landed within 0.1 to 9 ps of a tank crossing and the count of crossings between divider edges slipped to 1 and 3.
     - Medium
     - Each divider period is compared with two local tank periods, within 10%.
     - top row startup_lo; pytest case test_divider_edge_on_a_tank_crossing.
   * - E5
     - strobe_settled read the tank's envelope, while the comparator decides on vpk - vrep, which top did not save.
     - Medium
     - top saves vpk and vrep and judges each strobe's vpk - vrep against the level that it settles to, referred to amplitude by the gain between the two trials that bracket the trip, and prints the in-circuit trip from those trials. det_trip with the strobe at 210 ns in place of 70 ns moved the trip by -1.2, +1.2, 0 and 0 mV at tt, ss_cold, ss_hot and ff_hot, within one step of its bisection (1.2 mV).
     - top row strobe_settled; the late-strobe det_trip runs (below).
   * - E6
     - seed_covers_first_trial read 53.448 ns at every corner, the fixture's seed length less the search's fixed time, which no circuit change can move.
     - Medium
     - The row is replaced by the time from the first trial's envelope staying within 2% of its settled level to the first strobe.
     - top row first_trial_settled (at least 20 ns); pytest cases test_first_trial_start_margin and test_first_trial_still_rising_at_its_strobe_has_no_margin.
   * - E7
     - vtune returned from 1.1 V one nanosecond before the supply stepped, so the pushing window carried 2.3 to 3.0 MHz of tuning drift.
     - Low
     - The supply steps toward the middle of its range and back while vtune is held at 0.6 V after calibration, and the frequency of each window's two halves is compared. The frequency settles with about 7 ns of time constant after a supply step, so the windows skip 30 ns.
     - top row pushing_window_settled (at most 5 MHz/V); stretch row pushing.
   * - E8
     - At ss_cold the supply rise took the calibrated amplitude from 0.806 to 0.931 V, and a detector that trips 10 to 14 mV high would keep one code more, near 0.953 V.
     - Medium
     - vrefp is lowered from 0.856 to 0.845 V, so the trip at ss_cold moved by the detector's +3 sigma (26 mV of amplitude from det_mc's 8.7 mV sigma, at 1.17 V of trip per volt of vrefp from det_trip) stays below 0.822 V, the amplitude that the supply's move to 1.32 V takes to 0.95 V. With vrefp at 0.856 + 0.022 V, top at ss_cold kept code 21 (0.830 V) and reached 0.958 V after the supply moved. With 0.850 + 0.022 V it kept code 20 (0.812 V) and reached 0.938 V, with its trip 2 mV under code 21. With the adopted 0.845 + 0.022 V it kept code 20 (0.812 V), its in-circuit trip was 0.822 V, and the amplitude after the supply moved was 0.938 V (`signoff sim -j 1 signoff/bauvco.toml top --corner ss_cold --at vrefp_v=0.867` at b946be1, figures read again by the script of 7c7daf5).
     - top at ss_cold with vrefp moved by +22 mV, outside CI (below); top rows amp_centred and supply_moved_amplitude at every corner.
   * - E9
     - The DAC's range was judged only by the static proxy pair_voltage_limit, missed at ss_cold (0.592 V), while the staircase reached 0.983 V at code 31 there.
     - Low
     - A row on the staircase's settled amplitude at code 31. Code 31 now dwells 150 ns, because at ss_cold it settles only after about 115 ns from rest. pair_voltage_limit stays printed with its record.
     - model_amp row dac_range (at least 0.95 V).
   * - X1
     - At ss_hot_bcs, top gave 2.4033 GHz at vtune 0.1 V.
     - High
     - Varactor w from 9.35 to 9.52 um lowers the band 15 MHz (note "Band missed 2.400 GHz at ss, hot, best-case passives").
     - top at ss_hot_bcs in make crossings.
   * - V1
     - Plan not built (AC-coupled varactor gates): the gates' precharge releases before the tank common mode falls after en, so the band is 30 to 120 MHz off when top reads it and drifts for 25 to 75 us.
     - High
     - The plan was not adopted, so there is no test.
     - None.
   * - V2
     - Plan not built: the gates hold a common-mode change for 5 to 15 us, so pushing falls only below 11 to 32 kHz, and a 50 mV step read 20 to 42 ns later still gives 120 to 190 MHz/V.
     - High
     - The plan was not adopted, so there is no test.
     - None.
   * - V3
     - Plan not built: a vtune step splits onto the floating gates, which adds a pole-zero pair at 25 to 52 kHz to the tuning path of a PLL around the macro.
     - Medium
     - The plan was not adopted, so there is no test.
     - None.
   * - V4
     - Plan not built: keeping the band pushes the tank to 2.41 to 2.79 pF, and the coupling caps take 39 to 65% of the core's area.
     - Medium
     - The plan was not adopted, so there is no test.
     - None.
   * - V5
     - Plan not built: a varactor gate bias taken from a detector reference shifts that reference by 2 to 6 mV while the gates recover.
     - Low
     - The plan was not adopted, so there is no test.
     - None.

Run times
---------

The figures below were measured on an 8-core machine on 2026-12-24 and 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Run
     - Time
   * - top at tt on the extracted core (``signoff sim signoff/bauvco.toml top --corner tt``)
     - 9.0 min CPU
   * - top at ss_cold, ss_hot and ff_hot (same command)
     - 9.6, 8.6 and 6.9 min CPU
   * - whole CI on a clean clone of c32f166 (``.ci/run``)
     - 996 s wall
   * - whole CI on a clean clone of 0294ef7 (``.ci/run``)
     - 909 s wall
   * - pn_est at tt, ss_cold, ss_hot and ff_hot (``signoff sim``, before the bench landed)
     - 268, 271, 259 and 324 s CPU
   * - model_amp at tt and ss_cold (``signoff sim``, sine drive over 60 ns at every code)
     - 4.1 and 4.3 min CPU
   * - model_amp at ff_hot (``signoff sim``, drive over 150 ns near onset)
     - 6.5 min CPU
   * - sar_tb and sar_flow (``signoff sim``)
     - 1.3 s and 56 s CPU
   * - whole CI on a clean clone of e33c2d8 (``.ci/run``), with pn_est, model_amp, sar_tb, sar_flow and four planted faults
     - 1395 s wall
   * - top at tt, 0.955 us with the pushing steps in the hold (``signoff sim -j 1 signoff/bauvco.toml top --corner tt`` at c947473, first drawn core)
     - 10.4 min CPU
   * - top at ss_cold with vrefp moved (``--at vrefp_v=0.867``, redrawn core)
     - 10.1 min CPU
   * - det_trip with the strobe at 210 ns, pure tone only (``--at strobe_at=210n --at cases=1``)
     - about 2 min CPU a corner
   * - model_amp at ff_hot, on the drawn core with code 3's drive over 400 ns (``signoff sim -j 1``)
     - 8.2 min CPU
   * - whole CI on a clean clone of 67ba58c (``.ci/run``), SIGNOFF FAIL on pn_estimate and model_amplitude
     - 1223 s wall
   * - whole CI on a clean clone of ab1b321 (``.ci/run``), SIGNOFF OPEN with every failure on the pending list
     - 1769 s wall (signoff's rows 1306 s, its planted faults 322 s)
   * - top at ss_cold with the calibration path extracted (``signoff sim -j 1``, sources of 592f512)
     - 7.2 min CPU
   * - whole CI on a clean clone of 592f512 (``.ci/run``), SIGNOFF FAIL because the planted detector fault's build failed (note "Planted detector fault failed to build")
     - 1228 s wall
   * - whole CI on a clean clone of b94f2c4 (``.ci/run``), SIGNOFF OPEN with every failure on the pending list
     - 1348 s wall (signoff's rows 968 s, its planted faults 256 s)
   * - top at ss_hot_bcs and ff_hot_wcs with a 5 ps step ceiling (``make crossings`` on the sources of 7642861)
     - 16 and 20 min wall, one simulation at a time
   * - ``make crossings`` on the sources of 7642861, eight short benches at five crossings and top at two
     - 66 min wall
   * - whole CI on a clean clone of 7642861 (``.ci/run``), SIGNOFF OPEN with every failure on the pending list
     - 2110 s wall (signoff's rows 1553 s, its planted faults 377 s)
