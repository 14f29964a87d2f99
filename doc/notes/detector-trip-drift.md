# Detector trip drifted with temperature

The peak-and-trough detector, with each replica at its follower's current density, tripped at 0.715 to 0.817 V across the corners (det_trip scratch runs), and mostly with temperature. A follower conducts in short pulses at the peak, so its gate-source voltage at the pulse exceeds its DC value at the same mean current by about n VT ln(peak / mean), which is proportional to absolute temperature. A DC replica at equal density does not see that excess.

The first attempt ran the replicas at eight times lower density, as the review proposed. That doubled the drift, because it lowers the replica's Vgs where it must rise by the follower's excess. The replicas now run at higher density: each is a stack of follower-sized segments in series at the follower's length, five for the NMOS replica and four for the PMOS one, so their threshold still tracks the followers over process. At tt the trip then moves by under 2 mV from -40 to 85 C.

With 12.5 uA sinks the denser replicas needed vrefp above 0.9 V, so the branches run at about 5.5 uA with 486 fF holds. A larger coupling capacitor (k = 0.965) and the larger holds also cut the pull of the capacitor corner on the trip, through k and through the hold ripple. det_trip now gives 0.8146 V (ss_cold and ss_hot) to 0.8299 V (ff_hot), against 0.8229 V at tt.
