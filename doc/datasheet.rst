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
channel that started settled. In ``signoff run signoff/frontend.toml`` at commit 405294d that is 1.45 us at typical,
1.79 us at slow hot, 1.65 us at slow cold and 1.24 us at fast cold. VCP, with its 50 pF, is the last line to settle at
every corner but fast cold, where the LG output's common mode settles 13 ns after it.
The blocks that follow should not take a pulse before then.

Every cascode of the mirror and the trim has its gate at VCP. The bias block makes VDD - VCP from a Vsg multiplier
of rsil and rppd fed by the core current, so that it follows the cascodes' own Vsg over process and temperature
rather than the supply, and keeps the mirror's compression from rest to the 50 pC peak under 0.2% at every corner.
VCP carries 50 pF, which holds it within 40 mV during an overload.

The signal enters each shaper on one input only, so its common-mode part must leave through the feedback and either
the inputs or the outputs have to move with it. We hold the inputs: the CMFB senses INP and INN against VCM
(0.54 VDD), so no capacitance on an input node takes charge from the pulse. Each shaper's two inputs are a balanced
pair: HGN and LGN run to twin dummies and tracks in the drawn mirror and replica, so all four inputs carry 1.74 to
1.82 pF and differ by at most 0.027 pF at any corner (``conductance`` bench), and the CM error that the CMFB leaves
on the inputs stays common mode. OUTP therefore rests at VCM and stays
there, and OUTN carries the whole differential swing below it. The ADC sees an output common mode that falls from
VCM at rest by half the differential output, so it must accept a common mode from VCM - 0.17 V to VCM (0.45 to
0.62 V at 1.14 V, 0.51 to 0.68 V at 1.26 V).

The trim step is 5/64 of a finger over 47.5, or 0.164% of the LG gain. Code 32 is the nominal ratio, and codes 0 and
63 reach -5.26% and +5.10%. The production procedure injects 0.5 pC and 4 pC at codes 16 and 48, solves for the code
at which the slope ratio is 8.00 (the inverse ratio is linear in the code), verifies that code and its two neighbours
and keeps the best. On a tester each reading is the mean of 256 pulses. The code chosen at typical holds the ratio
within 0.5% at every corner and at the twelve crossings of 1.14 and 1.26 V, -20 and 85 C with typical, slow and fast
MOS. Over 40 mismatch samples at each crossing the trimmed error stays within -0.316 to +0.382% (trim bench,
``signoff sim`` at commit 690ca70, extracted core, each crossing in the crossed corners note). The channel has no
clocked logic: the trim bits are static pins and the procedure is Python on the tester, so there is no logic bench,
flow or logic fault.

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
     - PMT anode; rests near 0.40 V at typical and 0.31 to 0.42 V over the four corners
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

IN's rest level is the start-up bench's in_op, read from its settled channel at code 32 with 10 pF and 1 MOhm on the
anode (``signoff sim signoff/frontend.toml startup`` at commit 472f657, with the conveyor, the mirror, the replica
and the trim from their extraction): 0.396 V at typical, 0.424 V at slow hot, 0.305 V at slow cold and 0.379 V at
fast cold. The same bench at fast cold moved to 85 C (``--at temp=85``), a crossing of the corners, reads 0.513 V.

Results
-------

The table below holds every row of the specification and of the project's own configuration, per corner, in two
columns: every cell from its schematic (``signoff sim --schematic`` of every bench at commit 690ca70), and
``signoff run signoff/frontend.toml`` at commit 405294d, with the conveyor, the replica, the mirror and the trim from
their extraction and the shapers and the bias from the schematic. The circuits are the same in both. Every row is
met in the extracted column. On the schematic one of the project's own rows misses: the dummy counts on HGN, LGN
and LG are set for the drawn mirror, whose twin tracks carry as much wire as the outputs, so without that wiring
the inputs differ by 0.36 to 0.38 pF (input_cap_balance).

.. include:: results.rst

.. image:: plots/ratio_trim.png

.. image:: plots/ratio_flatness.png

