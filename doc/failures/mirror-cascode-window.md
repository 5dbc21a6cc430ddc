# Mirror diode cascode out of saturation at rest

**Seen.** The `mirror_sweep` bench showed the LG over diode gain changing by 0.6% from 0.2 to 2.75 mA at typical,
against 0.2% allowed. At 0.2 mA the diode finger sat at 0.36 V of Vsd and the LG finger at 0.44 V.

**Cause.** In the low-voltage cascode mirror the diode's cascode source must sit at least a Vdsat above DRAIN, which
is a finger's Vsg below VDD. At 0.26 uA a finger the Vsg is only about 0.37 V, so with VDD - VCP at 0.845 V the diode
cascode ran in triode at rest and its finger saw another Vsd than the output fingers. At the peak the same VCP is what
the fingers need. A scan of VDD - VCP against cascode density shows no fixed VCP that suits 0.2 and 2.75 mA at every
corner with quarter-density cascodes.

**Fix.** VDD - VCP was moved to about 0.78 V at typical (the bias block's `xrcp_top`), which brings typical to 0.16%.
The fast cold corner still reads 0.46%, so the row stays on the pending list. A VCP that follows the diode current is the
next step.
