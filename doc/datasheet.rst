Split-gain PMT front end
========================

The channel reads a photomultiplier anode and delivers each pulse on two differential outputs, a high-gain one for
charges up to 6.25 pC and a low-gain one for charges up to 50 pC. Both see the same anode current through one
common-gate conveyor and one PMOS mirror, so the ratio of their gains is set by finger counts (380 against 47.5 of
760) and held to 8.00 by a 6-bit trim. Every figure below says which run made it and whether it comes from the
schematic, the model or an extracted layout. Today every figure is from the schematic: the model and the layout are
not built yet.

Operation
---------

The PMT pulls a triangular current out of ``IN`` (4 ns rise, 36 ns fall, 20 ns times the peak current is the charge).
The conveyor's common-gate NMOS passes it, on top of a 200 uA standing bias, into the mirror diode. The mirror copies
the total to HG at 1/2 and to LG at (45 + 5 code/64)/760, and the replica sinks take the standing share (100 uA and
12.5 uA) off each shaper input, so each shaper sees the pulse alone. Each shaper is a fully differential transimpedance
stage with 5 kOhm and 5 pF in each feedback path, so the differential output is the input current through a 25 ns
time constant. It peaks about 30 ns after the pulse starts.

The trim step is 5/64 of a finger over 47.5, or 0.164% of the LG gain. Code 32 is the nominal ratio, and codes 0 and
63 reach -5.26% and +5.10%. The production procedure injects 0.5 pC and 4 pC at codes 16 and 48, solves for the code
at which the slope ratio is 8.00 (the inverse ratio is linear in the code), verifies that code and its two neighbours
and keeps the best. On a tester each reading is the mean of 256 pulses.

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
     - HG differential output, common mode 0.5 V, for a 1.6 pF ADC input on each side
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

RESULTS_TABLE

Design-review runs
------------------

RUNS_TABLE
