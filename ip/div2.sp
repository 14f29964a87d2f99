* TSPC divide-by-2

* qb feeds back to the data input, so every rising clock edge toggles the
* state. Every node is refreshed each cycle, so the stage needs no reset.
* MOS junction areas are left at zero so that the kit wrapper computes them.
.subckt div2 clk q en vdd vss

* Sample while clk is low
xp1 sample_stack qb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ series pair against one NMOS
xp2 sampled clk sample_stack vdd sg13_lv_pmos w=1u l=0.13u
xn1 sampled qb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Evaluate on the rising edge
xp3 evaluated clk vdd vdd sg13_lv_pmos w=1u l=0.13u       $ precharge while clk is low
xn2 evaluated sampled evaluate_stack vss sg13_lv_nmos w=1u l=0.13u
xn3 evaluate_stack clk vss vss sg13_lv_nmos w=1u l=0.13u   $ 1 um stacks toggle alone up to 4 GHz at ss_cold

* Hold while clk is high
xp4 qb evaluated vdd vdd sg13_lv_pmos w=1u l=0.13u
xn4 qb clk hold_stack vss sg13_lv_nmos w=1u l=0.13u
xn5 hold_stack evaluated vss vss sg13_lv_nmos w=1u l=0.13u

* Park qb at vdd while disabled
* The buffer holds clk low then, so sampled sits at vss, evaluated at vdd and
* qb is driven only from here, with no contention.
xp_park qb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ near minimum: it holds qb against leakage only, and qb is dynamic while clk is low

* Buffer the output
* qb is dynamic while clk is low, so it must never see the output wire.
xn6 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp6 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u

* Estimated wire loads
xwire_sampled sampled vss cparasitic c=0.5f
xwire_evaluated evaluated vss cparasitic c=0.5f
xwire_qb qb vss cparasitic c=0.5f
xwire_q q vss cparasitic c=1f
.ends div2
