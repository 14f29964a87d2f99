# Detector trip raised by gate wiring

The first drawn detector placed the two coupling caps in the cap row above the resistors, and routed their top plates to the follower gates through the routing channel like every other net. On its extraction the trip rose by about 30 mV. At tt, vpk - vrep was still -0.2 mV at 0.84 V, and at ff_hot it stayed below zero up to 0.84 V, where the schematic trips at about 0.81 V.

The cause was the wiring on gpeak and gtrough, 19 fF and 20 fF against the 2 fF that the schematic's wire loads had assumed. Most of it was a 55 um Metal3 riser and a Metal4 trunk across the channel. Each gate sits on its coupling cap against the follower's gate capacitance, so that wiring lowered the coupling ratio by about 3.5% and the hold's swing with it.

The fix moved both coupling caps into a column left of the transistor rows. Each top plate goes on TopMetal1 to a pad beside the rows and then along the follower's own gate track on Metal2, and the bias and divider resistors of the two gates stand beside those pads. The wiring is now 9.1 fF on gpeak and 9.8 fF on gtrough, and the extracted trip is 0.815 V at tt, 0.808 V at ss_cold and 0.822 V at ff_hot (detector_trip in the detector's own sign-off).
