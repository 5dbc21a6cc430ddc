# Split-gain PMT front end, IHP SG13G2

One channel of a photomultiplier calorimeter readout. A single common-gate current conveyor takes the whole anode
current, and one cascoded PMOS mirror copies it to a high-gain (HG) shaper at 1/2 and a low-gain (LG) shaper at 1/16.
Both copies hang off one gate node, so the gain ratio of 8.00 is set by finger counts in one array instead of by an
input impedance that moves with charge. A 6-bit trim on the LG copy takes out the mismatch, and the code chosen at
typical conditions is held at every corner. The channel runs from 1.2 V on sg13_lv devices, rsil and cap_cmim only,
and carries no clocked logic: the trim code is six static pins.

```
             VDD                                      B5..B0 (pins)
              |                                            |
 PMT --IN--[conveyor]--DRAIN--[mirror: diode 760 | HG 380 | LG 45]--[trim: 5 fingers, 64-way split]
 10 pF       NMOS CG,             low-voltage cascodes at VCP          |                |
             200 uA sink               |HG                             |LG              |DUMP
                                       |                               |<---------------+ (LG or dump)
                     [replica: 100 uA and 12.5 uA cascoded sinks]------+
                                       v                               v
                          [shaper HG: 5k || 5p, FD folded      [shaper LG, identical]
                           cascode, CMFB] -> OUTHG_P/N            -> OUTLG_P/N    (1.6 pF ADC each side)
 [bias: beta multiplier with start-up] -> 10 uA shaper references, VCM, VG, VBN, VCN, VCP, DUMP
```

## Results

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Today the run
ends in SIGNOFF FAIL, because the rows in `signoff/pending` are not met yet (see below).

| Command | What it does |
|---|---|
| `make typical` | installs the Python packages, runs the channel and power benches at the typical corner and prints their results table |
| `make test` | installs the Python packages, runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` runs `make test` and prints `signoff/pending`.

RUN_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file: `conveyor`, `mirror`, `trim`, `replica`, `shaper_amp`, `bias`, and the parents `shaper` (feedback around the amplifier) and `channel` |
| `benches/` | plain ngspice decks, one per analysis, printing `name = number` |
| `python/frontend/` | measurements, the production trim procedure, the trim bench command and the bench post-processing |
| `signoff/` | `frontend.limits.toml` (the specification's rows, an exact copy of the locked file), `frontend.toml` (cells, benches, the project's own rows, faults) and `pending` |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | `datasheet.rst`, `design_review.rst` and one note per design failure in `doc/failures/` |

## Open items

Everything in `signoff/pending` is measured and printed at every run but not met yet, or not built yet. The Python
model, the model bench, the drawn layout of the conveyor, mirror, replica and trim, and the second circuit fault and
the layout fault are not built yet.
