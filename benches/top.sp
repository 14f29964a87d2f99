bauvco top bench
.include $ROOT/benches/fixtures/coil.sp
.include $ROOT/benches/fixtures/refs.sp
.include $ROOT/build/fixtures/seed.sp
.include $ROOT/ip/vco_core.sp
.include $ROOT/ip/bauvco.sp

* step the supply toward the middle of its range and back, then move it to the far end
.param supply_step = {vdd > 1.25 ? -0.05 : 0.05}
.param supply_far = {vdd > 1.25 ? 1.08 : 1.32}

* supply and tuning with their source impedances
* The run starts from a powered-down macro, because at ss_cold no operating
* point of the whole circuit converges. The supply rises in the first nanosecond.
* The supply steps while vtune has been held since calibration, so the pushing
* windows carry no tuning transient.
vsupply vdd_gen 0 pwl(0 0 1n {vdd} 600n {vdd} 601n {vdd + supply_step} 650n {vdd + supply_step} 651n {vdd}
+ 905n {vdd} 906n {supply_far})
rsupply vdd_gen vdd 0.2
vtune_src vtune_gen 0 pwl(0 0.6 700n 0.6 705n 0.1 750n 0.1 755n 0.35 800n 0.35 805n 0.85 850n 0.85 855n 1.1 900n 1.1 905n 0.6)
rtune vtune_gen vtune 1k

* coil and references
xcoil outp outn coil
xiref iref ref_iref
xvrefn vrefn ref_vref level={vrefn_v}
xvrefp vrefp ref_vref level={vrefp_v}
xclk clk ref_clk high={vdd}
xen en ref_en high={vdd} rise=20n

* search logic in Icarus
abridge_in [clk en comp] [dclk den dcomp] to_logic
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
acal [dclk den dcomp] [dc4 dc3 dc2 dc1 dc0 dstrobe ddone drailed] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/amp_cal_cosim.vvp"]

* drive the macro pins from the bridges through kit inverters
abridge_out [~dc4 ~dc3 ~dc2 ~dc1 ~dc0 ~dstrobe] [nb4 nb3 nb2 nb1 nb0 nstrobe] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
xdrv4 b4 nb4 vdd 0 sg13g2_inv_1
xdrv3 b3 nb3 vdd 0 sg13g2_inv_1
xdrv2 b2 nb2 vdd 0 sg13g2_inv_1
xdrv1 b1 nb1 vdd 0 sg13g2_inv_1
xdrv0 b0 nb0 vdd 0 sg13g2_inv_1
xdrvs strobe nstrobe vdd 0 sg13g2_inv_1

* monitor the search outputs for the measurement
abridge_mon [dc4 dc3 dc2 dc1 dc0 ddone drailed] [code4 code3 code2 code1 code0 done railed] to_analog

* macro, the divider's next stage and the stated LO pin loads
xdut outp outn vtune iref vrefn vrefp en b4 b3 b2 b1 b0 strobe comp lo_p lo_n div2_out vdd 0 bauvco
cload div2_out 0 10f
cloadp lo_p 0 50f
cloadn lo_n 0 50f

* inject the tank's thermal noise as a seed
* The seed runs from rest until well after the first trial code reaches the tail.
xseed outp outn noise_seed

* Loosen the tolerance and use KLU for this long run only
* Against a 2 ps, reltol = 1e-4 run of the core, a 5 ps step with trapezoidal
* integration reads the frequency 0.5 MHz low, and gear reads it 4 MHz low.
.option reltol=1e-3 klu method=trap

* Set the step ceiling
* The default 10 ps halves the run and reads the frequency another 3 to 5 MHz
* low against 5 ps (whole circuit at tt). A run that must place a band edge to
* a few MHz sets --at step_ceiling=5p and takes about twice the CPU time.
.param step_ceiling = 10p
.csparam step_ceiling = {step_ceiling}

.control
* Keep the analog truncation tolerance
* ngspice cuts trtol from 7 to 1 once XSPICE devices are present, which only
* shortens the steps of the tank, since the bridges switch on clock breakpoints.
set xtrtol=7

* Set the kit's varactor well diode to TLEVC = 1
* Its default temperature law drives the junction potential negative above about 52 C.
* The core is simulated on its extraction, where the varactors are named xvaractor_xv1 to 9.
foreach index 1 2 3 4 5 6 7 8 9
  altermod xdut.xcore.xvaractor_xv$index:dsubw tlevc = 1
end

save outp outn xdut.vpk xdut.vrep div2_out vtune_gen vdd_gen vdd en strobe done railed code4 code3 code2 code1 code0 vsupply#branch
tran 2p 955.0013n 0 $&step_ceiling uic
write top.raw outp outn xdut.vpk xdut.vrep div2_out vtune_gen vdd_gen vdd en strobe done railed code4 code3 code2 code1 code0 vsupply#branch
.endc
.end
