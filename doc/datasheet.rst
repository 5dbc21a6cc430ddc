Split-gain PMT front end
========================

The channel reads a photomultiplier anode and delivers each pulse on two differential outputs, a high-gain one for
charges up to 6.25 pC and a low-gain one for charges up to 50 pC. Both see the same anode current through one
common-gate conveyor and one PMOS mirror, so the ratio of their gains is set by finger counts (380 against 47.5 of
760) and held to 8.00 by a 6-bit trim. Every figure below says which run made it and whether it comes from the
schematic, the model or an extracted layout. The conveyor, the mirror, the replica and the trim are drawn, and
every bench simulates them from their extraction. The shapers and the bias are simulated from their schematics. A
Python model of the channel (``doc/model.md``) takes its parameters from block simulations at each corner and is
held to the transistors by the model bench.

Operation
---------

The PMT pulls a triangular current out of ``IN`` (4 ns rise, 36 ns fall, 20 ns times the peak current is the charge).
The conveyor's common-gate NMOS passes it, on top of a 100 uA standing bias, into the mirror diode. The mirror copies
the total to HG at 1/2 and to LG at (45 + 5 code/64)/760, and the replica sinks take the standing share (50 uA and
6.25 uA) off each shaper input, so each shaper sees the pulse alone. Each shaper is a fully differential transimpedance
stage with 5 kOhm and 5 pF in each feedback path, so the differential output is the input current through a 25 ns
time constant. It peaks about 35 ns after the pulse starts.

At power-up the beta multiplier's start-up branch releases once the core current flows, and the bias lines follow.
The start-up bench ramps VDD from zero in 1 us and takes the time after which every bias line (VCM, VG, VBN, VCN,
VCP, DUMP and both shaper references) and both outputs stay within 2 mV, and the core current within 1%, of a
channel that started settled. In the ``.ci/run`` of commit 8539b59 that is 1.50 us at typical, 1.89 us at slow hot,
1.75 us at slow cold and 1.23 us at fast cold, and VCP, with its 50 pF, is the last line to settle at every corner.
The blocks that follow should not take a pulse before then.

Every cascode of the mirror and the trim has its gate at VCP. The bias block makes VDD - VCP from a Vsg multiplier
of rsil and rppd fed by the core current, so that it follows the cascodes' own Vsg over process and temperature
rather than the supply, and keeps the mirror's compression from rest to the 50 pC peak under 0.2% at every corner.
VCP carries 50 pF, which holds it within 40 mV during an overload.

The signal enters each shaper on one input only, so its common-mode part must leave through the feedback and either
the inputs or the outputs have to move with it. We hold the inputs: the CMFB senses INP and INN against VCM
(0.54 VDD), so no capacitance on an input node takes charge from the pulse. OUTP therefore rests at VCM and stays
there, and OUTN carries the whole differential swing below it. The ADC sees an output common mode that falls from
VCM at rest by half the differential output, so it must accept a common mode from VCM - 0.17 V to VCM (0.45 to
0.62 V at 1.14 V, 0.51 to 0.68 V at 1.26 V).

The trim step is 5/64 of a finger over 47.5, or 0.164% of the LG gain. Code 32 is the nominal ratio, and codes 0 and
63 reach -5.26% and +5.10%. The production procedure injects 0.5 pC and 4 pC at codes 16 and 48, solves for the code
at which the slope ratio is 8.00 (the inverse ratio is linear in the code), verifies that code and its two neighbours
and keeps the best. On a tester each reading is the mean of 256 pulses. The channel has no clocked logic: the trim
bits are static pins and the procedure is Python on the tester, so there is no logic bench, flow or logic fault.

.. image:: plots/trim_steps.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``IN``
     - input
     - PMT anode; rests near 0.35 V at typical
   * - ``OUTHG_P``, ``OUTHG_N``
     - output
     - HG differential output for a 1.6 pF ADC input on each side; OUTP rests at VCM (0.54 VDD) and OUTN falls
       below it by the differential output
   * - ``OUTLG_P``, ``OUTLG_N``
     - output
     - LG differential output, as HG
   * - ``B0`` to ``B5``
     - input
     - trim code, static CMOS levels, buffered inside
   * - ``VDD``, ``VSS``
     - supply
     - 1.14 to 1.26 V

