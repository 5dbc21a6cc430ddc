# Bias first cut

- **PTAT VCP drop.** A drop made from the core current missed the slow cold window by about 10 mV. VCP is now a
  cascode-replica diode between two rsil resistors.
- **VCM from the core current** spread by 25 mV over process. A share of VDD now cancels the process shift of the diode.
- **RC filter on the PMOS gate line.** It held the PMOS sources off during the supply ramp and stretched start-up to
  1.98 us at slow hot. It was removed, at the cost of about 20% more VBN noise.
- **ngspice crash.** `alterparam` followed by `reset` crashed ngspice with the kit's OSDI models, so no bench changes a
  parameter that way. The trim bench steps the code on the pins inside one transient instead.
