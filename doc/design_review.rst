Design review
=============

Each row is a case worked through the plan by reading, against the requirements alone, that could be shown to fail.
Beside it stand the fix that went into the plan or the design and the test or run that now covers it. Severity says
what the case would have cost.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Ratio after trim at fast cold and slow hot, worst of ten samples. With 1 by 0.5 um fingers the PMOS
       mismatch (2.2 mV um) gives an untrimmed ratio sigma of 0.7 to 0.9%. Trimmed at 27 C, gm/Id moves about
       15% at -20 C and 85 C and leaves 0.53 to 0.6% in all.
     - blocks a row
     - 2 by 1 um fingers, four times the area, so sigma is about 0.35% and the residual about 0.12%.
     - ``trim`` bench, every corner, ten samples, printing each sample's untrimmed and trimmed error at typical
       beside the corner's.
   * - DR-2
     - Trim span. 792/396/47/5 fingers reach only +4.89% at code 63.
     - blocks a row
     - 760/380/45/5 fingers, LSB 0.164%, span -5.26% to +5.10%.
     - ``trim_span`` bench, LG current at codes 0, 32 and 63.
   * - DR-3
     - An uncascoded 100 uA HG replica (about 10 uS) turns Zf into Zf in parallel with 2/g, HG drops about 1%
       against LG and moves 0.1 to 0.2% over corners after trim.
     - eats a margin
     - Cascoded replica sinks on their own bias (VCN).
     - ``conductance`` bench, small-signal conductance at each shaper input, every corner.
   * - DR-4
     - An uncascoded mirror diode swings 0.23 to 0.34 V of Vsd apart from the outputs during the pulse and
       compresses the mirror 2 to 7% at 50 pC on the slow corners.
     - blocks a row
     - Low-voltage cascode mirror, the diode cascoded too, cascodes at a quarter of the finger density.
     - ``mirror_sweep`` bench (0.2 to 2.75 mA, change of LG over diode gain) and the headroom probes of the
       ``linearity`` bench.
   * - DR-5
     - HG noise at slow hot, recomputed with the shaper's wideband noise and both feedback resistors: 2.8 to
       3.2 fC against 3.0.
     - blocks a row
     - 4 pF across each shaper's outputs, VG filtered, conveyor sink and HG replica degenerated.
     - ``noise`` bench at slow hot, 1 kHz to 10 GHz, printing the band and the largest sources; ``stability``
       bench with the added capacitor.
   * - DR-6
     - At 250 Ohm input resistance IN falls about 0.2 V at 50 pC, and at slow cold the sink leaves saturation.
     - eats a margin
     - Conveyor W/L about 850.
     - ``linearity`` bench printing the least IN and DRAIN and the Vds of the conveyor and sink at 50 pC.
   * - DR-7
     - The LG peak at 0.2 pC is 1.29 mV and the flatness row is 3.9 uV on it, finer than the planned accuracy.
     - blocks a row
     - reltol 1e-6, vntol 1e-9, a fixed step, each peak against its own baseline.
     - ``flatness`` bench repeats the 0.2 pC pulse at ten times tighter tolerance (``tight_shift_pct``);
       ``test_small_pulse_on_pedestal``.
   * - DR-8
     - A start-up branch that never turns off lets the core settle to a wrong current, and a row on settling
       time alone still passes.
     - blocks a row
     - ``start_us`` is taken against the operating point, and the run is void if the start-up branch still
       conducts or a node is off at 2 us.
     - ``startup`` bench, every corner, and a planted start-up fault.
   * - DR-9
     - The trim bench as planned runs about 400 whole-channel transients.
     - blocks the CI time
     - Five transients a run, each stopped 100 ns after its last pulse.
     - The ``trim`` bench prints ``trim_seconds``; the README records the run's times.
   * - DR-10
     - On a tester a single LG reading carries about 0.5% of noise and the code scatters by 1.5 to 4 LSB.
     - eats the trim budget
     - Average N pulses a reading, verify the code and both neighbours and keep the best.
     - ``test_noisy_readings_averaged_over_256_pulses_land_within_one_lsb``.
   * - DR-11
     - The planned M-2M trim divider at 4 pC. The feed rests at 1.3 uA and each ladder node carries about 40 fF, so
       the low bits lag the pulse. A scratch simulation of the ladder at typical kept 0.66 of bit 0's share at the
       peak and made the code 31 to 32 step 0.65% (four LSB) instead of 0.164%. The case held.
     - blocks a row
     - Five whole fingers split by 64 identical cascode units switched in binary groups, so the split node settles
       like a finger's own cascode.
     - ``trim_step`` bench, code 31 to 32 at the peak of a 4 pC pulse, every corner (row ``trim_step_at_peak``).

DR-1 to DR-10 come from the first review of the plan and DR-11 from a second one. Each was entered here after the
shortest run that shows it, where its part exists.