.. image:: plots/lg_linearity.png

.. image:: plots/peaks.png

.. image:: plots/pulses.png

.. image:: plots/noise_spectrum.png

The plots come from the logs of ``signoff run signoff/frontend.toml`` at commit 405294d, by ``make plots``.
The LG linearity plot gives the residual at each of the linearity bench's eight charges from a line fitted at
them, in % of full scale. The lg_linearity row is the largest of them.

Model
-----

The model follows one pulse through the conveyor's input pole, the mirror's gate section and DC transfer, the trim
law and each shaper's transimpedance with its loop gain and clipping, and gives each gain, the ratio against the
code, the nonlinearity, the pedestal and the ENC. ``doc/model.md`` gives its equations and where each parameter is
read. The model bench of the same run gives, at code 32 without mismatch (model, then the extracted core):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_85C
     - slow_1p14V_m20C
     - fast_1p26V_m20C
   * - LG peak, largest error at 1, 2, 4, 8, 15, 25, 35 and 50 pC (%)
     - 0.68
     - 1.08
     - 0.47
     - 0.47
   * - HG gain (mV/pC)
     - 46.98, 46.92
     - 48.96, 48.81
     - 44.63, 44.66
     - 43.13, 43.12
   * - LG gain (mV/pC)
     - 5.862, 5.842
     - 6.108, 6.071
     - 5.566, 5.555
     - 5.385, 5.377
   * - ratio, untrimmed
     - 8.013, 8.031
     - 8.016, 8.041
     - 8.019, 8.040
     - 8.009, 8.020
   * - HG pedestal (mV)
     - 8.50, 8.72
     - 9.56, 10.41
     - 4.51, 4.52
     - 7.91, 7.98
   * - LG INL, line fitted at the same eight charges (% FS)
     - 0.28, 0.32
     - 0.37, 0.38
     - 0.21, 0.31
     - 0.22, 0.25
   * - HG ENC, model (fC)
     - 2.58
     - 2.60
     - 2.27
     - 2.71

The model reads 0.1 to 0.3% under the transistors' untrimmed ratio, so trim codes come from the transistors (or
from the tester), never from the model. Its HG ENC at slow hot (2.60 fC) is within 0.01 fC of the noise bench on the
whole extracted channel (2.61 fC).

Long sweeps
-----------

Sweeps too long for CI run on the model with the parameters of one model bench run at typical (``make sweeps``). The
CSV files beside the plots in ``doc/sweeps/`` name the run and the parameters.

.. image:: sweeps/ratio_codes.png

.. image:: sweeps/linearity_fine.png

.. image:: sweeps/noise_shaping.png

Over this range the HG ENC rises with the shaping time, from 2.4 fC at 10 ns to 3.8 fC at 100 ns (typical). Only Cf
changes from point to point, and the closed-loop factor is kept as fitted at the design's 25 ns.

Drawn core
----------

