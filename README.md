# Split-gain PMT front end, IHP SG13G2

One channel of a photomultiplier calorimeter readout. A single common-gate current conveyor takes the whole anode
current on top of a 100 uA standing bias, and one cascoded PMOS mirror copies it to a high-gain (HG) shaper at 1/2
and a low-gain (LG) shaper at 1/16. Each shaper holds its own inputs at VCM, so no input-node capacitance takes
charge from the pulse.
Both copies hang off one gate node, so the gain ratio of 8.00 is set by finger counts in one array instead of by an
input impedance that moves with charge. A 6-bit trim on the LG copy takes out the mismatch, and the code chosen at
typical conditions is held at every corner. The channel runs from 1.2 V on sg13_lv devices, rsil and cap_cmim only,
and carries no clocked logic: the trim code is six static pins.

```
             VDD                                           B5..B0 (pins)
              |                                                 |
 PMT --IN--[conveyor]--DRAIN--[mirror: diode 760 | HG 380 | LG 45 | feed 5]--FEED--[trim: 64-way cascode split]
 10 pF       NMOS CG,               low-voltage cascodes at VCP       |                    |          |DUMP
             100 uA sink                 |HG                          |LG <----------------+          v
                                         |                            |                          (bias)
                   [replica: 50 uA and 6.25 uA cascoded sinks]--------+
                                         v                            v
                          [shaper HG: 5k || 5p, FD folded      [shaper LG, identical]
                           cascode, CMFB on the inputs]         -> OUTLG_P/N   (1.6 pF ADC each side)
                           -> OUTHG_P/N
 [bias: beta multiplier with start-up] -> shaper references, VCM (0.54 VDD), VG, VBN, VCN, VCP, DUMP
```

## Results

Every figure below is from the `.ci/run` of commit 8539b59 on a clean clone (the whole `signoff run` of every
configuration, which ended in SIGNOFF OPEN for `frontend` and SIGNOFF PASS for `conveyor`, `mirror`, `replica` and
`trim`). The conveyor, the replica, the mirror and the trim are simulated from their extraction (Magic's netlists
with parallel fingers merged), and the shapers and the bias from their schematics. `doc/results.rst` holds each
corner of that run. The model's agreement comes from the model bench in the same run, which puts the Python model
beside the extracted core at every corner. Worst means the worst corner or sample of the row.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| HG full scale at 6.25 pC and LG at 50 pC, typical | 0.28 to 0.44 V | 0.291 V (HG) | typ_1p20V_27C | met |
| the same, every corner | 0.25 to 0.48 V | 0.268 V (HG) | fast_1p26V_m20C | met |
| ratio after trim, 10 samples a corner | within 0.5% | +0.368% | slow_1p14V_m20C | met |
| ratio before trim (stretch, reported) | none | -0.60 to +1.18% | all | printed |
| ratio flatness, 0.2 to 5 pC | 0.3% | 0.141% | typ_1p20V_27C | met |
| LG linearity, 1 to 50 pC, HG saturated | 1% of FS | 0.38% | fast_1p26V_m20C | met |
| HG noise, estimated from .noise | 3 fC | 3.27 fC | slow_1p14V_85C | pending |
| HG noise, stretch | 1.5 fC | 3.27 fC | slow_1p14V_85C | printed |
| differential phase margin, both shapers in place | 60 deg | 74.6 deg | fast_1p26V_m20C | met |
| common-mode phase margin, both shapers in place | 55 deg | 63.5 deg | fast_1p26V_m20C | met |
| bias start-up from a 1 us supply ramp, every bias line and both outputs | 2 us | 1.89 us | slow_1p14V_85C | met |
| power at rest | 6.5 mW | 3.84 mW | typ_1p20V_27C | met |
| model against transistors, LG peak, 1 to 50 pC | 2% | 1.79% | slow_1p14V_85C | met |

