# Sweeps outside CI

These configurations include signoff/vga.toml and run its benches where the locked corners do
not reach. CI never runs them. They are make targets, and their results are recorded here,
misses too.

| Target | Configuration | What it runs | Wall time at JOBS=2 |
|---|---|---|---|
| `make crossed` | sweeps/crossed.toml | the ac bench, then the tran bench, once at each crossed corner | 51 min (3 for ac, 48 for tran) on a shared machine |
| `make cold-mismatch` | sweeps/cold_mismatch.toml | the ac bench at ss_cold and ff_cold with 30 fixed-seed mismatch samples each | about 25 min, estimated from the ac runs |

Both take `JOBS=N` for the number of ngspice processes (2 by default) and leave their figures in
build/sweeps/NAME/spec/values.csv. A missed row makes the target fail at the end, after every
bench has run.

## Crossed corners

The locked corners pair each transistor extreme with one supply and temperature. The crossed
corners fill in the rest of the specification's ranges.

| Corner | Transistors | vdd | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| sf | sf | 1.8 V | 27 C | typical | typical |
| fs | fs | 1.8 V | 27 C | typical | typical |
| ss_fast_rc | ss | 1.7 V | 85 C | low | low |
| ff_slow_rc | ff | 1.9 V | -40 C | high | high |
| ff_hot_1v7 | ff | 1.7 V | 85 C | low | low |
| ss_cold_1v9 | ss | 1.9 V | -40 C | high | high |

We take ss_fast_rc hot, where the maximum gain is least, and ff_slow_rc cold, where the step
error is worst.

The first run was made on commit 47ba25b, on the schematic with the estimated wire loads
(build/sweeps/crossed-ac and build/sweeps/crossed-tran). The first version of the target stopped
after the miss in ac, so the tran half was run on its own with the same command line. The DAC taps were still those placed at
tt on the first cut, so the step error is a baseline for the DAC rework.

| Corner | Resonance (GHz) | Phase variation (deg) | Maximum gain (dB) | Gain range (dB) | Range step (dB) | Step error (dB) |
|---|---|---|---|---|---|---|
| sf | 2.744 | 0.32 | 12.87 | 11.03 | 6.017 | 0.156 |
| fs | 2.671 | 0.75 | 13.96 | 11.44 | 6.017 | 0.110 |
| ss_fast_rc | 2.796 | 0.18 | 10.96 | 10.39 | 6.019 | 0.486 |
| ff_slow_rc | 2.623 | 0.83 | 16.27 | 13.45 | 6.015 | 1.060, missed |
| ff_hot_1v7 | 2.832 | 0.45 | 11.19 | 11.37 | 6.017 | 0.132 |
| ss_cold_1v9 | 2.590 | 0.79 | 15.78 | 11.25 | 6.017 | 0.111 |

| Corner | Transient gain range (dB) | Transient range step (dB) | Low range settling (dB) | Power (mW) |
|---|---|---|---|---|
| sf | 11.01 | 6.024 | -0.084 | 6.42 |
| fs | 11.42 | 6.022 | -0.074 | 7.02 |
| ss_fast_rc | 10.39 | 6.030 | -0.091 | 6.49 |
| ff_slow_rc | 13.40 | 6.008 | -0.061 | 7.01 |
| ff_hot_1v7 | 11.37 | 6.021 | -0.039 | 6.30 |
| ss_cold_1v9 | 11.21 | 6.027 | -0.151 | 7.22 |

The channel works at every crossed corner, and every row but one holds. The step error misses
at ff_slow_rc (1.06 dB), where the transistors are fast and cold as at ff_cold and the resistors
are high. This is the same span-tracking fault as at ff_cold, left for the DAC rework, and
ss_fast_rc is close behind at 0.49 dB. The low range settling figure is the gain over the first
20 ns of the low-range window against its last 20 ns, with the window opening 100 ns after the
range edge. A negative value means the gain was still rising, which is the slow voff line of the
first cut (0.15 dB at ss_cold_1v9).

## Mismatch at the cold corners

Not run yet. The target was started once to check that it runs the nominal point and the 30
samples at both corners, and was stopped after the first samples because of the CPU time.
