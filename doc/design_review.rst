Design review
=============

The plan of the channel was reviewed before design work by working concrete cases through it,
and a second set of cases was raised later against the plan and the specification. Each finding
is listed with its failing case, severity, the fix and the run that covers it. Unless a row says
otherwise, the measured figures come from the whole ``signoff run signoff/vga.toml`` that
``.ci/run`` made on a clean clone of commit 4a836d2 on 2026-12-20, on the schematic with
estimated wire loads.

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
     - 0.008 dB at tt, 0.16 at ss_cold, 0.32 at ss_hot, 0.22 at ff_hot. ff_cold gives 0.83 dB,
       which misses the 0.5 dB limit and is listed in signoff/pending.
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
     - 13 minutes 15 seconds on 8 cores, 72 CPU-minutes, with no faults and no layout yet.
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
     - Not exercised yet, because the core is not drawn and has no configuration of its own.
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
     - 0.178 V at ss_cold and 0.152 V at ss_hot, against the budget of 0.15 V plus the feed's
       Vdsat of about 0.14 V. The feed stays saturated, but the budget is not met and is listed
       in signoff/pending.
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
   * - F2
     - Layout capacitance moves the resonance into the band. With 30 fF more on each output the
       resonance falls to 2.436 GHz at ss_cold, and the schematic already missed the 2.58 GHz
       budget there (2.546 GHz).
     - serious
     - The wire loads of outp, outn and the six X nodes were estimated from a floorplan of the
       core (25 fF and 12 fF, doc/design_notes.md), and the tank MIMs were trimmed from 9.4 um
       to 9.05 um a side, so the resonance sits at 2.705 GHz at tt. Each MIM can give up about
       160 fF when the extracted core is retuned.
     - ac bench, resonance_ghz, phase_var_deg and max_gain_db at the five corners; the extracted
       core is not drawn yet
     - ``signoff sim signoff/vga.toml ac --samples 0`` at the five corners on the schematic:
       2.583 GHz and 0.83 deg at ss_cold, 11.61 dB maximum gain at ss_hot. The cap-low end is
       2.842 GHz at ff_hot against the plan's 2.82 GHz, with 11.34 dB of maximum gain, and is
       listed in signoff/pending.
   * - F5
     - The quad device voltages were read at -15 dBm, below the compression point of -13.4 dBm
       at ff_cold.
     - minor
     - The p1db bench keeps the quad nodes at every input level and reads the worst device
       voltage over the levels up to the first one at or past the measured compression point.
       It prints that level as quad_level_dbm.
     - p1db bench, quad_vmax_v and the goal on spec.quad_voltage; tests/test_figures.py,
       test_quad_vmax_stops_at_compression_level
     - ``signoff sim signoff/vga.toml p1db --samples 0`` on the schematic: 1.881 V read up to
       -13 dBm at ff_cold (ip1db -13.45 dBm) and 1.736 V up to -11 dBm at ff_hot (ip1db
       -11.43 dBm), both under the 1.95 V goal.
   * - F8
     - The noise figure counts the mixer load's 10 kohm gate bias resistors, so it reads a little
       high.
     - minor
     - Written beside the figure in bench/noise.spice and in the README. The load stays as it
       is, because it is the next stage that the specification asks the bench to present.
     - the noise bench's notes
     - The resistors make 0.7 % of the output noise at 2.44 GHz at tt, about 0.03 dB of nf_db
       (noise bench at tt on the schematic, 7.85 dB, split by device in a copy of its deck).
   * - F4
     - The range change settles slowly, and the tran bench measured no low-range window.
     - minor
     - The bench part: the low range now lasts 200 ns, and the tran bench prints the range step
       in transient (range_step_db) and the settling of the low-range window (range_settle_db,
       the gain over its first 20 ns against its last 20 ns, with the window opening 100 ns
       after the range edge). The stiff voff line is part of the bias rework.
     - tran bench; tests/test_figures.py, test_tran_range_step_sign and
       test_tran_settling_early_against_late
     - ``signoff sim signoff/vga.toml tran --samples 0`` at tt on the schematic: range step
       6.023 dB and settling -0.074 dB, so the low range gain still rises by 0.07 dB after
       100 ns. The crossed corners give -0.04 to -0.15 dB (sweeps/README.md).
   * - C1
     - The locked corners leave out sf and fs, transistors against passives of the other
       extreme, and supply crossed with process and temperature.
     - minor
     - sweeps/crossed.toml adds six corners, and ``make crossed`` runs the ac and the tran bench
       at each of them, outside CI.
     - ``make crossed``
     - On the schematic at commit 47ba25b the channel works at all six, and every row holds but
       the step error at ff_slow_rc (1.06 dB), which waits for the DAC rework. The table is in
       sweeps/README.md.
   * - C2
     - Mismatch is sampled at tt only, while the cold corners hold the lowest resonance and the
       largest step error.
     - minor
     - sweeps/cold_mismatch.toml holds phase variation and step error in the ac bench's 30
       fixed-seed samples at ss_cold and ff_cold, run by ``make cold-mismatch`` outside CI.
     - ``make cold-mismatch``
     - Not run yet.
