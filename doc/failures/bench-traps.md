# Bench traps met on the way

- **Measures on expressions.** `.meas ... par('v(a)-v(b)')` builds a hidden vector that `.save` does not keep, so the
  first channel bench failed with "no such vector". Every bench now forms its differences with `let` in `.control`.
- **`.save` and `.noise`.** A `.save` line in the noise bench left the noise analysis with no data. The noise bench
  saves everything.
- **Noise sources.** With a summary count, ngspice prints each device's sources by name and also a bare name whose
  value is no part of the total (larger than the total itself). The named sources add up to the total in quadrature,
  so `frontend.post` ranks those alone.
- **Parallel `signoff sim`.** Two runs of one bench share a build folder and overwrite each other. Runs were kept one
  bench at a time.
