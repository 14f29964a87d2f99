# Detector filter too slow for the strobe

The averaging resistors of the peak-and-trough detector (about 100 kohm each) feed each comparator input from about 50 kohm. With the 0.12 pF filter capacitor that the review allowed, the inputs were still 1 to 2.5 mV from their settled values 70 ns after an amplitude step at ss_cold, which is 2 to 6 mV of amplitude at the strobe.

The filter capacitors are 50 fF. After steps from 1.1, 0.5 and 0 V to 0.82 V at ss_cold, vpk - vrep is within 0.14 mV of its settled value at 70 ns (det_trip scratch runs).
