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
   * - DR-12
     - The shaper inputs followed the output at half the differential swing, because the CMFB held the output
       common mode and the signal enters INP alone. Every capacitance on an input node took charge from the
       pulse: 1 pF on either input moved the untrimmed ratio by 4.3% at typical, so the ratio rested on the two
       input capacitances agreeing within 0.02 pF at every corner and in the layout.
     - blocks a row
     - The CMFB senses INP and INN against VCM, which moved to 0.54 VDD so that OUTN keeps its NMOS side
       saturated while it carries the whole swing. The sense degeneration went from 20 to 10 kOhm and the CM load
       to 1.3 pF. The candidates are compared in ``doc/shaper-input-common-mode.md``.
     - ``input_cap`` bench, own row ``input_cap_ratio_shift`` (1 pF on either input moves the untrimmed ratio by
       at most 0.5%), every corner.
   * - DR-13
     - Trimmed ratio at slow hot, -0.58% on one sample of forty.
     - blocks a row
     - DR-12 removed the HG shaper's dynamic compression at slow hot. Worst sample of forty -0.18 to +0.34% on
       the schematic and -0.19 to +0.37% (worst at slow cold) on the drawn conveyor, replica, mirror and trim.
     - ``trim`` bench, ten samples at every corner, on the schematic and on the extracted core.
   * - DR-14
     - HG noise 3.62 fC at slow hot. The mirror gave 6.3 of 13.1 fC^2 and follows the standing current.
     - blocks a row
     - Standing current halved to 100 uA, the shaper's bias lines (IBIAS, vbp, vtail) filtered by rsil and
       cap_cmim, and the CM sense degeneration halved. The sweep of standing current and finger size is in
       ``doc/noise-sweep.md``. 2.91 fC on the schematic, 3.27 fC on the drawn core, which stays pending.
     - ``noise`` bench at slow hot, printing the largest sources.
   * - DR-15
     - HG full scale at typical 0.2834 V against 0.28 V, and 0.2775 V with every mirror finger as its own
       device.
     - blocks a row on the extracted core
     - DR-12 returned the charge that the input nodes took. The mirror keeps its 2u/1u fingers for matching.
       0.290 V on the schematic and 0.291 V on the drawn core at typical.
     - ``channel`` bench at typical, on the schematic and with the drawn cells.
   * - DR-16
     - Magic extracts every gate stripe: the drawn mirror alone has 3060 devices against 8 schematic
       instances, and a whole-channel run on such a netlist takes many times the schematic's CPU.
     - blocks the CI time
     - ``layout/merge.py`` merges the parallel fingers of Magic's netlist, keeping every junction and wire
       capacitance, and every drawn cell is simulated from that netlist (``extracted``). The trim bench steps at
       1 ns instead of 0.1 ns, reuses its verify readings at typical, runs its search and verify in one ngspice
       process and settles for shorter times, where each change moved no ratio by more than 0.02%.
     - ``signoff/mirror.toml`` (LVS of the merged netlist); the trim bench prints ``trim_seconds`` and
       ``trim_cpu_seconds``; the README records the CI time (8.9 minutes for the ``.ci/run`` of 8539b59).
   * - DR-17
     - LVS is judged per listed cell, so the trim's five feed fingers could not sit in the mirror's array while
       they belonged to the trim cell.
     - blocks LVS
     - The five fingers moved into the mirror behind a new port FEED; the trim keeps the split units, switches
       and buffers.
     - LVS of the mirror (``signoff/mirror.toml``); ``trim_span`` and ``channel`` gave the same figures before and
       after the move.
   * - DR-18
     - 0.1 Ohm of source-feed difference between diode and a copy moves that copy by 0.1%, and a
       capacitance-only extraction does not see it.
     - eats a margin
     - VDD feeds the array from both sides and over every gap between units, symmetric about both axes.
     - One extraction of the mirror with ``parasitics = "rc"`` outside CI: the ratio drift moved by 0.0015% or
       less at typical, slow hot and fast cold (``doc/layout.md``).
   * - DR-19
     - No DC operating point for the whole channel at slow cold, so two benches ran from ngspice's transient
       fallback.
     - reliability for the user
     - The trim's cascode gates float while a supply is stepped from zero, so each gets a long-channel
       bleeder to VCP. PSP devices of several hundred fingers stall gmin stepping, so the mirror is written as
       parallel devices of at most 38 fingers, and so is its merged extraction. The flatness bench, whose
       operating point is solved at code 32 and reltol 1e-6, steps gmin by factors of 3.
     - The whole run, with no transient-fallback note (``doc/failures/channel-operating-point.md``).
   * - DR-20
     - Start-up was judged on the core current alone, and VCP settled in 3.3 us at slow hot.
     - makes a row untrue
     - ``start_us`` is the time after which every bias line (VCM, VG, VBN, VCN, VCP, DUMP, IBHG, IBLG), the core
       current and each output's common mode and pedestal stay within 2 mV (1% for the core) of the reference
       channel. The VCP divider runs at four times the current, and the VCM and VBN filters are faster.
     - ``startup`` bench, every corner, printing the line that settles last.
   * - DR-21
     - At 50 pC the HG input rises, the HG mirror cascodes leave saturation and lift VCP, and HG recovers late.
     - eats the linearity margin, user-visible
     - Partly. The VCP generator of DR-24 carries 50 pF, so VCP now moves by 34 to 40 mV instead of 150 to
       167 mV, but HG still needs 98 to 231 ns. An input clamp needs a trigger that the LG full-scale pulse does
       not trip, because at slow hot the HG input has only about 70 mV above VCM before the mirror cascodes leave
       saturation.
     - ``linearity`` bench prints ``vcp_excursion_mv`` and ``hg_recovery_ns``; the case is listed in
       ``signoff/pending``.
   * - DR-22
     - CM loop gain 13 to 17 dB, so the HG output common mode rose 40 mV at full scale.
     - user-visible
     - With the CMFB on the inputs the output common mode follows the signal by design (OUTP at VCM, OUTN
       carrying the swing), and the loop now holds the inputs. Its gain is 20 to 22 dB at 10 Hz and 12 to
       16 dB at 5 MHz.
     - ``stability`` bench prints the CM loop gain at 10 Hz and 5 MHz for both shapers.
   * - DR-23
     - Ratio flatness 0.41% on the drawn core (0.58% with the drawn trim) against 0.3%. The bench fixture raised
       the trim pins 10 ns into the run, so the 0.2 pC pulse sat on a baseline still settling, and the LG track
       ran beside VCP, which dips 1 to 14 mV with each pulse: LG took 50 fF of it against HG's 140 fF, out of
       proportion to their fingers.
     - blocks a row on the extracted core
     - The trim pins are static from the operating point on, and the HG and LG tracks of the mirror changed
       places, so LG now couples 9.6 fF to VCP and HG 454 fF. 0.141% on the drawn core.
     - ``flatness`` bench at typical on the extracted core; the runs on copies of the merged netlist are in the
       failure note on the mirror array.
   * - DR-24
     - Mirror compression 1.03% at fast cold against the project's 0.2%. VDD - VCP came from a share of VDD,
       which left fast parts outside the cascode window at rest.
     - eats the linearity margin
     - VCP from a Vsg multiplier of rsil and rppd fed from the core, 50 pF on VCP. The compression is 0.05 to
       0.18%, and the LG linearity at fast cold went from 0.60 to 0.38%.
     - ``mirror_sweep`` bench, own row ``mirror_compression``, every corner; the windows and three attempts are
       in the failure note on the mirror cascode window.
   * - DR-25
     - HG noise 3.27 fC at slow hot on the drawn core. HG carried 1.80 pF and HGN 0.05 pF, so the CM error that
       the shaper's CMFB leaves on its inputs became signal through the difference, and the CM sense and CMFB
       chain gave 3.06 of 10.72 fC^2.
     - blocks a row
     - HGN and LGN are twins of HG and LG in the mirror and the replica: off cascodes of the outputs' own device
       types and twin tracks beside each output, counted so that the four inputs agree. The CM chain left the
       five largest sources. The shaper's pair runs at 480 uA with 6 pF across its outputs, and the VG branch at
       80 uA. HG noise 2.62 fC at slow hot on the extracted core (``.ci/run`` of commit 649a1b1).
     - ``noise`` bench at slow hot, printing its five largest sources by device; ``conductance`` bench prints
       the four input capacitances at every corner, own row ``input_cap_balance`` (at most 0.1 pF, 0.027 pF
       worst).
   * - DR-26
     - HG coupled 454 fF to VCP through a track 0.28 um from the VCP track on every row, against LG's 9.6 fF,
       and the HG and LG spines were 0.7 um apart.
     - eats the noise and ratio margins
     - HG is a 0.3 um track between VDD shields, with a shield between HG and VCP and VDD lines between the
       spines. HG couples 54 fF to VCP and 3.9 fF to HGN.
     - ``layout/wirecap.py`` on the merged mirror (net and pair capacitances in the layout description);
       ``conductance`` bench prints HG to HGN coupling.
   * - DR-31
     - Swapping one HG and one LG unit keeps every count, so DRC, LVS and every row passed with the centroid
       broken.
     - eats a margin silently
     - ``python/frontend/array.py`` reads each unit's kind from the GDS by connectivity to the labelled ports and
       prints each kind's centroid offset and second moment.
     - ``array`` bench of the mirror's configuration, own rows ``array_centroid`` (0.5 um) and ``array_moment``
       (5%); the planted fault ``mirror_units_swapped`` moves LG by 0.91 um and is caught.
   * - DR-32
     - LG's mean r^2 about the array centre was 2079 um^2 against 3480 for HG, and the rows at the top and
       bottom had no dummy of the unit's geometry.
     - eats the untrimmed and trimmed ratio margins
     - LG placed for the second moment (diode 3663, HG 3698, LG 3688 um^2), full-width rows of unit dummies
       under and over the array.
     - ``array`` bench, row ``array_moment``.
   * - DR-33
     - FEED left the array unrouted and had no wire estimate in the channel.
     - eats a margin
     - A reserved FEED exit to a Metal3 pad under the array (23 fF in the mirror) and 10 fF in ``channel.sp`` for
       the rest of the route. 100 fF more on FEED moved the slow-cold shift of the untrimmed ratio by under
       0.01%, because the trim takes it out at typical.
     - ``trim`` bench at every corner.
   * - DR-34
     - The cascode-source nodes carried unequal wiring per finger (diode 1.98, HG 3.00, LG 3.35 fF).
     - eats the ratio margin
     - Not equalised. In copies of the merged netlist, scaling hgs and lgs to the diode's figure per finger
       left most of the slow-cold shift, and the coupling between the DIODE and HGS tracks (321 fF) carried almost
       all of it, in the opposite sense at slow hot. A VDD shield between the two tracks in all but the four
       outermost rows leaves 80 fF, where both slow corners come out alike. The nodes carry 1.88 (diode), 2.88 (HG)
       and 4.77 (LG) fF a finger.
     - ``layout/wirecap.py``; ``trim`` bench at every corner, worst sample +0.239% (slow hot), +0.217%
       (slow cold) and -0.232% (fast cold) in the same run.
   * - DR-37
     - Balanced inputs raise the differential path's noise gain, so balance alone left 2.77 fC, short of the
       2.7 fC aim.
     - eats the margin
     - VG's branch at 80 uA with an eighth of the source resistor (xpvg from 0.30 to 0.04 fC^2), the shaper's
       pair and top sources at more current with the same widths, and 6 pF across the outputs, which narrows
       the noise band. HG to HGN coupling 3.9 fF. Power 5.05 mW at typical.
     - ``noise`` bench at slow hot, five largest sources; attempts in the noise sweep note.
   * - DR-40
     - More input capacitance lowers the CM sense loop's gain, so the balance read 0.51 to 0.54% of
       input_cap_ratio_shift at slow hot, and loads placed outside channel_core were invisible to the benches
       that build the shapers on it.
     - blocks a row of the project's own
     - The twins are inside the drawn cells under channel_core, with their wire estimates in channel_core. The
       CM sense chain runs at twice its current with 2.7 kOhm of degeneration. input_cap_ratio_shift
       0.27% at slow hot (0.48% before) and 0.42% worst, at fast cold.
     - ``input_cap`` at every corner; ``stability`` with the twins in place.
   * - DR-50
     - Trimmed ratio +0.579% at fast MOS, 1.14 V and 85 C, because the shaper's PMOS output cascodes sat at the
       edge of saturation.
     - blocks a row
     - Cascodes on 0.5 um, 13.5 kOhm under their bias.
     - ``trim`` bench, own row ``ratio_trimmed_fast_1p14V_85C``, 40 samples.
   * - DR-51
     - The pin table gave IN at rest as its design value, 0.35 V; the channel rests at 0.40 V at typical.
     - misleads a user
     - Pin table from in_op, with its span over the corners.
     - ``startup`` bench, in_op.

DR-1 to DR-10 come from the first review of the plan, DR-11 from a second one, DR-12 to DR-22 from the review of the first build, DR-23 and DR-24 from the runs of the drawn core, DR-25 to DR-40 from the review of the drawn core, DR-50 from a run at a crossing of the corners and DR-51 from reading the pin table against the runs (DR-27 to DR-30, DR-35, DR-36, DR-38, DR-39 and DR-41 to DR-49 are not entered yet, see ``signoff/pending``). Each was entered here after the
shortest run that shows it, where its part exists.
