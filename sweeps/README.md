# Sweeps outside CI

These configurations include signoff/vga.toml and run its benches where the locked corners do
not reach. CI never runs them. They are make targets, and their results are recorded here,
misses too.

| Target | Configuration | What it runs | Wall time |
|---|---|---|---|
| `make crossed` | sweeps/crossed.toml | the ac bench, then the tran bench, once at each crossed corner | 21 min at JOBS=8 on the extracted core (2 for ac, 19 for tran) |
| `make cold-mismatch` | sweeps/cold_mismatch.toml | the ac bench at ss_cold and ff_cold with 30 fixed-seed mismatch samples each | 12 min at JOBS=2 on the extracted core |
| `make model-long` | sweeps/model.toml | the model bench with 1,000 mismatch seeds and 81 frequency points, once at each locked corner | 5 min at JOBS=2 |
| `make grid` | build/sweeps/grid.toml, written by tools/grid.py | the ac bench without mismatch samples at each of the 80 crossings, then the worst crossing of each row | 38 to 53 min at JOBS=2 or 3 on the extracted core, DAC and bias |
| `make mismatch-draws` | signoff/vga.toml | the ac bench at tt with 30 mismatch samples, in three more draws (`--seed 1`, 2 and 3), then tools/mismatch_draws.py over them | 65 min at JOBS=2 on the extracted channel |
| `make vips-core` | sweeps/vips_core.toml | the interpolator core's design bench at the five corners, then tools/vips_split.py writes tools/vips_split.txt from the signal split at node X | 0.7 min at JOBS=2 on the schematic core |
| `make vips-trade` | build/sweeps/vips-trade/NAME/config.toml, written by tools/vips_trade.py | the same bench with each of 15 tank capacitor blocks at the five corners, then the trade table | 7 min (12 CPU-min) at JOBS=2 on the schematic core |
| `make vips-dac` | sweeps/vips_dac.toml | the interpolator DAC's own bench at the five corners: centre, span, tap error against tools/vips_split.txt, trim and settling | 5.5 min at JOBS=2 on the schematic DAC and bias |
| `make vips-dac-temperature` | sweeps/vips_dac_temperature.toml | the same bench without its post script at tt, -40 and 85 C and at 1.7 and 1.9 V, for the trim step | 5.5 min at JOBS=2 on the schematic DAC and bias |
| `make vips-trim` | sweeps/vips_trim.toml | tools/vips_trim.py on five fixed-seed mismatch samples at tt: both offset trims searched at 27 C, then read at -40 and 85 C and at 1.7 and 1.9 V | 25 min (42 CPU-min) at JOBS=2 on the schematic interpolator |

All take `JOBS=N` for the number of ngspice processes (2 by default) and leave their figures in
build/sweeps/NAME/spec/values.csv. A missed row makes the target fail at the end, after every
bench has run.

The interpolator's core and DAC targets have no rows. They print their figures, and their results
are in doc/design_notes.md under "Interpolator core" and "Interpolator DAC". The trim search has two
stretch rows and is recorded below.

## Grid

The grid crosses every process corner (tt, ss, ff, sf, fs) with both supply ends (1.7 and 1.9 V),
both temperature ends (-40 and 85 C) and both corners of the resistors and of the capacitors,
which gives 80 crossings. tools/grid.py writes the configuration into build/, so nothing
generated is committed. A crossing is named after its parts, for example ff_1v7_hot_rhigh_chigh
is ff transistors at 1.7 V and 85 C with the resistors and the MIM capacitors both high.
tools/grid_worst.py reads the run's values.csv and prints the worst crossing of each ac row, the
largest range gap from the bench logs, and the crossings with the most phase variation.

The baseline run is `make grid JOBS=3` on commit ca001e4, whose channel is that of f95f6c0
(build/sweeps/grid, since replaced by the run below, extracted core, DAC and bias, 37.6 minutes
of wall time with other work on the machine). Every row of the specification holds at every
crossing, but 20 of the 80 crossings are over the 0.64 deg that signoff/vga.toml holds at the
five locked corners.

