# No DC operating point for the whole channel at slow cold

**Seen.** At slow_1p14V_m20C ngspice's gmin and source stepping both fail on the whole channel and the transient
fallback starts from the supply's value at time zero. The first start-up bench took that state as the operating point
and reported every node half a volt off.

**Cause.** The self-biased bias block and the shapers' internal loops together do not converge from ngspice's initial
guess at that corner. The bias block alone converges.

**Fix.** The start-up bench compares the channel under test with a second channel in the same run, supplied at full
voltage from the start with its bias core set near the operating point by `.ic`. The reference must also carry more than
5 uA of core current, so a reference stuck at zero voids the run.
