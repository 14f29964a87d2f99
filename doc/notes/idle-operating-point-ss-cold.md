# Idle current had no operating point at ss_cold

The idle bench first read the macro's supply current from an operating point with en low. At ss_cold, and at both ss_cold crossings, that operating point did not converge: gmin and source stepping failed and the transient fallback stopped with a timestep too small, so idle_current gave no value there. The whole macro's operating point is known not to converge at ss_cold, which is why the top bench starts from rest.

The bench now ramps the supply in 1 ns with the macro powered down (uic) and averages the supply current from 2.5 to 3 us. Weakly driven nodes are still charging then, and the current falls by about 20% from the half microsecond before, so the figure is an upper bound on the settled leakage. At tt it reads 0.153 uA, where the operating point gave 0.011 uA.

Figures from `signoff sim signoff/bauvco.toml idle --corner CORNER` on 2026-12-24: 0.153 uA at tt, 0.111 uA at ss_cold, 0.174 uA at ss_hot and 0.714 uA at ff_hot, against at most 5 uA.
