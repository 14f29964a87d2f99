# Comparator offset came from its latch

The comparator bench gave 2.56 mV of offset at ss_cold and 5.57 mV at ss_cold_bcs, where the timing run then never flipped q. A symmetric StrongARM with nominal devices should give a fraction of a millivolt.

## Cause

Each trial of the bisection started a fresh transient from an operating point, and the operating point leaves the NOR latch balanced, with q and qb both at 0.54 V at ss_cold. The latch was still at mid-rail when clk rose, and it resolved on its own about 1 ns later, while outp and outn were still rising together between 0.2 and 0.4 V. The NOR gates then loaded the two outputs differently. How early and which way the latch fell varied from trial to trial, and the decision with it. At ss_cold_bcs a 5 mV input decided low after the latch had fallen high, and at ss_cold the bisection was not even monotonic (2.0 mV read high and 2.5 mV low).

With the latch set by a real strobe first, the offset was zero within the bisection step, but the trip now depended on the previous decision. A high decision moved the next trip up, by 0.43 mV at ss_cold and 1.45 mV at ff_hot. The likely reason is that the input NMOS of the NOR gate whose output is low has its drain and source on ground, so its whole channel capacitance appears on that output once the output passes threshold. The other gate's NMOS has its drain at vdd. Driving the NOR gates through ideal buffers, with outp and outn loaded by NOR gates whose other input is grounded, removed both effects in a scratch run at ss_cold. The input sources were not the cause, because the differential input at the test strobe was within 1 uV of its intended value in every trial.

## Fix

The outputs now drive kit inverters, and a NAND latch of kit cells holds the decision with the same polarity. An inverter's output always starts high from reset, so outp and outn see the same load whatever the latch holds. The inverter's input is the same 0.74/1.12 um pair as a NOR input, so the StrongARM's load and speed are unchanged.

The bench also changed. Every trial first strobes at 30 mV, so the test strobe finds the latch where a real decision left it. The offset is found once from above (latch high) and once from below (latch low). The strobe follows the search's timing, 20 ns high every 80 ns, and the input steps 1 ns after a strobe ends, which leaves 60 ns for the filter and the kickback to settle. The timing run also starts with a 30 mV strobe, then times q falling at 5 mV below the offset and rising at 5 mV above it.

| figure | meaning |
|---|---|
| offset_above_mv | offset found with the latch high before each trial |
| offset_below_mv | offset found with the latch low before each trial |
| hysteresis_mv | offset_below_mv less offset_above_mv |
| offset_mv | mean of the two, judged by comparator_offset |
| decision_ns | the slower of the two decisions, judged by comparator_delay |

If a preset strobe does not set the latch as intended, or q and qb have not separated by the end of a test strobe, the bench prints an error and no offset, so the row fails.

## Results

Each figure is from `signoff sim -j 1 signoff/bauvco.toml comparator --corner CORNER`, and at ss_cold_bcs from `signoff sim -j 1 benches/crossings/crossings.toml comparator --corner ss_cold_bcs`. The bisection step is 0.039 mV, so ±0.020 mV means that both trips lie within one step of zero.

| corner | hysteresis, NOR latch (mV) | offset above / below (mV) | hysteresis (mV) | decision (ns) |
|---|---|---|---|---|
| tt | -0.98 | 0.020 / -0.020 | -0.039 | 0.77 |
| ss_cold | -0.43 | 0.020 / -0.020 | -0.039 | 1.78 |
| ss_hot | -0.51 | 0.020 / -0.020 | -0.039 | 1.44 |
| ff_hot | -1.45 | 0.020 / -0.020 | -0.039 | 0.48 |
| ss_cold_bcs | -0.43 | 0.020 / -0.020 | -0.039 | 1.77 |

The NOR column is the new bench on the old circuit. Note that det_trip and det_mc still strobe once from an operating point. With the buffered latch that start costs little, because the old bench rerun on the new circuit gives -0.10 mV at ss_cold and 0.25 mV at ss_cold_bcs. det_trip at tt moved from 0.8229 to 0.8240 V, and its common-mode shift stayed at 6.09 mV.
