# Tail current settled slowly after a large code step

With the tank's own capacitance in place of the 100 pF holds that the first cut's tail_dac bench used, the step from code 0 to 16 took 21 ns to settle within half an LSB at ss_cold, and so did the step from 16 to 24, against 10 ns.

Two causes were found in the waveforms. At code 0 the tank common mode rises to about 1.0 V, and on the first code it falls by about 0.5 V. The coupling capacitors of the NMOS pair pass that fall to the pair's gates, which then recover through the 20 kohm gate-bias resistors (about 14 ns). Meanwhile the tail node sits near 0 V and the units carry little current. Second, every step kicks the unit bias line through the units' drain overlap (4 to 11 mV), and with a 200 uA feed the line recovers with a time constant of about 7 ns.

Three changes fix it:
- A keep-alive unit, on whenever en is high, holds the tank common mode near its working level at code 0.
- The NMOS gate-bias resistors are 10 kohm, so the gates recover in about 7 ns.
- The unit bias feed is 400 uA, which halves the line's recovery time.

tail_dac now gives a worst step of 3.6 ns at ss_cold, 2.3 ns at tt, 4.0 ns at ss_hot and 3.6 ns at ff_hot.