| Row | Worst | Crossing | Limit |
|---|---|---|---|
| Phase variation | 0.901 deg | ff_1v7_hot_rhigh_chigh | at most 3 deg |
| Maximum gain | 9.03 dB | ss_1v7_hot_rlow_clow | at least 8 dB |
| Gain range | 10.65 dB | ss_1v7_cold_rlow_chigh | at least 8 dB |
| Range step | 5.976 dB | fs_1v7_cold_rhigh_clow | 6 ± 1 dB |
| Step error | 0.292 dB | ff_1v9_cold_rlow_clow | at most 0.5 dB |
| Range gap | 0.20 deg | ss_1v9_hot_rlow_clow | |

| Crossing | Phase variation (deg) |
|---|---|
| ff_1v7_hot_rhigh_chigh | 0.901 |
| fs_1v7_cold_rhigh_chigh | 0.901 |
| fs_1v9_cold_rhigh_chigh | 0.834 |
| ff_1v7_cold_rhigh_chigh | 0.827 |
| fs_1v7_hot_rhigh_chigh | 0.791 |
| fs_1v7_cold_rlow_chigh | 0.780 |
| tt_1v7_cold_rhigh_chigh | 0.778 |
| ff_1v9_hot_rhigh_chigh | 0.771 |

Every one of the worst eight has the capacitors high, and all but one the resistors high as well.
The phase variation is worst at 2.48 GHz, the top of the band, where the top codes lag more the
nearer the resonance comes (doc/design_notes.md, "Tank over the passive corners").

The tank was then reworked (doc/design_notes.md, "Tank over the passive corners"), and the latest
run is `make grid JOBS=2` on commit bcba5d5, with the 18 nH inductor, the smallest MIM and the
shorter de-Q halves (build/sweeps/grid, extracted core, DAC and bias, 52.8 minutes of wall time
beside other runs). Every row holds at every crossing, and the phase variation is at most
0.634 deg, so all 80 crossings are within the 0.64 deg goal. The maximum gain lost about 0.5 dB
where it was least.

| Row | Worst | Crossing | Baseline worst |
|---|---|---|---|
| Phase variation | 0.634 deg | ff_1v7_cold_rhigh_chigh | 0.901 deg |
| Maximum gain | 8.51 dB | ss_1v7_hot_rlow_clow | 9.03 dB |
| Gain range | 10.64 dB | ss_1v7_cold_rlow_chigh | 10.65 dB |
| Range step | 5.977 dB | ff_1v7_hot_rhigh_clow | 5.976 dB |
| Step error | 0.298 dB | ss_1v7_cold_rlow_clow | 0.292 dB |
| Range gap | 0.20 deg | ss_1v9_hot_rlow_chigh | 0.20 deg |

| Crossing | Phase variation (deg) |
|---|---|
| ff_1v7_cold_rhigh_chigh | 0.634 |
| ff_1v7_cold_rhigh_clow | 0.619 |
| fs_1v7_cold_rhigh_chigh | 0.611 |
| ff_1v7_hot_rhigh_chigh | 0.588 |
| fs_1v7_cold_rhigh_clow | 0.587 |
| ff_1v7_hot_rhigh_clow | 0.561 |

The worst crossings are now ff and fs at 1.7 V, and the capacitor corner moves them by no more
than 0.03 deg. ff_1v7_cold_rhigh_chigh and fs_1v7_cold_rhigh_chigh (phase variation),
ss_1v7_hot_rlow_clow (maximum gain) and ss_1v7_cold_rlow_clow (step error) are the corners of
signoff/crossed.toml, which CI runs with the ac rows at the specification's limits and a goal of
0.64 deg on the phase variation.

The latest run is `make grid JOBS=3` on commit e51e204, the final channel with the range hold,
the four-copy feed reference and the taps placed again on the 18 nH tank (build/sweeps/grid,
extracted core, DAC and bias, 39 minutes of wall time beside a whole CI run). Every row holds at
every crossing and the phase variation is at most 0.635 deg, within the 0.64 deg goal.

| Row | Worst | Crossing |
|---|---|---|
| Phase variation | 0.635 deg | ff_1v7_cold_rhigh_chigh |
| Maximum gain | 8.51 dB | ss_1v7_hot_rlow_clow |
| Gain range | 10.66 dB | ss_1v7_cold_rlow_chigh |
| Range step | 5.977 dB | ff_1v7_cold_rhigh_clow |
| Step error | 0.285 dB | ff_1v9_cold_rlow_clow |
| Range gap | 0.20 deg | ss_1v9_hot_rlow_chigh |

