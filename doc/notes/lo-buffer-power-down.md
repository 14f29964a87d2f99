# LO buffer power-down

The reviewed plan powered the self-biased first inverter down through a PMOS header. With any header tried (4.8, 9.6 or 14.4 um, with or without 100 to 300 fF of decoupling), the first inverter's rising edges slowed at ss_cold with 0.65 V at the tank. The clock duty fell from 0.50 to 0.42 to 0.46, div2 stopped and the pins stuck high, although the mean header drop was only 4 to 11 mV. The first inverter is weakly overdriven there, so its duty is very sensitive to its supply (lo_div scratch runs at ss_cold).

The header was dropped. With en low, a PMOS clamps the gate to vdd and a transmission gate opens the feedback resistor, so every stage rests at a rail and the divider's clock stops low.

The transmission gate was placed first at the gate end of the resistor. There its voltage-dependent resistance rectified the resistor's 2.4 GHz current and moved the bias by up to 20 mV at ss_cold. The resistor is now split into two halves with the switch between them, which biases as a plain resistor does.

Restarting from a rail through the first cut's 131 kohm and 0.3 pF took 57 to 76 ns at ss_cold with the tank running. The resistor was halved to 68 kohm, which restarts the divider in 45 ns. A third of the first cut's resistance restarted faster but loaded the first inverter enough to lose the ss_cold margin at 0.6 V and 2.48 GHz.
