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