| Crossing | Phase variation (deg) |
|---|---|
| ff_1v7_cold_rhigh_chigh | 0.635 |
| ff_1v7_cold_rhigh_clow | 0.620 |
| fs_1v7_cold_rhigh_chigh | 0.611 |
| ff_1v7_hot_rhigh_chigh | 0.588 |
| fs_1v7_cold_rhigh_clow | 0.587 |
| ff_1v7_hot_rhigh_clow | 0.562 |

With the taps placed again the worst step error of the grid moved to ff_1v9_cold_rlow_clow, which
differs from the locked ff_cold corner only in its capacitors and gives the same 0.285 dB, so
signoff/crossed.toml keeps ss_1v7_cold_rlow_clow (0.279 dB) as its step error crossing.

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

The latest run was made on the final core of commit 28fbf78, with the quads neutralised, the
hard-off dump gate at vdd and the larger high replica (`make crossed JOBS=8`, build/sweeps/crossed-ac
and build/sweeps/crossed-tran, 3 minutes of wall time on an otherwise idle machine, extracted core).
Every row holds at every crossed corner. The least maximum gain is 8.97 dB at ss_fast_rc, where the
gain is lowest and the resonance highest.

| Corner | Resonance (GHz) | Phase variation (deg) | Range gap (deg) | Maximum gain (dB) | Gain range (dB) | Range step (dB) | Step error (dB) | Tail margin (V) |
|---|---|---|---|---|---|---|---|---|
| sf | 2.761 | 0.38 | 0.16 | 11.60 | 10.81 | 5.982 | 0.251 | 0.111 |
| fs | 2.710 | 0.61 | 0.17 | 11.96 | 11.36 | 5.981 | 0.095 | 0.130 |
| ss_fast_rc | 2.816 | 0.18 | 0.19 | 8.97 | 11.19 | 5.979 | 0.104 | 0.065 |
| ff_slow_rc | 2.661 | 0.70 | 0.15 | 14.60 | 11.60 | 5.983 | 0.158 | 0.178 |
| ff_hot_1v7 | 2.836 | 0.50 | 0.16 | 10.06 | 11.02 | 5.977 | 0.198 | 0.067 |
| ss_cold_1v9 | 2.638 | 0.56 | 0.16 | 13.64 | 11.10 | 5.984 | 0.115 | 0.176 |

| Corner | Transient gain range (dB) | Transient range step (dB) | Low range settling (dB) | Code 0 settling (dB) | Power (mW) |
|---|---|---|---|---|---|
| sf | 10.79 | 5.982 | -0.038 | 0.045 | 8.07 |
| fs | 11.35 | 5.978 | -0.004 | 0.009 | 8.26 |
| ss_fast_rc | 11.18 | 5.979 | -0.003 | 0.006 | 7.73 |
| ff_slow_rc | 11.56 | 5.974 | -0.036 | 0.051 | 8.70 |
| ff_hot_1v7 | 11.02 | 5.977 | -0.001 | 0.003 | 7.76 |
| ss_cold_1v9 | 11.05 | 5.981 | -0.054 | 0.062 | 8.61 |

The run before it, on commit c541f28 (the reworked DAC and bias, the core extracted but not yet
neutralised, 21 minutes of wall time with the longer tran bench):

| Corner | Resonance (GHz) | Phase variation (deg) | Maximum gain (dB) | Gain range (dB) | Range step (dB) | Step error (dB) | Tail margin (V) |
|---|---|---|---|---|---|---|---|
| sf | 2.727 | 0.80 | 12.00 | 10.85 | 5.981 | 0.226 | 0.110 |
| fs | 2.677 | 0.80 | 12.46 | 11.27 | 5.980 | 0.051 | 0.130 |
| ss_fast_rc | 2.800 | 0.89 | 9.22 | 11.07 | 5.980 | 0.084 | 0.065 |
| ff_slow_rc | 2.610 | 0.74 | 15.29 | 11.75 | 5.980 | 0.239 | 0.177 |
| ff_hot_1v7 | 2.823 | 0.87 | 10.25 | 11.00 | 5.978 | 0.223 | 0.066 |
| ss_cold_1v9 | 2.587 | 0.81 | 14.35 | 11.14 | 5.981 | 0.133 | 0.176 |