Results
-------

The table below holds every row of the specification and of the project's own configuration, per corner, in two
columns: every cell from its schematic (``signoff sim --schematic`` of each bench at commit af34fd2), and the
``.ci/run`` of commit 8539b59 (the whole ``signoff run signoff/frontend.toml``), with the conveyor, the replica, the
mirror and the trim from their extraction and the shapers and the bias from the schematic. The circuits are the
same in both. One row is not met and is listed in ``signoff/pending`` with its reasons: the HG noise (3.27 fC
against 3.0 at slow hot on the extracted core, 2.92 fC on the schematic).

.. include:: results.rst

.. image:: plots/ratio_trim.png

.. image:: plots/ratio_flatness.png

.. image:: plots/lg_linearity.png

.. image:: plots/peaks.png

.. image:: plots/pulses.png

.. image:: plots/noise_spectrum.png

The plots come from the logs of the ``.ci/run`` of commit 8539b59, by ``make plots``.

Model
-----

The model follows one pulse through the conveyor's input pole, the mirror's gate section and DC transfer, the trim
law and each shaper's transimpedance with its loop gain and clipping, and gives each gain, the ratio against the
code, the nonlinearity, the pedestal and the ENC. ``doc/model.md`` gives its equations and where each parameter is
read. The model bench of the same ``.ci/run`` gives, at code 32 without mismatch (model, then the extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_85C
     - slow_1p14V_m20C
     - fast_1p26V_m20C
   * - LG peak, largest error 1 to 50 pC (%)
     - 1.05
     - 1.79
     - 1.11
     - 1.03
   * - HG gain (mV/pC)
     - 46.49, 46.46
     - 47.95, 48.23
     - 44.26, 44.35
     - 42.75, 42.80
   * - LG gain (mV/pC)
     - 5.815, 5.791
     - 6.004, 6.022
     - 5.526, 5.514
     - 5.344, 5.330
   * - ratio, untrimmed
     - 7.995, 8.023
     - 7.987, 8.010
     - 8.009, 8.044
     - 7.999, 8.030
   * - HG pedestal (mV)
     - 8.38, 8.38
     - 9.47, 9.43
     - 4.45, 4.44
     - 7.80, 7.81
   * - LG INL, 1 to 50 pC (% FS)
     - 0.28, 0.30
     - 0.36, 0.37
     - 0.20, 0.22
     - 0.22, 0.39
   * - HG ENC, model (fC)
     - 3.33
     - 3.30
     - 2.88
     - 3.64

The model reads 0.3 to 0.4% under the transistors' untrimmed ratio, so trim codes come from the transistors (or
from the tester), never from the model. Its LG peak is lower than the transistors' by up to 1.8% from 15 pC on,
where HG clips: the HG input then rises and reaches LG through 53 fF of wiring between the two nets in the mirror,
which lifts the transistors' LG peak by about 1%. The model has no HG input voltage and leaves this out.

Long sweeps
-----------

Sweeps too long for CI run on the model with the parameters of one model bench run at typical (``make sweeps``). The
CSV files beside the plots in ``doc/sweeps/`` name the run and the parameters.

.. image:: sweeps/ratio_codes.png

.. image:: sweeps/linearity_fine.png

.. image:: sweeps/noise_shaping.png

Over this range the HG ENC rises with the shaping time, from 3.0 fC at 10 ns to 5.7 fC at 100 ns (typical). Only Cf
changes from point to point, and the closed-loop factor is kept as fitted at the design's 25 ns.

Drawn core
----------

