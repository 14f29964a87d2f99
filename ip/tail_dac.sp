* VCO tail current DAC

.subckt tail_dac tail b0 b1 b2 b3 b4 en iref vbd vdd vss

* Reference diode, 25 uA from iref
* The detector, nbias and the unit bias feed mirror this exact geometry from vbd.
* It stays biased with en low, because its current comes from the iref pin and not from vdd.
xdiode iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* Reference line filter, about 150 ohm and 0.8 pF
* Keep the diode connected at iref and reach vbd through the rppd. With the
* gate on vbd and the drain on iref, ngspice found a false operating point
* at ff_hot with vbd near -4e14 V.
xfilter iref vbd vss rppd w=2u l=1u
xdecouple vbd vss cap_cmim w=20u l=20u

* Unit bias feed, 400 uA from sixteen reference copies
* The feed sets the bias line's impedance. A code step kicks vbt through the
* units' drain overlap, and at 400 uA the kick settles in about 4 ns, where
* 200 uA took 10 ns (tail_dac at ss_cold).
xsink1 feed vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink2 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink3 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink4 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink5 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink6 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink7 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink8 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink9 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink10 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink11 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink12 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink13 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink14 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink15 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink16 sinkdrain vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinken sinkoff en vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* Cascode the feed
* Uncascoded, the copies' drains followed vdd and the full-scale current rose
* 13% from 1.08 to 1.32 V at ss_hot. The cascode's gate comes from its own
* 25 uA branch, about 0.75 to 0.9 V, and holds the copies' drains at 0.23 to 0.40 V,
* so the rise is 5 to 9%. xsink1 stays uncascoded to start the loop at en.
xcascode feed vcas sinkdrain vss sg13_lv_nmos w=40u l=0.5u ng=8
xpcas vcas feed vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xdcas vcas vcas vss vss sg13_lv_nmos w=0.8u l=2u ng=1

* Mirror the feed into the bias diode, 1:1
* L = 1 um halves the mirror's own supply sensitivity against 0.5 um.
xpdiode feed feed vdd vdd sg13_lv_pmos w=160u l=1u ng=16
xpsource vbt feed vdd vdd sg13_lv_pmos w=160u l=1u ng=16
xpoff feed en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Unit bias diode
* 272/0.8 um at 400 uA is the units' current density, about 1.5 uA a square,
* low enough that the units saturate near 0.12 V of V(tail).
xbias vbt vbt vss vss sg13_lv_nmos w=272u l=0.8u ng=34

* Bit drivers, forced off with en low
xnand0 n0 b0 en vdd vss sg13g2_nand2_1
xinv0 s0 n0 vdd vss sg13g2_inv_1
xnand1 n1 b1 en vdd vss sg13g2_nand2_1
xinv1 s1 n1 vdd vss sg13g2_inv_1
xnand2 n2 b2 en vdd vss sg13g2_nand2_1
xinv2 s2 n2 vdd vss sg13g2_inv_1
xnand3 n3 b3 en vdd vss sg13g2_nand2_1
xinv3 s3 n3 vdd vss sg13g2_inv_2
xnand4 n4 b4 en vdd vss sg13g2_nand2_1
xinv4 s4 n4 vdd vss sg13g2_inv_4

* Drain switches
* 16 um a unit at L = 0.13 um drops about 6 mV at full scale, tt.
xs0 tail s0 d0 vss sg13_lv_nmos w=16u l=0.13u ng=4
xs1 tail s1 d1 vss sg13_lv_nmos w=32u l=0.13u ng=8
xs2 tail s2 d2 vss sg13_lv_nmos w=64u l=0.13u ng=16
xs3 tail s3 d3 vss sg13_lv_nmos w=128u l=0.13u ng=32
xs4 tail s4 d4 vss sg13_lv_nmos w=256u l=0.13u ng=64

* Keep-alive unit, on whenever en is high
* One unit under every code holds the tank common mode near its working level
* at code 0, so the first trial does not wait for the common mode to fall from
* vdd through the NMOS gates' coupling and bias network.
xskeep tail en dkeep vss sg13_lv_nmos w=16u l=0.13u ng=4
xukeep dkeep vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13

* Unit sources, gates always on vbt
* 104/0.8 um in 8 um fingers gives about 125 uA at tt. The full-scale current
* moves 6 to 8% for V(tail) 30 mV either side of its code 31 point (pair_op),
* where the first cut's 13.5/0.5 um units in triode moved 15 to 18%.
xu0 d0 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu1a d1 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu1b d1 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu2a d2 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu2b d2 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu2c d2 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu2d d2 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3a d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3b d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3c d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3d d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3e d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3f d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3g d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu3h d3 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4a d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4b d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4c d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4d d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4e d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4f d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4g d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4h d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4i d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4j d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4k d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4l d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4m d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4n d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4o d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13
xu4p d4 vbt vss vss sg13_lv_nmos w=104u l=0.8u ng=13

.ends tail_dac
