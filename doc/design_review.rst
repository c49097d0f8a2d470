Design review
=============

The plan of the channel was reviewed before design work by working concrete cases through it,
and a second set of cases was raised later against the plan and the specification. Each finding
is listed with its failing case, severity, the fix and the run that covers it. The first cut was
then reviewed against a whole sign-off run (rows F1 to F8, C1 and C2). The R rows give the first
cut's figures, from the whole ``signoff run signoff/vga.toml`` that ``.ci/run`` made on a clean
clone of commit 4a836d2, on the schematic with estimated wire loads. The other rows name their
runs. "CI run of 48dcbcd" is the whole ``.ci/run`` on a clean clone of commit 48dcbcd, with the
core taken from its extracted layout, and "CI run of 5c225be" the same for commit 5c225be, which
adds the model. The drawn core was reviewed in turn (rows G1 to G5), and then the plan's
additions (rows H1 to H4). Rows Q1 and T1 were found while those were built. "CI run of 2daf4f3"
is the whole ``.ci/run`` on a clean clone of commit 2daf4f3 with an empty HOME, on the neutralised
core. The DAC and the bias were then drawn and power-down was added (rows K1 to K7, found
while they were built). "CI run of 54740fa" and "CI run of bbe577a" are the whole ``.ci/run`` on a
clean clone of those commits with an empty HOME, with the core, the DAC and the bias extracted.
The first ended in ``SIGNOFF PASS`` for every configuration and then failed in the device census
(K5), and the second is green. The neutralised core was then reviewed over the whole operating
range (rows I1 to I8), and "CI run of e51e204" is the whole ``.ci/run`` on a clean clone of that
commit with an empty HOME, with the 18 nH tank, the range hold and the four-copy feed reference.
The plan of the vector interpolator was reviewed before its first cut (rows J1 to J6), and "CI
run of 01cb762" is the whole ``.ci/run`` on a clean clone of that commit with an empty HOME, which
runs signoff/vips.toml on the interpolator's schematic first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 14 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Measured
   * - R1
     - A DAC span taken from a fixed current through a poly string follows the sheet resistance,
       while the steering curve follows n kT/q or the overdrive. Taps come out 1.3 to 1.4 times
       too wide at ss_cold, for 1.1 to 1.8 dB RMS step error.
     - serious
     - The string hangs between two diode-connected quad replicas at full and 1/50 density, and
       the taps are resistor ratios of their gate difference.
     - ac bench, step_error at all five corners
     - First cut: 0.008 dB at tt, 0.16 at ss_cold, 0.32 at ss_hot, 0.22 at ff_hot and 0.83 dB
       at ff_cold, which missed the 0.5 dB limit. Closed by the rework in F1.
   * - R2
     - One tap read as k and as 15-k ties f(15-k) to 1-f(k), so the best step error is 0.98 dB.
     - serious
     - Each code has its own tap pair, symmetric about the centre of the string.
     - ac bench, step_error; the tap table printed by tools/dac_taps.py
     - The same step error figures as R1. The taps give code 15 a gate difference of +194 mV and
       code 0 one of -91 mV at tt.
   * - R3
     - With too little fixed capacitance the MIM corner moves the resonance into the band at cap
       high, where the output phase term adds to the steering terms.
     - serious
     - 12 nH with the resonance near 2.70 GHz at tt, and a de-Q resistor across the tank.
     - ac bench, resonance_ghz and phase_variation at ss_cold and ff_cold
     - Resonance 2.670 GHz at tt, 2.546 GHz at ss_cold and 2.591 GHz at ff_cold. The ss_cold
       value is below the 2.58 GHz budget (listed in signoff/pending), but the phase variation
       stays at 0.89 deg there and 0.66 deg at ff_cold.
   * - R4
     - Maximum gain at 2.40 GHz nears 8 dB at ss_hot with the cap low.
     - serious
     - 12 nH at Q 8 with a de-Q resistor, and a budget of 11 dB at ss_hot.
     - ac bench, max_gain at ss_hot
     - 11.98 dB at ss_hot. The least over the corners is 11.66 dB at ff_hot.
   * - R5
     - At ff_cold the pair overdrive falls and input compression nears -15 dBm.
     - serious
     - 0.25 V pair overdrive at tt with 1.2 mA a pair, budget -13.5 dBm at ff_cold.
     - p1db bench at ff_cold
     - -13.39 dBm at ff_cold, the worst corner (-12.31 dBm at tt).
   * - R6
     - A hard-off load gate at vss sees up to 2.47 V gate to drain when the output swings above
       vdd.
     - serious
     - The hard-off load gate sits on its own voff line near 0.65 V. The p1db bench prints the
       worst quad device voltage and a goal bounds it at 1.95 V.
     - p1db bench, quad_vmax_v, goal spec.quad_voltage
     - 1.80 V at ff_cold and 1.58 V at ff_hot. voff is 0.68 V at tt.
   * - R7
     - Slack rows on a decoder with no clock would time nothing.
     - superseded
     - The decoder is hand-written CMOS inside the DAC, so there is no synthesised logic and no
       slack row.
     - none needed
     - None.
   * - R8
     - The CPU budget left out faults and the core configuration.
     - minor
     - Faults go on short rows. The wall time of CI is recorded.
     - CI wall time
     - First cut: 13 minutes 15 seconds on 8 cores, 72 CPU-minutes, with no faults and no
       layout. CI run of 48dcbcd, with the extracted core, core.toml, crossed.toml and both
       planted faults: 25 minutes 14 seconds, 136 CPU-minutes. CI run of 5c225be, with the model
       bench and its planted fault added: 26 minutes 2 seconds.
   * - R9
     - The channel inverts, so a mean of raw phases near the wrap reads about 180 deg.
     - minor
     - Phases are taken relative to the maximum-gain setting and wrapped before the mean.
     - tests/test_figures.py, test_phase_var_straddling_180
     - Phases straddling +180/-180 deg give exactly the 2 deg that was put in.
   * - R10
     - The claim that a configuration of kind analog must include a locked limits file.
     - rejected
     - None needed.
     - the lock check in CI
     - CI run of 48dcbcd: signoff/core.toml, of kind analog with limits of its own and no locked
       file, passes its lock check and ends in SIGNOFF PASS.
   * - R11
     - Taps placed on the DC split give only 5.7 dB of gain range for an 11.25 dB split.
     - minor
     - Taps are placed on the measured small-signal gain of the channel itself.
     - ac bench, gain_range and step_error
     - Taps first placed on a lone quad's short-circuit share gave 0.63 dB step error at tt.
       Placed on the channel's own ac gain they give 11.25 dB of range and 0.008 dB at tt.
   * - R12
     - The kit's standard cells bring pfet_01v8_hvt into the channel.
     - serious
     - The decoder, buffers and transmission gates are hand-written nfet_01v8 and pfet_01v8.
     - tools/census.py on the netlists of the four benches at tt (``make census``, part of
       ``make test``)
     - One channel holds 150 nfet_01v8, 130 pfet_01v8, 77 res_high_po and 12 cap_mim_m3_1, the
       two inductor models (L and R) and 18 labelled wire-load capacitors, and nothing else.
   * - R13
     - At ss_cold a cascode feed for the high replica has no room under the top tap.
     - serious
     - Each replica feed is one long, low-density PMOS. The ac bench prints vdd less the top tap.
     - ac bench, headroom_v at ss_cold
     - First cut: 0.178 V at ss_cold and 0.152 V at ss_hot, against the budget of 0.15 V plus
       the feed's Vdsat of about 0.14 V. Closed by the rework in F7.
   * - R14
     - The code settling time left out the string and switch resistance.
     - minor
     - String current 20 uA, time constant near 20 ns with all three resistances counted, and a
       tran bench that waits at least 5 time constants before it measures.
     - tran bench at ss_cold
     - The transient gain range at ss_cold is 10.91 dB, within 0.04 dB of the ac figure at the
       same corner (10.94 dB), so code 0 was read settled.
   * - R15
     - No bias output made the hard-off level, and a switch sat between a quad gate and its
       filter capacitor.
     - minor
     - The bias block makes voff on its own line, and the six RC filters sit after the range
       muxes, at the gates.
     - ac bench, range_step and phase_variation
     - range_step is 6.016 to 6.018 dB at every corner.
   * - S1
     - Step error was not defined. Read between adjacent codes, uniform 0.55 dB steps give
       0.20 dB RMS and pass, while the steps from code 15 are off by 1.8 dB RMS.
     - serious
     - The error at code k is gain(k) - gain(15) + 0.75 (15 - k) dB, RMS over codes 0 to 14 in
       each range, and the worse range is reported.
     - tests/test_figures.py, test_step_error_counts_from_code_15; ac bench, step_error
     - Uniform 0.55 dB steps give 1.818 dB in the test. In the channel the figure is the one
       given for R1.
   * - F1
     - The DAC span cannot follow moderate-inversion steering. At ff_cold the steps fall from
       0.99 dB to 0.59 dB across the codes, for 0.83 dB of step error, because the N = 50 low
       replica reaches into weak inversion, the 2 um high replica sits in another model bin, the
       replica feeds come from iref while the tails move, and the string current moves the
       density ratio.
     - serious
     - The high replica is drawn with the quad's 4 um fingers at twice its full density, the low
       one at 1/20 of that. Both feeds copy the tail reference, and the string has a 20 uA feed
       and sink of its own. The taps are placed on the gain averaged over both ranges and all five
       corners (``make taps``), and were placed again on the extracted channel.
     - ac bench, step_error at the five corners and at the crossed corners
     - ``signoff sim signoff/vga.toml ac`` at the five corners on the extracted core, commit
       c541f28: 0.097 dB at tt, 0.194 at ss_cold, 0.074 at ss_hot, 0.261 at ff_cold and 0.196 at
       ff_hot. The crossed corners give at most 0.239 dB (ff_slow_rc). Attempts are recorded in
       doc/design_notes.md.
   * - F3
     - Mismatch moves every tap, and nothing held step error in the mismatch samples (0.04 to
       0.43 dB at tt in the first cut).
     - serious
     - The step_error_mismatch row holds each of the 30 fixed-seed samples at tt at 0.5 dB. The
       high replica has four times its old area, and the string is 5.7 um wide with no segment
       shorter than 1 um.
     - ac bench, step_error_mismatch (30 samples at tt)
     - The same run drew the samples at every corner. Worst sample: 0.358 dB at tt, 0.455 dB at
       ss_cold, 0.361 dB at ss_hot and ff_hot, and 0.782 dB at ff_cold, where four of 30 samples
       exceed 0.5 dB. CI holds the samples at tt only, and the specification holds step error at
       the corners before trim, so the ff_cold figure fails no row. It is written down in
       doc/design_notes.md and sweeps/README.md. With one block's mismatch at a time at ff_cold
       (copies of those 30 sample decks), the core alone gives at most 0.523 dB and the DAC alone
       0.535 dB, so the quads are the other contributor, about as large as the DAC.
   * - F2
     - Layout capacitance moves the resonance into the band. With 30 fF more on each output the
       resonance falls to 2.436 GHz at ss_cold, and the schematic already missed the 2.58 GHz
       budget there (2.546 GHz).
     - serious
     - The wire loads were first estimated from a floorplan (25 fF on each output, 12 fF on each
       node X). The drawn core carries about 42 fF of wiring on each output and 19 fF on each
       node X, with smaller junctions than the schematic's. The tank MIMs were retuned on the
       extracted channel from 9.4 um to 9.2 um a side, in layout/core.tcl and ip/tank_cap.spice
       together.
     - ac bench, resonance_ghz, phase_var_deg and max_gain_db at the five corners, on the
       extracted core
     - ``signoff sim signoff/vga.toml ac`` at commit c541f28: 2.701 GHz at tt, 2.582 GHz and
       0.79 deg at ss_cold. The cap-low end is 2.831 GHz at ff_hot against the plan's 2.82 GHz,
       and the maximum gain at ss_hot is 9.76 dB against the plan's 11 dB budget. Both budgets
       are listed in signoff/pending.
   * - F5
     - The quad device voltages were read at -15 dBm, below the compression point of -13.4 dBm
       at ff_cold.
     - minor
     - The p1db bench keeps the quad nodes at every input level and reads the worst device
       voltage over the levels up to the first one at or past the measured compression point.
       It prints that level as quad_level_dbm.
     - p1db bench, quad_vmax_v and the goal on spec.quad_voltage; tests/test_figures.py,
       test_quad_vmax_stops_at_compression_level
     - CI run of 48dcbcd: 1.932 V read up to -13 dBm at ff_cold (ip1db -13.21 dBm), the worst
       corner, and 1.786 V up to -11 dBm at ff_hot, under the 1.95 V goal.
   * - F8
     - The noise figure counts the mixer load's 10 kohm gate bias resistors, so it reads a little
       high.
     - minor
     - Written beside the figure in bench/noise.spice and in the README. The load stays as it
       is, because it is the next stage that the specification asks the bench to present.
     - the noise bench's notes
     - The resistors make 0.7 % of the output noise at 2.44 GHz at tt, about 0.03 dB of nf_db
       (noise bench at tt on the schematic, 7.85 dB, split by device in a copy of its deck). CI
       run of 48dcbcd: 8.56 dB at tt and 10.36 dB at ss_hot, which misses the 10 dB stretch
       target there.
   * - F4
     - The range change settles slowly, and the tran bench measured no low-range window.
     - minor
     - The bench part: the low range now lasts 200 ns, and the tran bench prints the range step
       in transient (range_step_db) and the settling of the low-range window (range_settle_db,
       the gain over its first 20 ns against its last 20 ns, with the window opening 100 ns
       after the range edge). voff is now 120 uA into 5.7 kohm, about 11 ns with its 2 pF
       filter.
     - tran bench; tests/test_figures.py, test_tran_range_step_sign and
       test_tran_settling_early_against_late
     - Before the stiff voff (tran at tt, schematic): settling -0.074 dB. With voff at 120 uA
       into 5.7 kohm, CI run of 48dcbcd: -0.009 dB at tt and -0.057 dB at ss_cold, the worst
       corner, with the transient range step 5.976 to 5.983 dB. The crossed corners give at most
       -0.049 dB (ss_cold_1v9).
   * - F6
     - The tail is near the edge of saturation at ff_hot (Vds 0.186 V against Vdsat 0.159 V).
     - minor
     - The vcm replica's lower resistor is 24 % longer, which lifts the pairs' sources, and node
       X was moved down to keep the top of the string under vdd. The ac bench prints the least
       tail margin (tail_margin_v), from the pair source nodes of the extracted core and the
       Vdsat of the bias block's tail replica.
     - ac bench, tail_margin_v at every corner
     - Commit c541f28, extracted core: at least 0.072 V (ff_hot) at the five corners and 0.065 V
       (ss_fast_rc) at the crossed corners. In the mismatch samples at ff_hot it falls to
       0.033 V.
   * - F7
     - The high replica's feed is at the edge of triode at ss_cold.
     - minor
     - The feeds are 0.5 um pfets in 10 um fingers at about 1 uA/um, with a Vdsat of 0.08 to
       0.11 V. The ac bench prints vdd less the top of the string (headroom_v) and the least feed
       margin (feed_margin_v).
     - ac bench, headroom_v and feed_margin_v at every corner
     - Commit c541f28, extracted core: headroom 0.292 V at ss_cold and 0.260 V at ss_hot, feed
       margin at least 0.156 V (ss_hot). The plan's 0.15 V plus Vdsat is met at every corner.
   * - C1
     - The locked corners leave out sf and fs, transistors against passives of the other
       extreme, and supply crossed with process and temperature.
     - minor
     - sweeps/crossed.toml adds six corners, and ``make crossed`` runs the ac and the tran bench
       at each of them, outside CI. ff_slow_rc, which missed, and ss_fast_rc, which came within
       0.02 dB, are kept as the corners of signoff/crossed.toml, which CI runs with the ac rows
       at the specification's limits.
     - ``make crossed``; signoff/crossed.toml in CI
     - Commit c541f28, extracted core: every row holds at all six. The least gain range is
       10.85 dB (sf), the least maximum gain 9.22 dB (ss_fast_rc), the worst phase variation
       0.89 deg (ss_fast_rc), the worst step error 0.239 dB (ff_slow_rc), and the range step is
       5.97 to 5.98 dB in ac and tran. The first run, on the first cut's DAC, missed the step
       error at ff_slow_rc (1.06 dB). The table is below and in sweeps/README.md. On the final
       core (commit 28fbf78) every row holds again, with the least maximum gain 8.97 dB
       (ss_fast_rc) and the worst phase variation 0.70 deg (ff_slow_rc).
   * - C2
     - Mismatch is sampled at tt only, while the cold corners hold the lowest resonance and the
       largest step error.
     - minor
     - sweeps/cold_mismatch.toml holds phase variation and step error in the ac bench's 30
       fixed-seed samples at ss_cold and ff_cold, run by ``make cold-mismatch`` outside CI.
     - ``signoff sim signoff/vga.toml ac`` with the 30 samples at every corner (the same
       simulations as ``make cold-mismatch``, which has not been run to its end)
     - Commit c541f28: phase variation at most 0.90 deg at ss_cold and 0.78 deg at ff_cold.
       Step error at most 0.455 dB at ss_cold and 0.782 dB at ff_cold (four samples over
       0.5 dB), as in F3.
   * - M1
     - Magic writes many extracted fingers with drain and source the other way round. ngspice
       gives a finger's intrinsic capacitances in its own frame (drain is the higher node) but
       its junctions capbd and capbs by the netlist's order (a scratch run of one nfet written
       both ways), so a model that took capbd as the drain junction would swap the 1.41 fF and
       0.94 fF junctions of every reversed quad finger between node X and the output.
     - minor
     - The model sums each role's fingers and puts each junction on the node that its terminal
       joins (model/parameters.py), and a test writes one finger both ways round.
     - tests/test_model.py; the model bench at every corner
     - CI run of 5c225be, model bench: phase variation within 0.059 deg of the transistors
       (ff_hot) and maximum gain within 0.29 dB at every corner.
   * - M2
     - Channel noise of 4kT gm (gamma = 1) reads the noise figure 1.7 dB low at tt.
     - minor
     - The model bench simulates one finger of each slice's pair, load and dump device alone at
       its own operating point with .noise at each corner, and scales it by the number of
       fingers. The noise figure is a printed model figure and gates nothing.
     - model bench, nf_db and pair_noise_gamma beside the noise bench's nf_db
     - CI run of 5c225be: pair gamma 1.64 at tt, and the model's noise figure 0.21 to 0.26 dB
       under the noise bench's at every corner (8.34 dB against 8.56 dB at tt, 10.15 dB against
       10.36 dB at ss_hot).
   * - B1
     - The plan holds the output resonance between 2.58 and 2.82 GHz, a 240 MHz window, but the
       tank MIM and the quads' capacitance spread the resonance by 249 MHz over the corners on
       the extracted core, so no MIM meets both ends.
     - minor
     - The floor is kept, because the phase cancellation needs the resonance above the band at
       ss_cold. The top is allowed to reach 2.831 GHz at ff_hot, because what the window
       protected is the phase variation there, which the phase_variation row holds at every
       corner. The budget is closed on that analysis and left out of signoff/pending.
     - ac bench, resonance_ghz and phase_variation at every corner
     - CI run of 48dcbcd: 2.582 GHz at ss_cold, 2.831 GHz at ff_hot, phase variation
       0.85 deg at ff_hot against 3 deg.
   * - B2
     - The plan budgets 11 dB of maximum gain at ss_hot. The DAC rework of F1 lowered node X and
       the load share at code 15, and the extracted core gives 9.76 dB.
     - minor
     - The specification's limit is 8 dB and holds with 1.76 dB to spare. Raising the gain would
       need more tail current against the 9 mW power row or a larger inductor against the
       resonance window of B1, so the budget is closed on the specification's limit and left out
       of signoff/pending.
     - ac bench, max_gain at every corner
     - CI run of 48dcbcd: 9.76 dB at ss_hot.
   * - G1
     - In the low range quad B is hard off while pair B carries the signal, and each node X
       couples about 6.2 fF to its own output through the strips of the drawn quad, so the low
       range led the high range by up to 2.46 deg at code 0 (tt), most of the phase variation.
     - serious
     - Every quad carries a comb of stacked m1 and m2 fingers from xp to outn and from xn to outp
       (5.60 fF extracted, 0.91 of the straight coupling), drawn in layout/core.tcl and described
       in ip/commutator.spice. The tank MIMs went from 9.2 to 8.1 um a side and the taps were
       placed again. Four attempts are recorded in doc/design_notes.md.
     - ac bench, range_gap_deg and phase_var_deg at every corner; the goal on
       spec.phase_variation at 0.64 deg
     - CI run of 2daf4f3: range gap 0.13 to 0.18 deg (2.04 to 2.66 before), phase variation
       0.165 to 0.590 deg (ss_cold), against 0.70 to 0.87 deg before.
   * - G2
     - Single via cuts carried up to 2.5 times the kit's DC rating (one via2 cut for the 1.2 mA
       tail), and DRC and LVS check none of it.
     - serious
     - A table at the top of layout/core.tcl holds the ratings of the kit's technology LEF and the
       worst currents of the five corners plus 10% for the reference tolerance, and the script
       sizes every via array and strap from it. The margin of each DC link is in
       doc/design_notes.md.
     - the table in layout/core.tcl; DRC and LVS of signoff/core.toml
     - Every DC link within its rating at the currents of the final design, the least margin
       1.02 (the via3 cuts that join the vdd trunks) and 1.09 (the vdd and vss trunks).
   * - G3
     - The 8 um high replica made 92% of the span's mismatch, and the worst of 30 samples at
       ff_cold had 0.78 dB of step error.
     - serious
     - The high replica has twice its area (four single 4 um fingers at the same density), paid
       for by trimming voff to 60 uA and the feed reference to 50 uA (H2). The taps were placed
       again on the final core.
     - ac bench, step_error_mismatch at tt in CI; ``make cold-mismatch``; the model's mismatch
       row at tt
     - CI run of 2daf4f3: 0.449 dB worst of 30 at tt. Cold samples on the final design: 0.508 dB
       at ss_cold and 0.510 dB at ff_cold, one sample over 0.5 dB at each (0.453 dB at ff_cold in
       the draw of the previous core). The aim stays open in signoff/pending.
   * - G4
     - Supply power follows iref nearly one to one, and nothing stated a tolerance.
     - serious
     - The channel takes 50 uA with 10% either side. The fixture takes iref as a parameter, and
       signoff/reference.toml holds the ac rows at 45 and 55 uA at tt, ss_hot and ff_cold, ip1db
       and the quad voltage goal at ff_cold with both, and prints the power at both ends from a
       short transient with no tone (bench/power.spice).
     - signoff/reference.toml in CI
     - CI run of 2daf4f3: every row met at both ends. The datasheet's reference current table
       gives the figures.
   * - G5
     - The quad rows had no end dummies, so two of each half's eight load fingers sat at a row
       edge that no dump finger shared.
     - minor
     - One dummy unit at each end of every quad half-row, every terminal on vss and no diffusion
       shared with a signal node, in the layout and in ip/commutator.spice.
     - LVS of signoff/core.toml (45 devices); ac bench
     - CI run of 2daf4f3: core.toml SIGNOFF PASS.
   * - H1
     - A neutraliser moves both ranges: it lowers the resonance and raises the gain, and a full
       one tilts the high range's own curve.
     - serious
     - The comb was sized by a sweep at the five corners on the extracted channel, with the MIM
       retuned in the same loop. 0.91 of the straight coupling with the MIM at 8.1 um holds both
       the gap and the high range's flatness.
     - ac bench, range_gap_deg, phase_var_deg and resonance_ghz at every corner
     - CI run of 2daf4f3: resonance 2.633 GHz at ss_cold and 2.844 GHz at ff_hot, maximum gain
       9.53 dB at ss_hot.
   * - H2
     - Four times the high replica's area could not be paid for within 9 mW.
     - serious
     - Twice the area, with voff at 60 uA (about 28 ns with its filter) and the feed reference
       at 50 uA, a copy of the tail reference branch.
     - tran bench power_mw at tt; the power bench at 45 and 55 uA
     - CI run of 2daf4f3: 8.17 mW at tt with 50 uA. The power bench gives 7.34 and 8.93 mW at 45
       and 55 uA.
   * - H3
     - The quads cause about half of the step error under mismatch, so a DAC fix alone cannot
       hold 0.5 dB at ff_cold.
     - serious
     - Split by block at ff_cold after the replica change: quads alone 0.469 dB, DAC alone
       0.430 dB. The model estimates that twice the quad area moves the worst of 1,000 seeds at
       ff_cold only from 0.830 to 0.775 dB, so the quads were left as they are. The model's row
       stays at tt.
     - ``make cold-mismatch`` and the split by block, recorded in doc/design_notes.md
     - As G3.
   * - H4
     - The added rows would take CI far past 30 minutes, with tran and p1db the long runs.
     - serious
     - tran runs 400 ns at a 15 ps step with its first setting taken from the operating point.
       p1db stops at the first level 1.1 dB into compression and steps at 8 ps at most. The
       reference tolerance runs ac without samples and p1db at ff_cold only.
     - CI wall time, recorded; the CPU table below
     - Each figure moves by at most 0.016 dB or 1.4 mV against the longer benches. CI run of
       2daf4f3: see the CPU table.
   * - Q1
     - With the reference 10% high at ff_cold, compression moves past -13 dBm, the quad voltages
       are read up to -11 dBm, and the load device of the hard-off quad D saw 2.001 V from drain
       to source against the 1.95 V goal. A higher voff did not help, because the gate-drain
       voltage was not the limit.
     - minor
     - The dump gate of a hard-off quad sits at vdd instead of the top tap, so its node X is
       about 0.6 V higher. The neutraliser was lengthened to keep the gap.
     - p1db bench at ff_cold_iref55, goal spec.quad_voltage of signoff/reference.toml
     - CI run of 2daf4f3: 1.941 V at 55 uA and 1.867 V at 50 uA, now a load device of quad B.
   * - T1
     - The tran bench's code_settle_db (the high range code 0 window's first 20 ns against its
       last 20 ns, 100 to 150 ns after the code edge) reads about 0.06 dB at the cold corners,
       against the plan's 0.05 dB within about 120 ns (R14).
     - minor
     - None yet. The gate lines settle with a time constant of about 21 ns (string, switches and
       filters together, a scratch deck of the gate difference after the same edge with no
       tone), so the error is near 0.05 dB exactly at 120 ns. The transient gain range still
       holds 2.9 dB over its limit. Listed in signoff/pending.
     - tran bench, code_settle_db; a scratch copy of the tran deck read in 12-cycle windows
     - CI run of 2daf4f3: code_settle_db 0.062 dB at ss_cold and 0.069 dB at ff_cold, 0.016 dB
       at tt. A scratch run on the same design gives the gain 120 ns after the code edge
       0.048 dB (ss_cold), 0.054 dB (ff_cold) and 0.010 dB (tt) above its settled value.
   * - K1
     - Once the bias and the DAC are extracted their devices are renumbered, so the ac bench's
       probes of the tail replica's and the feeds' Vds and Vdsat would stop the run.
     - minor
     - The bench reads each margin from a copy of the device outside the channel, whose gate and
       drain follow the real nodes through voltage-controlled sources that load nothing.
     - ac bench, tail_margin_v and feed_margin_v at every corner
     - At tt 0.119 V and 0.348 V, against 0.121 V and 0.348 V read from the schematic devices.
       CI run of bbe577a: least tail margin 0.072 V at ff_hot, least feed margin 0.149 V at
       ss_hot.
   * - K2
     - The model's planted fault patched only ip/dac.spice, so with the DAC simulated from its
       layout it no longer reached the model and the fault check failed.
     - serious
     - The patch ties three high replica fingers off as dummies in the layout and the schematic
       alike, so LVS still matches, and its build is ``make layout-dac``.
     - signoff/vga.toml faults
     - CI run of bbe577a: 5.50 dB of model step error at tt with the fault, caught.
   * - K3
     - The model stopped with a KeyError on the extracted string, whose resistors Magic writes as
       res_high_po_5p73 with no w.
     - minor
     - The width is taken from the model name where w is missing, with a known-answer test and a
       test that a resistor with no width fails.
     - model bench; tests/test_model.py
     - CI run of bbe577a: the model bench runs at the five corners, model_agreement 0.019 deg at
       worst.
   * - K4
     - The drawn low replica (twenty single fingers) moves the span about 2% from the schematic's
       one 20-finger instance at the cold corners, the wrong way at both, and the step error rises
       from 0.187 to 0.251 dB at ss_cold and from 0.186 to 0.282 dB at ff_cold, over the plan's
       0.25 dB budget.
     - serious
     - The taps were placed again on the extracted channel, which gained only tt, and the
       schematic now writes the low replica as twenty instances. The density ratio was not chosen
       again. Listed in signoff/pending as step_error_budget.
     - ac bench, step_error at every corner
     - CI run of bbe577a: 0.080 dB at tt, 0.251 dB at ss_cold, 0.285 dB at ff_cold, against the
       specification's 0.5 dB.
   * - K5
     - The device census allowed extracted wiring capacitors only inside the core, so it failed on
       the drawn DAC and bias at the end of the CI run of 54740fa.
     - minor
     - The census allows them in every drawn block (bias, core, dac) and still fails a wiring
       capacitor elsewhere, with test cases for both.
     - the census in ``make test``; tests/test_census.py
     - CI run of bbe577a: every bench's netlist passes the census.
   * - K6
     - The extracted DAC doubles the time of every bench (418 MOSFETs, one a finger, where the
       schematic had about 250 instances), and the first whole run took 36.5 minutes of wall time
       and 217 CPU-min, over the 30 minutes planned.
     - serious
     - Every deck but the noise bench's solves with KLU, which gives the same figures a quarter
       faster. Drawing the feeds with 20 um fingers would have cut 79 devices, but moved them out
       of the model bin of their mirror diode and raised the step error to 0.31 dB at ss_cold,
       so the 10 um fingers stay.
     - CI wall time and CPU, printed by ``.ci/run``; the CPU table below
     - CI run of bbe577a: 21 minutes 33 seconds, 123.9 CPU-min on 8 cores. CI run of 1358dff,
       the same work and the same values.csv: 28 minutes 5 seconds and 163.0 CPU-min as
       ``.ci/run`` printed, every run about a third slower on the same machine.
   * - K7
     - With iref at zero the string, node X and the bias lines float at levels set by leakage,
       which move with the corner (the string from 0.21 V at ss_hot to 1.65 V at ff_hot). The
       1 mV settle test of wake-up sits near ngspice's default tolerance on a 1.4 V line.
     - minor
     - None needed for the levels: no quad device sees more than vdd while powered down and
       wake-up meets its limit from each. The wake bench tightens reltol, vntol and abstol until
       the settled values no longer move.
     - wake bench at every corner, rows wake_up and powerdown_current
     - CI run of bbe577a: wake-up 291 to 410 ns (ss_cold), powered-down supply 0.0015 to 0.84 uA
       (ff_hot), worst quad device voltage powered down 1.9 V. At tt the tightened tolerances
       moved wake-up from 348.14 to 348.50 ns and a tighter set again by 0.04 ns.

   * - I1
     - The five locked corners did not bound the phase variation. The grid of all 80 crossings
       (``make grid`` on commit ca001e4) gave 0.901 deg at ff_1v7_hot_rhigh_chigh and
       fs_1v7_cold_rhigh_chigh, with 20 crossings over the 0.64 deg goal, every one of the worst
       eight with the MIM capacitors high.
     - serious
     - The tank takes its capacitance from the devices and the wiring: 18 nH at Q 8, the kit's
       smallest MIM (2 um) and de-Q halves of 4.5 um, so the cap corner moves a crossing by at
       most 0.03 deg. signoff/crossed.toml holds the four worst crossings of the grid (phase
       variation, maximum gain, step error) with a 0.64 deg goal on the phase variation.
     - ``make grid``, recorded in sweeps/README.md; signoff/crossed.toml in CI
     - ``make grid`` on the final channel (commit e51e204): at most 0.635 deg of phase variation
       over the 80 crossings (ff_1v7_cold_rhigh_chigh), every row of the specification held.
       CI run of 6bc4df1: crossed.toml ``SIGNOFF PASS`` with the goal met.
   * - I2
     - The noise figure's stretch row missed at ss_hot (10.37 dB) and was not on the pending list.
     - serious
     - Listed in signoff/pending at once. The noise bench splits the output noise by device and
       group (input pairs 69% at ss_hot). Three recorded attempts: 7.5% more tail current
       (10.25 dB), 20 um pairs with the bias replicas widened, and 20 um pairs drawn with the tails
       trimmed (9.81 dB, every corner under 10 dB). The last one raised the phase variation on the
       grid's worst crossing to 0.713 deg with the new tank, so the 16 um pairs stay and the row
       stays pending with its best figure.
     - noise bench at every corner, share of each group printed; signoff/pending
     - CI run of 6bc4df1: 10.41 dB at ss_hot, 6.78 to 9.49 dB at the other corners; listed in
       signoff/pending.
   * - I3
     - The model's mismatch spread was narrower than the transistors' (worst of 100 seeds 0.33 dB
       at tt against 0.45 and 0.56 dB in two draws of 30 samples).
     - serious
     - The model left out the replicas' feed chain, mostly the feed reference in the bias (2.3 mV
       of the transistors' span sigma); the kit gives threshold mismatch only. The model now solves
       the feed chain from each device's gm and gds, and the feed reference is drawn as four
       copies of the tail reference with a 40-finger diode, which halves its share. The model
       bench prints the spread of span, gain range and step error, and a goal holds its gain range
       sigma within 20% of the transistors' pooled sigma from three draws of 30.
     - model bench, gain-range sigma with its goal; ``make mismatch-draws``, recorded in
       sweeps/README.md
     - Transistors, ``make mismatch-draws`` on commit 5cd5bf4: gain range sigma 0.196 dB and worst
       step error 0.334 dB over 90 samples, every sample within 0.5 dB. Model bench at tt in the
       CI run of 6bc4df1: 0.248 dB, over the goal's 0.235 dB and listed in signoff/pending; worst
       step error of its 100 seeds 0.429 dB.
   * - I4
     - CI's first line installed packages into whichever python3 came first, which Debian's own
       refuses.
     - minor
     - .ci/run makes build/venv (installing python3-venv where the venv module is missing),
       installs scipy, matplotlib and pytest into it and puts it first on PATH for every step.
     - .ci/run on a clean clone with an empty HOME
     - CI run of 6bc4df1 on a clean clone with an empty HOME: the venv is built and every Python
       step runs from it.
   * - I5
     - The neutraliser's comment gave the comb of an earlier attempt.
     - minor
     - ip/commutator.spice gives the drawn comb: 14 fingers, 1.95 um of overlap, 5.60 fF.
     - reading
     - The comment reads as layout/core.tcl draws it.
   * - I6
     - CI's time depends on the machine, and a 2-core machine of the slow kind would take over an
       hour.
     - serious
     - .ci/run prints the CPU minutes of each sign-off configuration and of the whole run beside
       its wall time. The CPU table below is in CPU minutes, scaled to the machine where the model
       bench at tt takes 70 s. The grid, the mismatch draws and the older sweeps are make targets
       with recorded results.
     - the CPU lines of ``.ci/run``
     - CI run of 6bc4df1: 28 minutes 18 seconds and 164.6 CPU-min on 8 cores, where the model
       bench at tt takes 238 s of CPU, so about 48 CPU-min scaled to the machine where it takes
       70 s.
   * - I7
     - A range change with a code change passed through a deep null: -40.4 dBV at tt, 10.8 dB under
       the high range code 0 level it left, and -55 dBV at ff_cold.
     - minor
     - Two causes added up: quad B left within a few ns while quad A's lines moved through the
       string, and quad D's filter capacitors, charged to the hard-off levels, shared their charge
       with quad A's through the common buses. The DAC now holds a range change for about 35 ns
       (an RC of four res_high_po pieces and a MIM): quad B stays on the code lines meanwhile, and
       the quad that enters or leaves is parked with its two lines shorted. The tran bench prints
       range_dip_db.
     - tran bench at every corner, range_dip_db
     - CI run of 6bc4df1: range_dip_db 0.006 to 0.044 dB over the corners (10.8 dB at tt
       before). A scratch deck of the other direction gave at most 0.95 dB (ss_cold), against
       34.7 dB at ff_cold before (doc/design_notes.md, Range change).
   * - I8
     - The README's results had moved to line 147, behind the design, the layout and the model.
     - minor
     - The README opens with what the IP is, its diagram and its results table, which
       ``make datasheet`` fills from the run it names; the long explanations live in the
       datasheet and the design notes.
     - reading
     - README.md as committed.

   * - J1
     - The noise figure aim of the plan could not be met: one pair carries the signal where the
       channel has two on the same source, so F - 1 is at least twice the channel's (11.3 dB at
       tt, 13.2 dB at ss_hot from the channel's extracted figures), before the Q quad's own noise
       at w = 0.
     - serious
     - The aim is 14 dB at tt and 16.5 dB at every corner. The pair is the channel's 16 um pair.
     - vips_noise at every corner
     - CI run of 01cb762: 16.14 dB at tt, 15.38 (ss_cold), 18.55 (ss_hot), 13.76 (ff_cold) and
       16.68 dB (ff_hot). Both noise rows stand in signoff/pending; the noise is not yet split by
       device.
   * - J2
     - A shared tank cannot cancel one path's splitting term without moving the other path as
       much: the quad devices sit in moderate inversion, and node X's conductance falls with the
       weight.
     - serious
     - The tank's slope was swept against both figures (``make vips-trade``) and the point with
       the least gain-dependent phase that keeps 1 dB of gain at every corner was kept (6 um MIM,
       the channel's de-Q resistor, 2.72 GHz at tt). Wider quads (48 um) held node X's
       conductance 2.5 points closer for a third more node capacitance and were not kept.
     - vips_ac at every corner; ``make vips-core`` and ``make vips-trade``, recorded in
       doc/design_notes.md
     - CI run of 01cb762: gain-dependent phase 0.81 to 1.31 deg and crosstalk 0.94 to 1.25 dB and
       0.92 to 2.14 deg over the corners; node X's conductance falls 12 to 15% from w = 0 to 0.9
       (``make vips-core``). The crosstalk in dB does not come from the tank: each quad device's
       output conductance reaches the opposite output through node X by a share that depends on
       the path's weight. All four rows stand in signoff/pending.
   * - J3
     - A trim whose step follows the span does not hold over temperature.
     - serious
     - The trim current is a mirror of the reference through a 0.9 um long pfet on vfeed, and it
       runs through res_high_po, so the step follows iref and the sheet. The codes are found once
       at 27 C and read again at -40 and 85 C and at 1.7 and 1.9 V (``make vips-trim``).
     - ``make vips-dac-temperature``; ``make vips-trim``, recorded in sweeps/README.md
     - Trim step at tt 0.505, 0.509 and 0.507 mV at -40, 27 and 85 C, and 0.500 and 0.518 mV at
       1.7 and 1.9 V (``make vips-dac-temperature``). The search on five mismatch samples (``make vips-trim``, sweeps/README.md): the
       lowest level's axis phase from the residual weight is 2.14 to 3.71 deg before the search
       and 0.16 to 0.35 deg after it, worst over -40 to 85 C and 1.7 to 1.9 V.
   * - J4
     - The interpolator's benches would overrun CI's CPU budget.
     - serious
     - CI runs all 128 states and the crosstalk setting at tt, and at the other corners the top
       level's 32 states, the crosstalk setting and phases 0, 4 and 8 of the lower levels. The
       transient bench reads four states in 140 ns. The samples, the trim search and the sweeps
       are make targets.
     - the CPU lines of ``.ci/run``
     - CI run of 01cb762: signoff/vips.toml took 76.8 CPU-min of the run's 260.3, about 19.5
       CPU-min scaled to the machine where the model bench at tt takes 70 s (the CPU table
       below), and the whole run about 66 CPU-min scaled.
   * - J5
     - The supply power would miss 6 mW.
     - serious
     - The high replica has two fingers at 300 uA.
     - vips_tran power at tt
     - CI run of 01cb762: 6.36 mW at tt, in signoff/pending. The channel's bias block sinks a fixed
       0.83 mA from vx_rep, so the DAC's push into it does not change the supply current, and the
       smaller replica saves nothing. The DAC pushes 0.65 mA (a ballast copy of vfeed included)
       so that vx_rep and node X sit where the pairs stay saturated.
   * - J6
     - The level count was off by one.
     - minor
     - 32 nonzero levels and zero: the decoder's sel1 to sel32 and sel0, and 65 taps on the string.
     - reading; the decoder's testbench over all 128 inputs
     - rtl/vips_decoder.sv and ip/vips_dac.spice as committed; the testbench reports no failure.
   * - S1
     - ip/bias.spice claimed a range change settles within about 30 ns, voff's time constant alone.
     - minor
     - Claim withdrawn; the datasheet's range-change paragraph gives the settling.
     - tran bench, code_settle_db
     - CI run of 6bc4df1; figure in the datasheet.

Crossed corners
---------------

Each crossing below was run once with ``make crossed JOBS=8`` at commit c541f28 (ac bench, then
tran bench, extracted core). The ac figures are at 2.44 GHz except the maximum gain (least over
the band) and the phase variation (worst in band). Every row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, vdd, temperature, res, cap
     - Resonance (GHz)
     - Phase variation (deg)
     - Maximum gain (dB)
     - Gain range (dB)
     - Step error (dB)
     - Range step, ac and tran (dB)
     - Power (mW)
   * - sf
     - sf, 1.8 V, 27 C, typical, typical
     - 2.727
     - 0.80
     - 12.00
     - 10.85
     - 0.226
     - 5.981, 5.983
     - 7.78
   * - fs
     - fs, 1.8 V, 27 C, typical, typical
     - 2.677
     - 0.80
     - 12.46
     - 11.27
     - 0.051
     - 5.980, 5.979
     - 7.96
   * - ss_fast_rc
     - ss, 1.7 V, 85 C, low, low
     - 2.800
     - 0.89
     - 9.22
     - 11.07
     - 0.084
     - 5.980, 5.982
     - 7.45
   * - ff_slow_rc
     - ff, 1.9 V, -40 C, high, high
     - 2.610
     - 0.74
     - 15.29
     - 11.75
     - 0.239
     - 5.980, 5.972
     - 8.38
   * - ff_hot_1v7
     - ff, 1.7 V, 85 C, low, low
     - 2.823
     - 0.87
     - 10.25
     - 11.00
     - 0.223
     - 5.978, 5.981
     - 7.46
   * - ss_cold_1v9
     - ss, 1.9 V, -40 C, high, high
     - 2.587
     - 0.81
     - 14.35
     - 11.14
     - 0.133
     - 5.981, 5.979
     - 8.31

CPU time of a CI run
--------------------

``.ci/run`` prints the CPU minutes (user and system time of everything it ran) of each sign-off
configuration and of the whole run beside its wall time. The table is the CI run of 01cb762 on a
clean clone with an empty HOME, on 8 cores: 45 minutes 31 seconds of wall time and 260.3 CPU-min,
the first 9 minutes beside a two-process trim search. On the same machine, right after it, the
model bench at tt took 275 s of CPU alone, so the run would take about 66 CPU-min on a machine
where the model bench at tt takes 70 s, under the 70 CPU-min planned there. The interpolator's
benches are each run's time from its command file to its last file, one ngspice thread a run,
scaled to the 76.8 CPU-min that ``.ci/run`` printed for the configuration.

.. list-table::
   :header-rows: 1
   :widths: 40 10 16 16

   * - Part
     - Runs
     - CPU-min here
     - Scaled to the 70 s machine
   * - vga, whole configuration with its two faults
     - 66
     - 159.7
     - 40.6
   * - vips: vips_ac, 128 states and the crosstalk setting at tt, 42 settings at each other corner
     - 5
     - about 28
     - about 7
   * - vips: vips_tran, 140 ns at 5 corners
     - 5
     - about 29
     - about 7.5
   * - vips: vips_p1db, 5 corners
     - 5
     - about 16.5
     - about 4
   * - vips: vips_noise, 5 corners, and the decoder's testbench
     - 6
     - about 3.5
     - about 1
   * - vips, whole configuration as printed
     - 21
     - 76.8
     - 19.5
   * - reference: ac at 6 corners, p1db at 2, power at 2
     - 10
     - 13.1
     - 3.3
   * - crossed: ac at the grid's 4 worst crossings
     - 4
     - 4.4
     - 1.1
   * - dac, core and bias: DRC, LVS, extraction, their own rows and the two layout faults
     -
     - 3.4
     - 0.9
   * - venv, build (decoder included), pytest and the census
     -
     - 2.9
     - 0.7
   * - Total, as printed
     -
     - 260.3
     - 66.1

The CI run of 6bc4df1, before the interpolator, took 28 minutes 18 seconds and 164.6 CPU-min on
the same machine on a day when its model bench at tt took 238 s, about 48 CPU-min scaled; its vga
configuration took 142.2 CPU-min there (ac with samples about 55, tran about 42, model about 22,
p1db about 10, wake and noise about 3, the two faults about 10). The grid (80 ac runs, about 130
CPU-min), the three mismatch draws (93 ac runs), the interpolator's trim search (about 42 CPU-min)
and the older sweeps are make targets outside CI, recorded in sweeps/README.md.