The conveyor, the replica, the mirror and the trim are drawn by ``layout/core.py`` from the kit's PCells and signed
off each in its own configuration (zero DRC errors, an LVS match and one row on the block, ``signoff/conveyor.toml``,
``signoff/replica.toml``, ``signoff/mirror.toml`` and ``signoff/trim.toml``). The mirror is one point-symmetric
common-centroid array of five-finger units (152 diode, 76 HG, 9 LG and the trim's feed unit at the centre), each with
its cascodes above it, dummies at both ends of every row and the LG input dummies in rows of their own. The trim's
split units are one row with each bit spread about the centre. Magic extracts one device per gate stripe (3060 in the
mirror, 545 in the trim, 38 in the conveyor and 49 in the replica), and ``layout/merge.py`` merges the parallel
fingers into 78, 85, 2 and 5 devices with every junction and wire capacitance kept, so that the channel benches run
near the schematic's cost. ``doc/layout.md`` describes the cells.

.. image:: plots/mirror_array.png

Design-review runs
------------------

Each design-review case has a run that prints what it needs, beside the rows. These figures are from the same
``.ci/run``, with the drawn conveyor, replica, mirror and trim.

.. list-table::
   :header-rows: 1

   * - Case
     - Printed by
     - typ_1p20V_27C
     - slow_1p14V_85C
     - slow_1p14V_m20C
     - fast_1p26V_m20C
   * - least IN at the 50 pC peak (V)
     - ``linearity``
     - 0.200
     - 0.210
     - 0.120
     - 0.199
   * - least DRAIN at the 50 pC peak (V)
     - ``linearity``
     - 0.657
     - 0.567
     - 0.542
     - 0.758
   * - least Vds of the conveyor sink (V)
     - ``linearity``
     - 0.108
     - 0.109
     - 0.054
     - 0.114
   * - least Vsd of the LG finger (V)
     - ``linearity``
     - 0.210
     - 0.209
     - 0.235
     - 0.202
   * - least Vsd of the LG cascode (V)
     - ``linearity``
     - 0.195
     - 0.146
     - 0.145
     - 0.250
   * - HG peak at 50 pC, saturated (V)
     - ``linearity``
     - 0.712
     - 0.686
     - 0.669
     - 0.732
   * - VCP excursion during the 50 pC pulse (mV)
     - ``linearity``
     - 38
     - 34
     - 40
     - 40
   * - HG back within 1% of full scale after 50 pC (ns)
     - ``linearity``
     - 154
     - 231
     - 165
     - 98
   * - HG and LG input capacitance at 1 MHz (pF)
     - ``conductance``
     - 1.74, 1.66
     - 1.80, 1.70
     - 1.75, 1.68
     - 1.71, 1.63
   * - CM loop gain at 10 Hz and at 5 MHz, HG shaper (dB)
     - ``stability``
     - 21.4, 14.5
     - 20.4, 12.3
     - 21.1, 14.4
     - 22.3, 16.2

At slow cold the conveyor sink is left with 54 mV at the 50 pC peak, so it leaves saturation for a few nanoseconds.
The LG linearity row still holds there (0.22% of full scale), but this is where the headroom of the plan is thinnest.
After an HG overload (50 pC) VCP moves by up to 40 mV and HG needs up to 231 ns (slow hot) to come back within 1% of
its full scale, which the blocks that follow must allow for. No clamp limits the HG input yet (design-review case
DR-21).

The noise bench integrates the HG output noise from 1 kHz to 10 GHz at slow hot and gives 3.27 fC on the drawn core
in the same run. Its largest single sources, referred to the input, are the HG shaper's CM sense load ``xmpa``
(0.92 fC), its CM error output ``xmpc`` (0.66 fC) and each feedback resistor (0.63 fC). The drawn mirror adds about
1 pF to the HG input and none to HGN, so more of the CM feedback's noise turns into signal than on the schematic,
which gave 2.91 fC before the VCP generator (``doc/noise-sweep.md``). The mirror's own noise is spread over its 78
merged devices there.

The trim bench chooses the code at typical with the run's own mismatch draw, by a typical header made from the
corner's header with its seed line kept. ``tests/test_seed.py`` checks that this keeps the draw: it runs ngspice on
three devices under a slow-hot mismatch header and under the typical header made from it, compares each device's
``delvto`` and ``factuo`` (equal), and checks that another seed gives another draw. In the whole run the untrimmed
error at typical printed by the typical-corner samples equals, to the last printed digit, the one that the other
corners' samples computed at typical for the same sample (-0.25530% for sample 1).

The trim bench prints, for each sample, the code chosen at typical, the untrimmed and trimmed error at typical and
the same at the corner (``command.log`` of each run). Every drain junction carries capacitance in the operating
point (``conductance`` bench, checked on the bias block's VCP sink now that every cell on the shaper inputs comes
from its extraction).
