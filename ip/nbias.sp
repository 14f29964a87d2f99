* NMOS pair gate bias

.subckt nbias vbn en vbd vdd vss

* Feed current mirrored from vbd
* Eight copies of the reference diode sink about 170 uA at tt (bench nbias_op), cut off with en low.
xsink1 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink2 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink3 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink4 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink5 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink6 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink7 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsink8 pgate vbd sinkoff vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinken sinkoff en vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* PMOS mirror, 1:1, held off with en low
* Wide enough that pgate stays near 0.44 V at ss_cold and the sinks keep their current.
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xpsource vbn pgate vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8
xpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Replica of four pair NMOS fingers
* 50 uA a finger matches the pair at code 31. Four fingers halve the first
* cut's single-finger Vt mismatch, about 4.4 mV sigma.
xreplica vbn vbn target vss sg13_lv_nmos w=6u l=0.13u ng=4

* Tail target, 1.12 kohm by the kit's rppd PCell
* rppd rather than rhigh, because its low TC keeps the target from rising at ss_cold.
* The replica runs at a higher Vds than the pair, so the target sits above the
* V(tail) that it produces at code 31 (0.144 V at ss_cold, pair_op).
xtarget target vss vss rppd w=4u l=17u

* vbn decoupling
xdecouple vbn vss cap_cmim w=15u l=15u

.ends nbias
