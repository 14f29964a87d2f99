# Tail DAC bench stalled at ff_hot

On Magic's netlists of the drawn tail DAC and pair, with one device a finger (1139 devices in the DAC alone), the tail_dac bench stopped at ff_hot with "timestep too small" at 0.33 ns, on the tail current, while every node was still quiescent (`signoff sim signoff/bauvco.toml tail_dac --corner ff_hot`, 2026-12-24). itl4 = 100 did not move the stall. With KLU the stall was gone, but the bench, with two drawn DACs in it, did not finish within its 10-minute time-out.

The macro's configuration now simulates Magic's netlists of the pair and the tail DAC with their parallel fingers merged into devices with ng fingers (55 devices in the DAC), and the bench keeps KLU. It runs in 47 s at ff_hot, where dac_step_settle gives 5.80 ns against 10 ns. The merge changes the pair's capacitance (note "Merged fingers read less capacitance").
