# Split-gain PMT front end, IHP SG13G2

One channel of a photomultiplier calorimeter readout. A single common-gate current conveyor takes the whole anode
current on top of a 100 uA standing bias, and one cascoded PMOS mirror copies it to a high-gain (HG) shaper at 1/2
and a low-gain (LG) shaper at 1/16. Each shaper holds its own inputs at VCM, so no input-node capacitance takes
charge from the pulse, and each shaper's two inputs are a balanced pair: HGN and LGN are twins of HG and LG in the
drawn mirror and replica, with matching dummies and tracks, so the four inputs carry the same capacitance.
Both copies hang off one gate node, so the gain ratio of 8.00 is set by finger counts in one array instead of by an
input impedance that moves with charge. A 6-bit trim on the LG copy takes out the mismatch, and the code chosen at
typical conditions is held at every corner, and at every crossing of 1.14 to 1.26 V and -20 to 85 C with typical,
slow and fast MOS. The channel runs from 1.2 V on sg13_lv devices, rsil and cap_cmim, except two rppd resistors in
the VCP generator that are still to be replaced (see Open items), and carries no clocked logic: the trim code is six
static pins.

```
             VDD                                           B5..B0 (pins)
              |                                                 |
 PMT --IN--[conveyor]--DRAIN--[mirror: diode 760 | HG 380 | LG 45 | feed 5]--FEED--[trim: 64-way cascode split]
 10 pF       NMOS CG,               low-voltage cascodes at VCP       |                    |          |DUMP
             100 uA sink                 |HG                          |LG <----------------+          v
                                         |                            |                          (bias)
                   [replica: 50 uA and 6.25 uA cascoded sinks]--------+
                        (HGN and LGN: twin dummies and tracks in mirror and replica)
                                         v                            v
                          [shaper HG: 5k || 5p, FD folded      [shaper LG, identical]
                           cascode, CMFB on the inputs]         -> OUTLG_P/N   (1.6 pF ADC each side)
                           -> OUTHG_P/N
 [bias: beta multiplier with start-up] -> shaper references, VCM (0.54 VDD), VG, VBN, VCN, VCP, DUMP
```

## Results

Every figure below is from `signoff run signoff/frontend.toml` at commit 405294d, which ended in SIGNOFF PASS, and
the drawn cells' own rows from the `.ci/run` of commit 649a1b1 (SIGNOFF PASS for `conveyor`, `mirror`, `replica` and
`trim`, whose cells have not changed since).
The conveyor, the replica, the mirror and the trim are simulated from their extraction (Magic's netlists with parallel
fingers merged), and the shapers and the bias from their schematics. signoff labels every row of the `frontend`
configuration "met on the schematic", because that configuration is of kind models; the header of each run's
`cells.spice` (under `build/signoff/frontend/spec/BENCH/CORNER/`) names the cells that came from extraction.
`doc/results.rst` holds each corner of that run. The model's agreement comes from the model bench in the same run,
which puts the Python model beside the extracted core at every corner. Worst means the worst corner or sample of the
row.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| HG full scale at 6.25 pC and LG at 50 pC, typical | 0.28 to 0.44 V | 0.293 V (HG) | typ_1p20V_27C | met |
| the same, every corner | 0.25 to 0.48 V | 0.270 V (HG) | fast_1p26V_m20C | met |
| ratio after trim, 10 samples a corner | within 0.5% | +0.284% | slow_1p14V_m20C | met |
| ratio before trim (stretch, reported) | none | -0.27 to +1.23% | all | printed |
| ratio after trim, fast MOS at 1.14 V and 85 C, 40 samples (own row) | within 0.5% | +0.295% | ff, 1.14 V, 85 C | met |
| ratio flatness, 0.2 to 5 pC | 0.3% | 0.071% | typ_1p20V_27C | met |
| LG linearity, 1 to 50 pC, HG saturated, line fitted at 1, 2, 4, 8, 15, 25, 35 and 50 pC | 1% of FS | 0.38% | slow_1p14V_85C | met |
| HG noise, estimated from .noise | 3 fC | 2.61 fC | slow_1p14V_85C | met |
| HG noise, stretch | 1.5 fC | 2.61 fC | slow_1p14V_85C | printed |
| differential phase margin, both shapers in place | 60 deg | 81.0 deg | fast_1p26V_m20C | met |
| common-mode phase margin, both shapers in place | 55 deg | 75.8 deg | fast_1p26V_m20C | met |
| bias start-up from a 1 us supply ramp, every bias line and both outputs | 2 us | 1.79 us | slow_1p14V_85C | met |
| power at rest | 6.5 mW | 5.05 mW | typ_1p20V_27C | met |
| model against transistors, LG peak, 1 to 50 pC | 2% | 1.08% | slow_1p14V_85C | met |