The conveyor, the replica, the mirror and the trim are drawn by ``layout/core.py`` from the kit's PCells and signed
off each in its own configuration (zero DRC errors, an LVS match and one row on the block, ``signoff/conveyor.toml``,
``signoff/replica.toml``, ``signoff/mirror.toml`` and ``signoff/trim.toml``). The mirror is one point-symmetric
common-centroid array of five-finger units (152 diode, 76 HG, 9 LG and the trim's feed unit at the centre), each with
its cascodes above it, dummies at both ends of every row, a full row of unit dummies above and below, and the off
cascodes of LG, HGN and LGN in rows of their own. LG is placed so that its mean squared distance from the centre
matches HG's (3688 against 3698 um^2), which the ``array`` bench of ``signoff/mirror.toml`` reads from the GDS
together with each kind's centroid. Each output runs between VDD shields beside its twin track. The trim's split
units are one row with each bit spread about the centre. Magic extracts one device per gate stripe (4286 in the
mirror, 545 in the trim, 38 in the conveyor and 69 in the replica), and ``layout/merge.py`` merges the parallel
fingers into 100, 85, 2 and 7 devices with every junction and wire capacitance kept, so that the channel benches run
near the schematic's cost. ``doc/layout.md`` describes the cells.

.. image:: plots/mirror_array.png

Design-review runs
------------------

Each design-review case has a run that prints what it needs, beside the rows. These figures are from the same
run, with the drawn conveyor, replica, mirror and trim.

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
     - 0.204
     - 0.215
     - 0.123
     - 0.204
   * - least DRAIN at the 50 pC peak (V)
     - ``linearity``
     - 0.657
     - 0.567
     - 0.541
     - 0.757
   * - least Vds of the conveyor sink (V)
     - ``linearity``
     - 0.112
     - 0.113
     - 0.057
     - 0.119
   * - least Vsd of the LG finger (V)
     - ``linearity``
     - 0.213
     - 0.212
     - 0.238
     - 0.205
   * - least Vsd of the LG cascode (V)
     - ``linearity``
     - 0.193
     - 0.144
     - 0.144
     - 0.251
   * - HG peak at 50 pC, saturated (V)
     - ``linearity``
     - 0.693
     - 0.673
     - 0.644
     - 0.708
   * - VCP excursion during the 50 pC pulse (mV)
     - ``linearity``
     - 35
     - 31
     - 37
     - 36
   * - HG back within 1% of full scale after 50 pC (ns)
     - ``linearity``
     - 158
     - 234
     - 170
     - 103
   * - HG, LG, HGN and LGN input capacitance at 1 MHz (pF)
     - ``conductance``
     - 1.77, 1.78, 1.78, 1.78
     - 1.82, 1.81, 1.80, 1.81
     - 1.78, 1.79, 1.79, 1.79
     - 1.74, 1.75, 1.76, 1.75
   * - HG to HGN and LG to LGN coupling (fF)
     - ``conductance``
     - 3.9, 10.0
     - 3.9, 10.1
     - 3.9, 10.0
     - 3.9, 10.0
   * - CM loop gain at 10 Hz and at 5 MHz, HG shaper (dB)
     - ``stability``
     - 19.8, 13.6
     - 18.7, 11.6
     - 19.4, 13.4
     - 20.7, 15.5

At slow cold the conveyor sink is left with 54 mV at the 50 pC peak, so it leaves saturation for a few nanoseconds.
The LG linearity row still holds there (0.30% of full scale), but this is where the headroom of the plan is thinnest.
After an HG overload (50 pC) VCP moves by up to 37 mV and HG needs up to 234 ns (slow hot) to come back within 1% of
its full scale, which the blocks that follow must allow for. No clamp limits the HG input yet (design-review case
DR-21).

The noise bench integrates the HG output noise from 1 kHz to 10 GHz at slow hot and gives 2.61 fC on the drawn core
in the same run. Its five largest sources, summed by device and referred to the input, are the two feedback
resistors of the HG shaper (0.61 fC each) and three of the mirror's merged HG finger devices (0.52 fC each). The mirror
gives 4.0 of the 6.8 fC^2 in all. Before the shaper's inputs were balanced, the HG input carried 1.8 pF and HGN
0.05 pF, the CM sense load and the CM error output of the shaper led the list, and the total was 3.27 fC
(``doc/noise-sweep.md``).

The trim bench chooses the code at typical with the run's own mismatch draw, by a typical header made from the
corner's header with its seed line kept. ``tests/test_seed.py`` checks that this keeps the draw: it runs ngspice on
three devices under a slow-hot mismatch header and under the typical header made from it, compares each device's
``delvto`` and ``factuo`` (equal), and checks that another seed gives another draw. In the whole run the untrimmed
error at typical printed by the typical-corner samples equals, to the last printed digit, the one that the other
corners' samples computed at typical for the same sample (0.35987% for sample 1).

The trim bench prints, for each sample, the code chosen at typical, the untrimmed and trimmed error at typical and
the same at the corner (``command.log`` of each run). Every drain junction carries capacitance in the operating
point (``conductance`` bench, checked on the bias block's VCP sink now that every cell on the shaper inputs comes
from its extraction).
