* VCO cross-coupled pair

.subckt vco_pair outp outn tail vbn vdd vss

* PMOS pair, DC cross-coupled
* 200/0.13 um: gm about 14 mS at code 16 (5 uA/um, gm/ID 13), and |Vgs| low
* enough to hold the tank common mode near 0.42 V at ss_cold, code 31.
* Junction areas are left to the kit wrapper (as, ad, ps, pd at 0).
xp1 outp outn vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40
xp2 outn outp vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40

* NMOS pair, cross-coupled through cmim
* 60/0.13 um in 1.5 um fingers: gm about 12 mS at code 16 (17 uA/um,
* gm/ID 11). The nbias replica is four of these fingers.
xn1 outp gate1 tail vss sg13_lv_nmos w=60u l=0.13u ng=40
xn2 outn gate2 tail vss sg13_lv_nmos w=60u l=0.13u ng=40

* Coupling caps, 0.6 pF against about 0.1 pF of gate
xc1 outn gate1 cap_cmim w=20u l=20u
xc2 outp gate2 cap_cmim w=20u l=20u

* Gate bias from vbn, about 10 kohm
* A code step moves the tank common mode, which the coupling caps pass to the
* gates. 10 kohm lets the gates recover in about 7 ns, so the tail current
* settles within 4 ns at ss_hot (tail_dac), where 20 kohm took 9 ns. It loads
* the tank by about 1% of Rp.
xr1 vbn gate1 vss rhigh w=0.5u l=3.35u
xr2 vbn gate2 vss rhigh w=0.5u l=3.35u

.ends vco_pair
