# M-2M trim divider too slow at the pulse peak

**Seen.** A scratch simulation of the planned M-2M PMOS divider (15u/0.4u units, five-finger feed) at typical kept only
0.66 of bit 0's share at the peak of a 4 pC pulse (0.15 at 50 pC), and the code 31 to 32 step at the peak was 0.65%,
four LSB, instead of 0.164%. At DC the ladder was exact.

**Cause.** The feed rests at 1.3 uA, and each ladder node carries tens of femtofarads that must charge before the low
bits see the new current.

**Fix.** The trim now takes five whole mirror fingers and splits their current with 64 identical cascode units (one
finger cascode divided by 64), switched in binary groups to LG or DUMP. The split node behaves like a finger's own
cascode source. The code 31 to 32 step at the peak is 0.163 to 0.166% at every corner. Per-bit mirror devices were also
tried: narrow ones drift 0.6 to 2.1 times in weight over corners, long or stacked ones keep about half their share at
the peak.
