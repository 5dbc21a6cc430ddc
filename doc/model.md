# Channel model

The model follows one pulse through the channel, one function a stage (`python/frontend/model.py`). Every parameter
comes from block simulations that the model bench makes at the corner under test, in the same run. Only physical
constants and design values are typed in: the finger counts, the 10 pF anode with its 10 Ohm, the pulse shape and
the trim law. The bench then simulates the whole channel on the same netlists and holds the model's LG peak to
the transistors' from 1 to 50 pC, which is the specification's model agreement row (2%).

## Stages

**PMT pulse.** A charge Q arrives as a triangle with 4 ns rise and 36 ns fall, so its peak is Q / 20 ns.

**Conveyor.** The anode capacitance charges through the 10 Ohm and the conveyor's input resistance, which falls
as the current rises. With I the current pulled out of IN,

    tau_in(I) = (C_anode + C_IN) (R_series + 1 / g_in(I)),    dI/dt = (i_pmt - I) / tau_in(I)

and the drain current is the DC transfer I_D(I). At typical, 1/g_in is 381 Ohm at rest and about 34 Ohm at the
50 pC peak, so tau_in goes from 4 ns to 0.5 ns.

**Mirror.** The gate node and the diode finger's drain form a second-order section whose coefficients move with
the drain current. We write it so that it keeps its charge, because a plain y + a(y) y' + b(y) y'' = u loses some
of every large pulse (7% at 25 pC) once b falls with current:

    q' = u - y,    y' = (q - A(y)) / b(y),    A(y) = integral of a from rest to rest + y

Here u is the drain current above rest and y is the current that the gate voltage stands for. Small-signal, this is
1 / (1 + a s + b s^2). The output is the mirror's DC transfer F(I_D) at mid code, replica subtracted, which holds
the copy ratio and its compression. For another code or a mismatch sample it is scaled by the copy:

    n_HG = 380 (1 + delta_HG),    n_LG = (45 + 5 code / 64) (1 + delta_LG),    ratio = n_HG / n_LG

so the ratio is 8.00 at code 32, 8.444 at code 0 (+5.56%) and 7.612 at code 63 (-4.85%).

**Shaper.** Each shaper is its feedback pair times a closed-loop factor L(s), clipped at its largest differential
output:

    V(s) = L(s) R_f / (1 + s R_f C_f) I(s),    L(s) = (n0 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2 + d3 s^3)

L(0) = T0 / (1 + T0) holds the finite loop gain. L(s) needs a pole-zero pair near 6 MHz as well as its poles near
50 MHz and above, because it rises a little between 1 and 10 MHz (from 0.976 to 0.992 at typical).

**Pedestal.** At rest the replica leaves a residual current I_res on each shaper input, so the output rests at
I_res R_f L(0) plus the shaper's offset. The residual moves with the code by (n_LG - 47.5) I_rest / 760.

**Noise.** The output noise density of each gain is

    S_out(f) = S_p(f) |H(f)|^2 + (8kT / R_f + e_n^2(f) |1 / R_f + j 2 pi f (C_f + C_in)|^2) |Z(f)|^2

where S_p is the core's noise referred to the PMT current, H the small-signal transfer of the whole channel at rest,
Z the shaper's transimpedance, e_n the shaper's series noise and C_in the capacitance that the core leaves on the
shaper input. The ENC is the square root of S_out integrated from 1 kHz to 10 GHz, divided by the model's own peak
for 1 pC. It is an estimate from .noise, as the noise bench's is.

## Where each parameter comes from

The bench runs three decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The channel's transient runs beside the
two block decks, which run one after the other because the shaper deck needs the core's input capacitances.

| Parameter | Deck | How it is read |
|---|---|---|
| g_in(I), I_D(I) | core: DC sweep of the PMT current, -40 uA to 2.8 mA | slope of V(IN), drain current through a 0 V source |
| C_IN | core: AC at ten currents from rest to 2.7 mA | single-pole fit of the drain current, less 10 pF, median over currents |
| a(I), b(I) of each copy | core: the same AC runs | fit of HG or LG current over drain current, 1 to 20 MHz |
| F_HG, F_LG | core: the same DC sweep, HG and LG held at 0.54 VDD | current into each held input |
| I_res | core: the same sweep at zero PMT current | current into each held input |
| C_in of each gain, and of HGN and LGN | core: AC on each held input at 10 MHz | imaginary part of its current |
| S_p | core: .noise of each held input's current (read as a voltage), input source the PMT current | input-referred density |
| R_f, C_f | shaper: one rsil and one cap_cmim of the feedback's size, alone | DC current at 0.1 V, AC current |
| L(s) | shaper: AC of each shaper on the bias block, each of its two inputs loaded with the core's capacitance on it | rational fit of Z / Z_f up to 60 MHz |
| clip | shaper: DC sweep of the input current to 200 uA | largest differential output |
| offset | shaper: operating point | differential output at rest |
| e_n(f) | shaper: .noise of HG, input source the test current | input-referred density less 8kT / R_f, over the admittance |