With the mirror from its schematic (and the earlier VCP divider) the HG noise was 2.91 fC, so the drawn mirror's
wiring on the HG input costs about 0.35 fC (`doc/noise-sweep.md`).

The project's own rows keep the design-review cases (see `doc/design_review.rst`).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| trim span, code 0 and code 63 against 32 | beyond -5% and +5% | -5.27% and +5.09% | slow_1p14V_m20C | met |
| code 31 to 32 step at the peak of 4 pC | 0.12 to 0.21% | 0.146 to 0.165% | all | met |
| 0.2 pC ratio at ten times tighter tolerance | 0.03% | 0.0006% | typ_1p20V_27C | met |
| 1 pF on either shaper input, untrimmed ratio shift | 0.5% | 0.481% | slow_1p14V_85C | met |
| mirror compression, rest to the 50 pC peak | 0.2% | 0.178% | slow_1p14V_85C | met |
| conductance on a shaper input | 0.5 uS | 0.455 uS (HG) | fast_1p26V_m20C | met |
| drawn conveyor, sink current against 100 uA | within 5% | -3.24% | all | met |
| drawn replica, sink currents against 50 and 6.25 uA | within 10% | -5.26% (HG) | all | met |
| drawn mirror, HG over LG gain drift, rest to peak | within 0.1% | under 0.0001% | all | met |
| drawn trim, LG share of a FEED pulse's charge against the code | within 0.5 LSB | -0.019 LSB | all | met |

The plots in `doc/plots/` are made by `make plots` (`python/frontend/plots.py`) from the logs of that run, and the
mirror's picture by `make layout-picture`.

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Today the run
ends in SIGNOFF OPEN, which is not a sign-off: every item that fails stands in `signoff/pending` (see below).

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, draws the layout, runs the channel and power benches at the typical corner and prints their results table |
| `make test` | installs the Python packages, runs the Python tests, draws the layout, then `signoff run` on every configuration in `signoff/` |
| `make sweeps` | the long sweeps on the model, into `doc/sweeps/` (not part of CI) |
| `make plots` | the datasheet's plots from the last whole run, into `doc/plots/` (not part of CI) |

`.ci/run` runs `make test` and prints `signoff/pending`.

The `.ci/run` of commit 8539b59 took 8.9 minutes of wall time on 8 cores, on a clean clone with an empty HOME
(processor time was not recorded). Most of it is `signoff run signoff/frontend.toml`, whose rows took 6.9 minutes.
The trim bench is the longest: each of its 40 runs takes one ngspice process at the typical corner and two at the
others. The model bench takes about 35 s of wall time a corner. A machine twice as slow would take about 18
minutes, inside the 30 minutes that CI aims at.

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
| `python/frontend/` | the channel model (`model.py`), its bench command (`model_bench.py`), the long sweeps (`sweeps.py`), measurements, the production trim procedure, the trim bench command, the bench post-processing and the datasheet's plots and tables |
| `signoff/` | `frontend.limits.toml` (the specification's rows, an exact copy of the locked file), `frontend.toml` (cells, benches, the project's own rows, faults), one configuration of kind analog for each drawn cell, and `pending` |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `datasheet.rst`, `model.md`, `design_review.rst`, `layout.md`, `crossed-corners.md`, `noise-sweep.md`, `shaper-input-common-mode.md`, the sweeps' results in `sweeps/` and one note per design failure in `failures/` |

![The drawn mirror: 13 rows of 19 five-finger units with their cascodes, the LG dummy rows above and below](doc/plots/mirror_array.png)

## Open items

Everything in `signoff/pending` is measured and printed at every run but not met yet. The HG noise misses by 0.27 fC
at slow hot after three recorded attempts on the mirror and one on the shaper. The HG overload case of the design
review (DR-21) has no clamp yet, and the mirror compression and the input conductance miss at crossings of the corners
that the locked corners do not hold (`doc/crossed-corners.md`).