| Corner | Transient gain range (dB) | Transient range step (dB) | Low range settling (dB) | Power (mW) |
|---|---|---|---|---|
| sf | 10.83 | 5.983 | -0.031 | 7.78 |
| fs | 11.27 | 5.979 | -0.006 | 7.96 |
| ss_fast_rc | 11.07 | 5.982 | -0.005 | 7.45 |
| ff_slow_rc | 11.72 | 5.972 | -0.022 | 8.38 |
| ff_hot_1v7 | 11.00 | 5.981 | -0.001 | 7.46 |
| ss_cold_1v9 | 11.11 | 5.979 | -0.049 | 8.31 |

The low range settling figure is the gain over the first 20 ns of the low-range window against
its last 20 ns, with the window opening 100 ns after the range edge. A negative value means the
gain was still rising. With the stiff voff line it is at most 0.05 dB (ss_cold_1v9), against
0.15 dB in the first cut.

ff_slow_rc and ss_fast_rc were the corners of signoff/crossed.toml until the grid
replaced them with its crossings that are worst for phase variation, maximum gain and step error.
The six crossed corners have not been run again on the tank of commit bcba5d5.

The first run was made on commit 47ba25b, on the schematic with the estimated wire loads and the
first cut's DAC, whose taps were placed at tt. It missed the step error at ff_slow_rc (1.06 dB),
the same span-tracking fault as at ff_cold, which the DAC rework closed. Its tables are kept in
the history of this file.

## Mismatch at the cold corners

The latest record is the simulations of `make cold-mismatch` (`signoff sim
sweeps/cold_mismatch.toml ac --corner ss_cold,ff_cold`) on the final core of commit 2daf4f3, with
the quads neutralised, the hard-off dump gate at vdd and the taps placed again (extracted core).
It misses the step error in one sample of 30 at each cold corner, by about 0.01 dB.

| Corner | Step error (dB) | Sample | Samples over 0.5 dB | Phase variation (deg) | Sample |
|---|---|---|---|---|---|
| ss_cold | 0.508, missed | 6 | 1 | 0.64 | 24 |
| ff_cold | 0.510, missed | 2 | 1 | 0.65 | 24 |

The same run on the core before the hard-off dump gate moved to vdd (neutraliser attempt 3 of
doc/design_notes.md, taps placed on it) gave 0.478 dB at ss_cold (sample 9) and 0.453 dB at
ff_cold (sample 24), with no sample over 0.5 dB. The nominal step error hardly moved between the
two, but the extracted core's devices were renumbered, so the seeds fell on other fingers.

Before that, `make cold-mismatch JOBS=2` was run on commit d4f78ea, with the high replica at twice its old
area (build/sweeps/cold-mismatch, extracted core). It misses the step error at ff_cold in one
sample of 30.

| Corner | Step error (dB) | Sample | Samples over 0.5 dB | Mean step error (dB) | Phase variation (deg) | Sample |
|---|---|---|---|---|---|---|
| ss_cold | 0.447 | 18 | 0 | 0.248 | 0.909 | 23 |
| ff_cold | 0.684, missed | 18 | 1 | 0.241 | 0.784 | 23 |

The second worst sample at ff_cold gives 0.477 dB (sample 25). We split the ff_cold samples by
block with copies of the generated decks in which the kit's mismatch switch is off in every block
but one. The core alone gives 0.469 dB at worst (sample 18) and the DAC alone 0.430 dB (sample
22), so sample 18 misses where both push its steps the same way.

