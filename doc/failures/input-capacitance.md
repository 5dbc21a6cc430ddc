# Unequal shaper input capacitance

**Seen.** The LG input dummies were first sized as 335 off cascode fingers, the count that HG has more than LG.
Measured at 5 MHz the HG input carried 1.18 pF and the LG input 0.83 pF at typical.

**Cause.** An off cascode carries less drain capacitance than an on one (no channel under the gate and a deeper
depletion), and the HG replica cascode is 87.5 um wider than the LG one.

**Fix.** The LG input now has 491 off PMOS cascode fingers and an off 87.5 um NMOS cascode. The `conductance` bench
prints both capacitances at 1 MHz (1.14 and 1.18 pF at typical).
