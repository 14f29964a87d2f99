# Detector harmonic shift that changed sign with phase

With equal coupling capacitors, a 40 mV common-mode second harmonic shifted the peak-and-trough detector's trip by about 4 mV one way at 0 degrees and the other way at 180 degrees (det_trip scratch runs).

The peak follower's hold follows only about 0.75 of its gate swing, mostly through body effect, while the trough follower, in its own well, follows about 0.79. The common-mode term then cancels only in proportion to the two gains.

The trough side's coupling capacitor is smaller (254 fF against 486 fF), so that the products of coupling ratio and follower gain match. The largest shift is now 8.9 mV (ff_hot) against the row's 15 mV.