The earlier record was made by `signoff sim signoff/vga.toml ac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit c541f28 (extracted core, the high replica at its old
area), which draws the 30 fixed-seed samples at every corner it is given. Worst sample at each
corner:

| Corner | Step error (dB) | Sample | Phase variation (deg) | Sample |
|---|---|---|---|---|
| tt | 0.358 | 26 | 0.877 | 23 |
| ss_cold | 0.455 | 18 | 0.898 | 23 |
| ss_hot | 0.361 | 18 | 0.965 | 23 |
| ff_cold | 0.782, missed | 18 | 0.781 | 23 |
| ff_hot | 0.361 | 26 | 0.929 | 10 |

Four of the 30 samples at ff_cold were above 0.5 dB of step error. The span is smallest there
(0.156 V), so the same threshold mismatch takes a larger share of each step. CI holds step error
in the samples at tt only (the step_error_mismatch row), and the specification holds it at the
corners before trim, so neither run's miss fails a row. The first is entered in
doc/design_notes.md.

## Mismatch draws at typical

The fixed draw of the ac bench holds only 30 samples, so its worst sample moves a lot from one
draw to the next. `make mismatch-draws` runs three more draws of 30, each in its
own folder (build/sweeps/draw-1 to draw-3), and tools/mismatch_draws.py reads their values.csv
files. The gain range of each sample comes from the row gain_range_mismatch, the step error from
step_error_mismatch. The script prints the sigma of the gain range and the mean, sigma and worst
sample of the step error for each draw and for all samples pooled, and says whether every sample
holds 0.5 dB.

The latest run is `make mismatch-draws JOBS=6` on commit 5cd5bf4, the final channel with the 18 nH
tank, the range hold, the four-copy feed reference and the taps placed again (extracted core, DAC
and bias, 41 minutes of wall time beside other runs).

| Draw | Samples | Gain range sigma (dB) | Step error mean (dB) | Step error sigma (dB) | Worst step error (dB) | Worst sample |
|---|---|---|---|---|---|---|
| `--seed 1` | 30 | 0.164 | 0.127 | 0.063 | 0.261 | 10009 |
| `--seed 2` | 30 | 0.202 | 0.124 | 0.082 | 0.326 | 20002 |
| `--seed 3` | 30 | 0.220 | 0.135 | 0.092 | 0.334 | 30022 |
| pooled | 90 | 0.196 | 0.129 | 0.079 | 0.334 | 30022 |

The run before it, `make mismatch-draws JOBS=2` on commit 6128926 (12 nH tank, no range hold,
65 minutes of wall time and 121 CPU minutes), gave 0.226, 0.164 and 0.199 dB of gain range sigma
and 0.315, 0.265 and 0.331 dB of worst step error, 0.198 dB and 0.331 dB pooled.

Every one of the 90 samples holds 0.5 dB. The span sigma is the spread of the ac bench's span_v
over each draw's samples, read from the run logs, and it includes the tail reference, which moves
the tails with the span and leaves the steps alone (doc/design_notes.md). The pooled gain range
sigma is the figure that the goal on the model's model_gain_range_sigma row is set from.

## Interpolator offset trims

tools/vips_trim.py is a command bench. For each path it puts the other path at its top and itself
at zero (phase 8 for I, phase 0 for Q), drives that path's own source alone, and reads the output
at 2.44 GHz at every one of the 32 trim codes, with the other trim at its centre. The residual
weight is the real part of that response over the path's response at its top, times 0.9. The code
with the smallest residual is kept, and the same sample is read again with both codes at -40 and
85 C and at 1.7 and 1.9 V (ngspice's temperature option and the supply sources, so the sample
keeps its mismatch). The axis phase is the phase error that the larger residual puts on an axis
state of the lowest level (weight 0.45).

The run is `make vips-trim` on the design of commit 99eb141 (schematic interpolator with the decoder's gate-level
netlist, 25 minutes at JOBS=2 beside other runs, 41.8 CPU-min). Residuals are in units of weight.

| Sample | I code | Q code | Residual before | Axis phase before (deg) | After, 27 C | -40 C | 85 C | 1.7 V | 1.9 V | Axis phase after, worst (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 11 | 20 | 0.0168 | 2.14 | 0.0008 | 0.0019 | 0.0009 | 0.0011 | 0.0006 | 0.24 |
| 2 | 16 | 22 | 0.0200 | 2.54 | 0.0014 | 0.0008 | 0.0018 | 0.0017 | 0.0011 | 0.23 |
| 3 | 7 | 15 | 0.0292 | 3.71 | 0.0006 | 0.0004 | 0.0013 | 0.0012 | 0.0001 | 0.16 |
| 4 | 8 | 18 | 0.0276 | 3.51 | 0.0015 | 0.0015 | 0.0018 | 0.0020 | 0.0013 | 0.26 |
| 5 | 10 | 19 | 0.0188 | 2.38 | 0.0010 | 0.0027 | 0.0004 | 0.0010 | 0.0009 | 0.35 |

One trim step moves a residual by 0.0029 to 0.0032 of weight, so a residual of half a step
(0.0015) is what the search can reach, and the trimmed residuals over temperature and supply stay
within about one step of it. Before the search every sample misses the 1 deg stretch row on the
axis states of the lowest level (2.1 to 3.7 deg), and after it every sample holds it at every
temperature and supply (0.16 to 0.35 deg). The RMS phase error of the samples before and after the
search, and the 30 samples of the plan, are not run yet (signoff/pending, vips_mismatch_samples).

## Long records of the model

The bench is the model bench of CI with 1,000 fixed seeds in place of 100, and with the model's
phase variation also taken over 81 frequency points across the band. The figures are the
model's, except the transistors' phase variation, which comes from the same run's ac sweep.

The latest run is `make model-long JOBS=5` on the final core of commit 8440700, with the quads
neutralised and the hard-off dump gate at vdd (build/sweeps/model-long, extracted core, 1 minute
48 seconds of wall time).

| Corner | Phase variation, 9 points (deg) | 81 points (deg) | Transistors (deg) | Worst step error of 1,000 seeds (dB) | 99th percentile (dB) | Worst phase variation of 1,000 seeds (deg) |
|---|---|---|---|---|---|---|
| tt | 0.500 | 0.500 | 0.492 | 0.416 | 0.327 | 0.535 |
| ss_cold | 0.596 | 0.596 | 0.590 | 0.454 | 0.395 | 0.646 |
| ss_hot | 0.183 | 0.183 | 0.165 | 0.485 | 0.400 | 0.221 |
| ff_cold | 0.575 | 0.575 | 0.556 | 0.815 | 0.623 | 0.609 |
| ff_hot | 0.414 | 0.414 | 0.401 | 0.442 | 0.361 | 0.444 |

Every seed holds 0.5 dB of step error at every corner but ff_cold, where the 99th percentile is
0.623 dB. The model reads the nominal step error there 0.05 dB above the transistors (0.240 against
0.186 dB), so it is pessimistic at ff_cold, but the transistors' own 30 samples miss by 0.01 dB
there too (the cold mismatch table above).

The run before it, `make model-long JOBS=2` on commit 751debb, with the high replica at twice its
old area but the quads not yet neutralised:

| Corner | Phase variation, 9 points (deg) | 81 points (deg) | Transistors (deg) | Worst step error of 1,000 seeds (dB) | 99th percentile (dB) | Worst phase variation of 1,000 seeds (deg) |
|---|---|---|---|---|---|---|
| tt | 0.849 | 0.849 | 0.796 | 0.526 | 0.407 | 0.905 |
| ss_cold | 0.824 | 0.824 | 0.793 | 0.536 | 0.443 | 0.882 |
| ss_hot | 0.926 | 0.926 | 0.875 | 0.466 | 0.364 | 0.976 |
| ff_cold | 0.737 | 0.737 | 0.697 | 0.830 | 0.695 | 0.798 |
| ff_hot | 0.908 | 0.908 | 0.850 | 0.549 | 0.449 | 0.980 |

In that run the step error missed 0.5 dB in some of the 1,000 seeds at every corner but ss_hot,
and in more than 1 % of them at ff_cold alone (104 seeds). The first 100 seeds, which CI draws,
gave 0.489 dB at tt. This fails no row: the specification holds step error at the corners before
trim, and CI holds it under mismatch at tt only. At ff_cold it agrees with the transistors' own
samples (the table above), where one sample of 30 misses.

The earlier run, `make model-long JOBS=3` on commit 3e3edf8 with the high replica at its old
area:

| Corner | Phase variation, 9 points (deg) | 81 points (deg) | Transistors (deg) | Worst step error of 1,000 seeds (dB) | 99th percentile (dB) | Worst phase variation of 1,000 seeds (deg) |
|---|---|---|---|---|---|---|
| tt | 0.848 | 0.848 | 0.795 | 0.575 | 0.464 | 0.922 |
| ss_cold | 0.822 | 0.822 | 0.791 | 0.614 | 0.525 | 0.878 |
| ss_hot | 0.921 | 0.921 | 0.870 | 0.528 | 0.405 | 0.979 |
| ff_cold | 0.743 | 0.743 | 0.702 | 1.034 | 0.821 | 0.821 |
| ff_hot | 0.906 | 0.906 | 0.848 | 0.555 | 0.471 | 0.999 |

The 81-point grid moves the phase variation by less than 0.001 deg in both runs, so the benches'
nine points across the band are enough. Phase variation stays under 1 deg in every seed.