The row at fast MOS, 1.14 V and 85 C (bcs passives) is of the project's own configuration. It holds the crossing
where the shaper amplifier's PMOS output cascodes have the least headroom, and prints beside it the held code's
change of ratio from typical (+0.062% on average, with a sigma of 0.086%). Over 40 samples at each of the twelve
crossings of 1.14 and 1.26 V, -20 and 85 C and typical, slow and fast MOS, the trimmed ratio stays within -0.316 to
+0.382% (`doc/crossed-corners.md`, Trimmed ratio at every crossing).

The HG noise was 3.27 fC on the drawn core before each shaper's inputs were made a balanced pair. The balance took
the shaper's CM feedback chain out of the five largest sources, and the shaper's pair and VG now run at more current
(`doc/noise-sweep.md`, Balanced shaper inputs).

The project's own rows keep the design-review cases (see `doc/design_review.rst`).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| trim span, code 0 and code 63 against 32 | beyond -5% and +5% | -5.27% and +5.09% | slow_1p14V_m20C | met |
| code 31 to 32 step at the peak of 4 pC | 0.12 to 0.21% | 0.139 to 0.157% | all | met |
| 0.2 pC ratio at ten times tighter tolerance | 0.03% | 0.0006% | typ_1p20V_27C | met |
| 1 pF on either shaper input, untrimmed ratio shift | 0.5% | 0.327% | fast_1p26V_m20C | met |
| largest difference of the four shaper inputs' capacitance | 0.1 pF | 0.027 pF | slow_1p14V_85C | met |
| mirror compression, rest to the 50 pC peak | 0.2% | 0.178% | slow_1p14V_85C | met |
| conductance on a shaper input | 0.5 uS | 0.455 uS (HG) | fast_1p26V_m20C | met |
| drawn conveyor, sink current against 100 uA | within 5% | -3.24% | slow_1p14V_m20C | met |
| drawn replica, sink currents against 50 and 6.25 uA | within 10% | -5.26% (HG) | fast_1p26V_m20C | met |
| drawn mirror, HG over LG gain drift, rest to peak | within 0.1% | under 0.0001% | all | met |
| drawn mirror, centroid of each kind from the array centre | 0.5 um | 0 um | geometry | met |
| drawn mirror, LG's second moment against HG's | 5% | 0.26% | geometry | met |
| drawn trim, LG share of a FEED pulse's charge against the code | within 0.5 LSB | -0.019 LSB | slow_1p14V_85C | met |

The plots in `doc/plots/` are made by `make plots` (`python/frontend/plots.py`) from the logs of that run, and the
mirror's picture by `make layout-picture`.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Today every
configuration ends in SIGNOFF PASS, and what the specification and the plan still ask for beyond its rows (the
rppd in the VCP generator, the supply bench, the model reading the circuits' own netlist, the shaper and bias
layout) stands in `signoff/pending` (see Open items).

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, draws the layout, runs the channel and power benches at the typical corner and prints their results table |
| `make test` | installs the Python packages, draws the layout, runs the Python tests (some read the drawn cells: the mirror's array, and every cell's distance from active area to tie), extracts and merges the drawn cells, then `signoff run` on every configuration in `signoff/` |
| `make sweeps` | the long sweeps on the model, into `doc/sweeps/` (not part of CI) |
| `make plots` | the datasheet's plots from the last whole run, into `doc/plots/` (not part of CI) |

`.ci/run` runs `make test` and prints `signoff/pending`.

The `.ci/run` of commit 2408f11 took 9.6 minutes of wall time and 60.6 minutes of processor time (the `user` figure
of `time`) on 8 cores, on a clean clone with an empty HOME, and that of 5efba9c 10.2 and 58.8 minutes. Both printed
the figures of the run of 649a1b1 to the last digit. Most of it is `signoff run signoff/frontend.toml`, whose rows
took 8.1 minutes. The longest single run is the flatness bench at typical, about 4.8 minutes by its run folder's file times,
then the linearity bench (about 3.7 minutes a corner) and the input_cap bench (about 2 minutes a corner). The trim
bench runs its 40 samples side by side in about 2.7 minutes. The Python tests take 14 s. The same run of 649a1b1
took 16.4 minutes and 100 processor minutes while other simulations shared the machine, and its Python tests alone
took 5.8 minutes before the model tests' reference convolution went through the FFT. CI aims at 30 minutes.

