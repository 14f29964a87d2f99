* Tank amplitude detector

.subckt detector outp outn vrefn vrefp vbd en vpk vrep vdd vss

* Couple the tank into the follower gates
* The bottom plates face the tank, so their parasitic loads the tank and not the gates.
* 486 fF over about 18 fF of gate gives k = 0.965 and about 20 fF on outp, and the
* large ratio keeps the cap corner's pull on k near 0.3%.
xcpeak gpeak outp cap_cmim w=18u l=18u
* The trough side is smaller on purpose (254 fF, k = 0.93). The peak follower's hold follows
* only about 0.75 of its gate swing, mostly through body effect, against 0.79 for the trough
* follower, and equal products of k and that gain make a common-mode second harmonic move
* both holds alike.
xctrough gtrough outn cap_cmim w=13u l=13u

* Bias the gates
* 30 kohm loads the tank with about 30 uS, and a tank common-mode step decays with a
* 15 ns time constant.
xbiaspeak vrefn gpeak vss rhigh w=0.5u l=10u b=0
xbiasreplica vrefp greplica vss rhigh w=0.5u l=10u b=0
* Divide vrefn by 0.78 for the trough gate, with the same 30 kohm seen from the gate.
* The divider draws about 2.4 uA from vrefn, which drops 5 mV in the reference's source.
xdividetop vrefn gtrough vss rhigh w=0.5u l=12.82u b=0
xdividebottom gtrough vss vss rhigh w=0.5u l=45.45u b=0

* Follow the peak of outp
* L = 0.5 um keeps the reverse short-channel effect's low threshold, which leaves the sink
* headroom, and 4 um2 gives 1.6 mV sigma of Vgs. At its 5.5 uA mean (0.7 uA/um) it sits in
* moderate inversion, gm/ID about 25 against the weak-inversion plateau of 28, and its
* pulses at the peak reach about 33 uA, six times the mean.
* Two 4 um fingers put the follower at the exact centre of its replica's group in the layout.
xfollowpeak vdd gpeak hpeak vss sg13_lv_nmos w=8u l=0.5u ng=2

* Follow the trough of outn
* The n-well is tied to the source, so the hold sees no body effect. L = 0.13 um keeps the
* pulsed PMOS quasi-static at 2.44 GHz, 16 um gives about the peak follower's gate load,
* and 2.1 um2 gives 1.6 mV sigma of Vsg. The drain switch opens the path with en low.
xfollowtrough troughdrain gtrough htrough htrough sg13_lv_pmos w=16u l=0.13u ng=2
xtroughoff troughdrain en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* Replicate the peak follower at DC
* Five follower-sized segments in series run at five times the follower's current density.
* Their Vgs then rises with temperature as fast as the follower's pulsed excess over its DC
* Vgs, which holds the trip within 2 mV from -40 to 85 C at tt. The segments keep L, so the
* threshold tracks the follower's over process.
* The segments take the follower's 4 um fingers, and the middle one is split about the follower.
xreplicapeak0 replicapeak1 greplica rpeak vss sg13_lv_nmos w=8u l=0.5u ng=2
xreplicapeak1 replicapeak2 greplica replicapeak1 vss sg13_lv_nmos w=8u l=0.5u ng=2
xreplicapeak2a replicapeak3 greplica replicapeak2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xreplicapeak2b replicapeak3 greplica replicapeak2 vss sg13_lv_nmos w=4u l=0.5u ng=1
xreplicapeak3 replicapeak4 greplica replicapeak3 vss sg13_lv_nmos w=8u l=0.5u ng=2
xreplicapeak4 vdd greplica replicapeak4 vss sg13_lv_nmos w=8u l=0.5u ng=2

* Replicate the trough follower at DC
* Four segments in series give four times the trough follower's density, for the same reason.
* The gate sits on vss, so rtrough is one Vsg above it and near rpeak.
xreplicatrough0 replicatrough1 vss rtrough rtrough sg13_lv_pmos w=16u l=0.13u ng=2
xreplicatrough1 replicatrough2 vss replicatrough1 rtrough sg13_lv_pmos w=16u l=0.13u ng=2
xreplicatrough2 replicatrough3 vss replicatrough2 rtrough sg13_lv_pmos w=16u l=0.13u ng=2
xreplicatrough3 replicatroughdrain vss replicatrough3 rtrough sg13_lv_pmos w=16u l=0.13u ng=2
xreplicatroughoff replicatroughdrain en vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* Sink the peak follower's current
* Four units of the bias diode's 2/0.5 um in series mirror about 5.5 uA from its 25 uA.
* The switch sits on top, so the mirror's sources stay on vss and en low opens the path.
xsinkpeakoff hpeak en sinkpeak0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsinkpeak0 sinkpeak0 vbd sinkpeak1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkpeak1 sinkpeak1 vbd sinkpeak2 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkpeak2 sinkpeak2 vbd sinkpeak3 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkpeak3 sinkpeak3 vbd vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* Sink the peak replica's current
xsinkreplicaoff rpeak en sinkreplica0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsinkreplica0 sinkreplica0 vbd sinkreplica1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkreplica1 sinkreplica1 vbd sinkreplica2 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkreplica2 sinkreplica2 vbd sinkreplica3 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkreplica3 sinkreplica3 vbd vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* Bias the PMOS sources
* A third sink feeds a 4/1 um diode. The sources copy it 1:1 into htrough and rtrough and
* keep 0.5 V of headroom at ss_cold. With en low the gate line is pulled to vdd.
xsinkbiasoff pbias en sinkbias0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsinkbias0 sinkbias0 vbd sinkbias1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkbias1 sinkbias1 vbd sinkbias2 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkbias2 sinkbias2 vbd sinkbias3 vss sg13_lv_nmos w=2u l=0.5u ng=1
xsinkbias3 sinkbias3 vbd vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xbiasdiode pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xbiasoff pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* Source the trough follower's and replica's current
xsourcetrough htrough pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xsourcereplica rtrough pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* Hold the peak and the trough
* 486 fF slews at 11 mV/ns on 5.5 uA and ripples 5 mV a cycle. A smaller hold ripples more,
* and the ripple's share of the hold level follows the cap corner into the trip.
xholdpeak hpeak vss cap_cmim w=18u l=18u
xholdtrough htrough vss cap_cmim w=18u l=18u

* Average into the comparator inputs
* vpk = (hpeak + rtrough) / 2 and vrep = (rpeak + htrough) / 2, so a common-mode term
* that moves both holds alike cancels. Each 0.5 x 34 um rhigh is about 100 kohm with
* 1.2% sigma, and the pairs sit within 40 mV of each other at tt.
xaveragepeak hpeak vpk vss rhigh w=0.5u l=34u b=0
xaveragereplicatrough rtrough vpk vss rhigh w=0.5u l=34u b=0
xaveragereplicapeak rpeak vrep vss rhigh w=0.5u l=34u b=0
xaveragetrough htrough vrep vss rhigh w=0.5u l=34u b=0

* Filter both inputs
* 50 fF with the comparator's input settles within 0.2 mV by the strobe at ss_cold, where
* 0.12 pF would leave 1 to 2.5 mV.
xfilterpeak vpk vss cap_cmim w=5.8u l=5.8u
xfilterreplica vrep vss cap_cmim w=5.8u l=5.8u

.ends detector
