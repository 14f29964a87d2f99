# Tank common-mode second harmonic could not be removed at its source

The first cut's detector read the tank's common-mode second harmonic as amplitude, so the harmonic was first measured on the core alone (code 14, vtune 0.6 V, 0.8 V differential peak): 7 mV at tt and 31 mV at ff_hot.

The cross-coupled PMOS pair acts as a diode for common-mode signals, and its nonlinear current moves the common mode at twice the tank frequency. A 10 pF capacitor from vtune to ground, which shunts the varactors' common-mode path, lowered the harmonic only to 20 mV at ff_hot. A capacitor on the tail node raised it (45 mV with 2 pF, 47 mV with 10 pF), because the NMOS pair's summed current then carries a second harmonic of its own.

No change at the source brought the harmonic near 8 mV at ff_hot, so the fix went into the detector, which now senses the peak of one tank node and the trough of the other at the same instant, where the common-mode term cancels.