The core deck holds the four shaper inputs (HG, LG and their twins HGN and LGN) at 0.54 VDD, where the shapers hold them, and solves its operating point
by gmin stepping straight away (`noopiter`, `gminfactor=3`), because every AC run solves it again. The bench fails
with the deck's log named when ngspice reports an error, when a file or a value is missing or garbled, or when a fit
gives an unstable or rising response. It prints the worst fit error of the blocks (`block_fit_error_pct`, 0.8% to
2.3%) and how far the AC poles of the conveyor stray from its DC formula (`conveyor_pole_error_pct`, 1.1% to 4.3%).

| Parameter | typ_1p20V_27C | slow_1p14V_85C | slow_1p14V_m20C | fast_1p26V_m20C |
|---|---|---|---|---|
| 1/g_in at rest (Ohm) | 381 | 478 | 403 | 293 |
| C_IN (pF) | 0.29 | 0.27 | 0.30 | 0.30 |
| LG mirror a at rest, at 2.5 mA above (ns) | 9.53, 1.18 | 13.05, 1.37 | 7.72, 1.03 | 7.05, 1.07 |
| R_f (Ohm), C_f (pF) | 4909, 5.00 | 6607, 5.50 | 4784, 5.50 | 3611, 4.50 |
| shaper loop gain T0 | 38.4 | 37.4 | 36.7 | 38.9 |
| clip (V) | 0.719 | 0.709 | 0.667 | 0.684 |

## Model against transistors

Both tables are from the model bench of `signoff run signoff/frontend.toml` at commit 405294d. The transistor
figures are the whole channel with the extracted conveyor, mirror, trim and replica (merged fingers) and the
schematics of the shapers and the bias, at code 32 with no mismatch. Gains are slopes over 1, 2 and 4 pC, and the
HG output is saturated from 15 pC on.

| Corner | lg_peak_error_pct | HG gain (mV/pC) model, transistors | LG gain (mV/pC) model, transistors | Ratio model, transistors | HG pedestal (mV) model, transistors | LG INL (% FS) model, transistors | HG ENC (fC), model |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.68 | 46.98, 46.92 | 5.862, 5.842 | 8.013, 8.031 | 8.50, 8.72 | 0.28, 0.32 | 2.58 |
| slow_1p14V_85C | 1.08 | 48.96, 48.81 | 6.108, 6.071 | 8.016, 8.041 | 9.56, 10.41 | 0.37, 0.38 | 2.60 |
| slow_1p14V_m20C | 0.47 | 44.63, 44.66 | 5.566, 5.555 | 8.019, 8.040 | 4.51, 4.52 | 0.21, 0.31 | 2.27 |
| fast_1p26V_m20C | 0.47 | 43.13, 43.12 | 5.385, 5.377 | 8.009, 8.020 | 7.91, 7.98 | 0.22, 0.25 | 2.71 |

The model sits 0.05% to 1.1% above the transistors from 1 to 8 pC and up to 0.46% below them from 15 to 50 pC. The
low side comes from the HG overload, which the model leaves out. On an earlier build, a scratch run at typical of the
core with the HG input held at 0.54 VDD and LG into its own shaper gave 0.1490 V at 25 pC, against 0.1488 V from the
model and 0.1504 V from the whole channel, where HG clips and its input rises. The rise reaches LG through the 53 fF
that the mirror's extraction holds between the HG and LG nets (`Cw17`). The same whole-channel transient with that
one capacitor taken out of a scratch copy of the merged mirror gave 0.1484 V. The model has no HG input voltage, so
it cannot carry this term, and on that build the LG peak of the drawn channel was about 1% higher with HG overloaded
than it would have been from its own current. The high side is the mirror near rest. In a scratch transient of the
core alone at typical, the model's LG current for 1 pC peaked 1.2% above the core's with the same charge, and its
second-order fit at rest is off by about 1% near 20 MHz. The model's HG/LG ratio is 0.1% to 0.3% under the
transistors' untrimmed one at every corner, so a trim code must come from the transistors. The noise bench's own HG
figure at slow_1p14V_85C (2.61 fC in the same run) is within 0.01 fC of the model's 2.60 fC.

A whole model bench run took 2.3 to 2.7 minutes of wall time and 87 s to 123 s of CPU a corner in that run
(`model_seconds`, `model_cpu_seconds`), most of it in the channel's transient (1 ns step, reltol 1e-4).
