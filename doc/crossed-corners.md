# Crossed corners

The locked corners put process, supply and temperature together in the usual way (slow parts at low supply,
fast parts cold at high supply). We also ran each block's shortest bench once at the crossings that the
specification's ranges allow, outside CI, from a scratch configuration that holds the project's benches and rows
with these four corners instead of the locked ones:

| Corner | MOS | VDD (V) | Temperature (C) | rsil and cap_cmim |
|---|---|---|---|---|
| slow_1p26V_m20C | ss | 1.26 | -20 | wcs |
| fast_1p14V_85C | ff | 1.14 | 85 | bcs |
| slowmos_fastrc_1p14V_85C | ss | 1.14 | 85 | bcs |
| fastmos_slowrc_1p26V_m20C | ff | 1.26 | -20 | wcs |

Every figure below is `signoff sim` on the schematic of every cell (the configuration has no layout keys), with
the circuits and benches of commit 83a36b4, which added this table and still set VCP from a share of VDD. A row that
is judged at typical alone (full scale at typical) is shown for reference only.

| Block and bench | Figure | slow_1p26V_m20C | fast_1p14V_85C | slowmos_fastrc | fastmos_slowrc | Row |
|---|---|---|---|---|---|---|
| bias, `startup` | start_us (us) | 1.57 | 1.58 | 1.59 | 1.52 | at most 2, met |
| bias, `power` | total_mw (mW) | 3.39 | 4.39 | 3.93 | 3.83 | at most 6.5, met |
| trim, `trim_span` | code 0, code 63 (%) | -5.27, 5.10 | -5.28, 5.13 | -5.27, 5.11 | -5.27, 5.12 | met |
| trim, `trim_step` | step_pct (%) | 0.165 | 0.144 | 0.161 | 0.139 | 0.12 to 0.21, met |
| mirror, `mirror_sweep` | compression_pct (%) | 0.03 | 1.45 | 0.19 | 0.91 | at most 0.2, **missed** at two |
| replica and mirror, `conductance` | HG, LG (uS) | 0.35, 0.06 | 0.64, 1.01 | 0.58, 0.23 | 0.34, 0.09 | at most 0.5, **missed** at two |
| shaper, `stability` | worst differential, CM margin (deg) | 75.8, 67.0 | 76.5, 62.1 | 76.7, 67.4 | 75.2, 66.4 | 60 and 55, met |
| shaper, `input_cap` | ratio shift, HG and LG (%) | 0.22, 0.12 | 0.34, 0.13 | 0.23, 0.03 | 0.21, 0.09 | at most 0.5, met |
| channel, `channel` | HG, LG full scale (V) | 0.280, 0.285 | 0.306, 0.311 | 0.309, 0.321 | 0.273, 0.280 | at least 0.25, met |
| conveyor and mirror, `linearity` | lg_inl_pct_fs (%) | 0.45 | 1.17 | 0.59 | 0.97 | at most 1, **missed** at one |

Three rows were missed at the crossings, all where fast MOS meet a high temperature or slow passives:

- The mirror's compression at fast_1p14V_85C (1.45%) and fastmos_slowrc (0.91%) was the VCP window that the locked
  fast cold corner also missed (1.03%), because the bias block then set VDD - VCP from a share of VDD.
- The LG linearity at fast_1p14V_85C (1.17%) followed from the same compression at the 50 pC peak.
- The conductance on the LG input at fast_1p14V_85C (1.01 uS) and on the HG input at slowmos_fastrc (0.58 uS) comes
  from hot leakage and the replica cascodes' output conductance in fast, hot silicon. It was not analysed further.

## After the new VCP generator

VCP now comes from a Vsg multiplier of rsil and rppd fed from the core (the failure note on the mirror cascode
window, third attempt). The benches that the old VCP had failed were run again at the two fast crossings, on the
schematic, from the same kind of scratch configuration (`signoff sim ... --schematic`):

| Block and bench | Figure | fast_1p14V_85C | fastmos_slowrc_1p26V_m20C | Row |
|---|---|---|---|---|
| mirror, `mirror_sweep` | compression_pct (%) | 0.548 | 0.178 | at most 0.2, **missed** at one |
| conveyor and mirror, `linearity` | lg_inl_pct_fs (%) | 0.47 | 0.33 | at most 1, met |
| conveyor and mirror, `linearity` | vcp_excursion_mv, hg_recovery_ns | 36, 164 | 31, 140 | printed |
| replica and mirror, `conductance` | HG, LG (uS) | 0.69, 0.54 | not run | at most 0.5, **missed** |

The linearity is mended at both crossings and the compression at fastmos_slowrc. Fast MOS at 85 C and 1.14 V still
compresses 0.55%. Its cascode window was not swept, so we do not know yet whether any VCP holds the row there. Both
inputs' leakage conductance is above the row as well. The other crossings were not run again. These misses are listed in `signoff/pending`
under `crossed_corners`, and the locked corners stay as they are.

## Trimmed ratio at every crossing

The trim bench ran at the twelve crossings of 1.14 and 1.26 V, -20 and 85 C and typical, slow and fast MOS, each with
the passives of its MOS corner (typical, wcs and bcs), over 40 mismatch samples. For each sample the code is chosen
at typical with that sample's draw and held at the crossing. Every figure is `signoff sim signoff/frontend.toml trim
--corner CORNER --at vdd=VDD --at temp=TEMP --samples 40` at commit 690ca70, with the conveyor, mirror, trim and
replica from their extraction and the shapers and bias from their schematics. Drift is the held code's change of
ratio from typical.

| MOS | VDD (V) | Temperature (C) | After trim, least to greatest (%) | Drift, mean (%) | Drift, sigma (%) |
|---|---|---|---|---|---|
| tt | 1.14 | -20 | -0.183 to +0.210 | +0.011 | 0.065 |
| tt | 1.14 | 85 | -0.152 to +0.301 | +0.094 | 0.062 |
| tt | 1.26 | -20 | -0.233 to +0.224 | -0.028 | 0.065 |
| tt | 1.26 | 85 | -0.187 to +0.289 | +0.035 | 0.065 |
| ss | 1.14 | -20 | -0.092 to +0.382 | +0.092 | 0.092 |
| ss | 1.14 | 85 | -0.073 to +0.316 | +0.124 | 0.050 |
| ss | 1.26 | -20 | -0.178 to +0.314 | +0.040 | 0.087 |
| ss | 1.26 | 85 | -0.102 to +0.319 | +0.080 | 0.050 |
| ff | 1.14 | -20 | -0.200 to +0.167 | -0.063 | 0.052 |
| ff | 1.14 | 85 | -0.230 to +0.295 | +0.062 | 0.086 |
| ff | 1.26 | -20 | -0.316 to +0.126 | -0.107 | 0.059 |
| ff | 1.26 | 85 | -0.258 to +0.267 | 0.000 | 0.087 |

Every sample holds 0.5% at every crossing. The widest is slow MOS at 1.14 V and -20 C (+0.382%), a locked corner,
where the drift's sigma is also largest. Fast MOS at 1.14 V and 85 C is kept as an own row of every signoff run
(`ratio_trimmed_fast_1p14V_85C`, with its drift's mean and sigma printed beside it), because that is where the
shaper amplifier's PMOS output cascodes have the least headroom. Before they moved to 0.5 um it read +0.579% in one
sample of 40 (failure note "Trimmed ratio drifts at fast MOS, 1.14 V and 85 C").
