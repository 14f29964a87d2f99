# Top bench figures that could not fail

Four figures of the top bench were measured so that they either could not move or did not read what they claimed.

## What failed

- The divider check counted tank crossings between divider edges. At ff_hot a divider edge fell within 0.1 to 9 ps of a tank crossing, so the count went 1 and then 3 after a code step, and lo_start_us read 0.371 us where every divider period from 0.053 us spans 1.91 to 2.06 tank periods.
- strobe_settled compared the tank's envelope at each strobe with its settled level. The comparator decides on vpk - vrep, which the bench did not save, and which settles more slowly than the tank through the detector's holds and filter.
- seed_covers_first_trial was the fixture's seed length less the search's fixed time to its first code, 53.448 ns at every corner.
- vtune returned from 1.1 V to 0.6 V one nanosecond before the supply stepped, so the pushing window carried 2.3 to 3.0 MHz of tuning drift, 20 to 30 MHz/V on a 50 mV step.

## Fix

- Each divider period is compared with two tank periods taken at its middle, within 10%, and lo_start_us is the edge after the last period outside that band.
- top saves vpk and vrep. For each trial, vpk - vrep at the strobe (2 ns before the strobe edge) is compared with the level that three window means 16 ns apart before the strobe settle to, and the difference is divided by the gain of vpk - vrep against amplitude between the two trials that bracket the trip. The settled level is taken before the strobe, because the StrongARM kicks both inputs by up to 42 mV when it decides. The detector settles in two parts, a few nanoseconds through its filter and tens of nanoseconds through its coupling and holds. With windows 8 ns apart, a trial at ss_cold whose input still moved 0.12 mV in each 8 ns extrapolated to 38 mV beyond its strobe value, so the windows are 16 ns apart, and a drift that shrinks by less than a tenth between them fails the bench. The same two trials give the in-circuit trip (trip_in_circuit_v). The envelope figure is still printed as envelope_error_mv.
- start_margin_ns is the time from the first trial's envelope staying within 2% of its settled level, averaged over each pair of half cycles, to the first strobe. A first trial that is still settling at its strobe reads 0.
- The supply steps toward the middle of its range at 600 ns and back at 650 ns, while vtune has been held at 0.6 V since calibration. The vtune staircase follows from 700 ns, and the supply moves to the far end at 906 ns, after vtune returns to 0.6 V. The run ends at 955 ns. After a supply step the frequency settles with about 7 ns of time constant (tt), so each pushing window skips 30 ns and its two halves are compared (pushing_drift_mhz_per_v).

## Results

On the first drawn core at tt (`signoff sim -j 1 signoff/bauvco.toml top --corner tt` at c947473, before the tank redraw), the trials' vpk - vrep at the strobe lay within 0.5 mV of their settled levels, and the gain between the bracketing trials was 395 mV/V, so strobe_error_mv read 1.09 mV where the envelope gave 0.37 mV (the raw file read again by the final script). The in-circuit trip was 0.817 V, against 0.824 V from det_trip. The first trial settled 11.8 ns after its code, which left 138 ns to its strobe. Pushing read 254 MHz/V up and 253 MHz/V down, with 0.073 MHz of drift within each window (1.5 MHz/V).