Since then the trim bench runs 40 more samples, at fast MOS, 1.14 V and 85 C, for its own row. On another 8-core
machine, about half as fast per core (its flatness bench took 9.7 minutes), `signoff run signoff/frontend.toml` of
commit 405294d took 24.9 minutes of wall time and 176 processor minutes, and the trim bench's 40 samples at that
crossing alone 5.5 and 38.5. On the same machine the `.ci/run` of commit 0a1d87c, on a clean clone with an empty
HOME, took 27.8 minutes of wall time and 174.8 processor minutes and printed the `frontend` figures above to the
last digit (an identical values.csv).

Sweeps too long for CI run on the model: `make sweeps` runs the model bench at typical and, from its parameters,
the ratio at all 64 codes, the LG linearity from 1 to 50 pC in 0.5 pC steps, and the noise spectrum with the HG ENC
against the shaping time. The CSV files and plots in `doc/sweeps/` are its output, each naming the run and the
model parameters it used.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: `conveyor`, `mirror`, `trim`, `replica`, `shaper_amp`, `bias`, and the parents `shaper` (feedback around the amplifier) and `channel` |
| `benches/` | plain ngspice decks, one per analysis, printing `name = number` |
| `layout/` | `core.py`, the klayout.db script that draws the conveyor, the replica, the mirror and the trim into `build/layout/`; `merge.py`, which merges the parallel fingers of Magic's netlists into `build/merged/`; `magic.toml`, the configuration that makes those netlists; `wirecap.py`, the wire capacitance per net |
| `python/frontend/` | the channel model (`model.py`), its bench command (`model_bench.py`), the long sweeps (`sweeps.py`), measurements, the latch-up tie distances of the drawn cells (`ties.py`), the production trim procedure, the trim bench command, the bench post-processing and the datasheet's plots and tables |
| `signoff/` | `frontend.limits.toml` (the specification's rows, an exact copy of the locked file), `frontend.toml` (cells, benches, the project's own rows, faults), one configuration of kind analog for each drawn cell, and `pending` |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `datasheet.rst`, `model.md`, `design_review.rst`, `layout.md`, `crossed-corners.md`, `noise-sweep.md`, `shaper-input-common-mode.md`, the sweeps' results in `sweeps/` and one note per design failure in `failures/` |

![The drawn mirror: 13 rows of 19 five-finger units with their cascodes, a row of unit dummies and the input dummy rows above and below](doc/plots/mirror_array.png)

## Open items

Every row of the specification and of the project's own configurations is met on the extracted core. What stands in
`signoff/pending` is what is still to be built or shown:

- The VCP generator still uses two rppd resistors, which the specification does not allow (design-review case DR-30).
  An rsil-only replacement must track the mirror's cascode window by construction (DR-39).
- No supply bench yet (DR-27, DR-38, DR-43), and VCM is still a share of VDD.
- The model bench still types in the shaper's feedback network and the channel's wire loads (DR-35).
- The gain per pC against charge, the output levels at 50 pC for the ADC and the HG recovery against a linear pulse
  are not printed yet (DR-28, DR-29).
- The HG overload has no clamp (DR-21), and the mirror compression and the input conductance miss at crossings of
  the corners that the locked corners do not hold (`doc/crossed-corners.md`).
- The shaper amplifier and the bias are not drawn yet.
- The ratio for pulse shapes other than the nominal is not printed yet; the shaper's class-AB output branches are
  not built, and FEED's capacitance per finger is not yet brought to that of the LG fingers (DR-41, DR-42, DR-45 to
  DR-47, DR-49).
- The 50 pF VCP capacitor is one MIM device of 183 x 183 um, above the kit's 5625 um² (rule MIM.g, DR-48), and the
  shaper's feedback capacitors have their bottom plates on the shaper inputs.
- CI within 30 minutes with the shaper and the bias drawn is not shown yet (DR-36, DR-44, DR-48).
