# HG noise against standing current

The HG noise at slow hot is dominated by the mirror. At rest every finger runs in weak inversion
(about 0.13 uA per finger at 100 uA), so the diode and the HG copy each give close to shot noise,
and referred to the input the pair gives about 3 x 2qI_B. Their induced gate noise adds roughly a
third on top. The mirror's share therefore follows the conveyor's standing current I_B, and the
rest of the channel (shaper amplifier and feedback resistors, bias lines) leaves a floor of about
4.6 fC^2 (2.1 fC) that none of the levers below touches.

The standing current is set by the conveyor sink (10u/1u units at 10 uA, 0.1 V of rsil
degeneration), the replica's HG and LG sinks at 1/2 and 1/16 of it with the degeneration scaled the
same way, and the VBN unit in the bias block, which is unchanged.

## Sweep

Every figure is from the schematic. Noise is the `noise` bench at slow_1p14V_85C, estimated from
.noise (1 kHz to 10 GHz, divided by the HG gain of a 1 pC transient in the same bench). Full scale
is the HG figure of the `channel` bench at typ_1p20V_27C (6.25 pC). The replica column gives the
HG replica cascode.

| I_B (uA) | Mirror finger | HG replica cascode | HG noise (fC) | HG gain (V/pC) | HG full scale (V) |
|---|---|---|---|---|---|
| 200 | 2u/1u | 100u/0.5u | 3.62 | 0.0483 | 0.2834 |
| 150 | 2u/1u | 75u/0.5u | 3.41 | 0.0474 | 0.2806 |
| 100 | 2u/1u | 50u/0.5u | 3.13 | 0.0458 | 0.2760 |
| 100 | 2u/0.75u | 50u/0.5u | 3.11 | 0.0465 | 0.2786 |
| 100 | 2u/0.5u | 50u/0.5u | 3.12 | 0.0470 | 0.2807 |
| 100 | 2u/0.5u | 100u/2u | 3.13 | | 0.2799 |
| 100 | 1u/0.5u | 100u/2u | 3.10 | 0.0475 | 0.2812 |
| 75 | 2u/0.5u | 37.5u/0.5u | 2.97 | 0.0450 | 0.2761 |
| 75 | 1u/0.5u | 37.5u/0.5u | 2.92 | 0.0459 | 0.2777 |

The 150 uA and 75 uA rows use replica sinks that are not whole 10 um units (5 um fingers), so their
pedestals are off (50 mV on HG at 150 uA), which does not affect the noise. The circuit in the
netlists is the 100 uA row with 1u/0.5u fingers and the 2 um replica cascode.

## Other levers

- **Gate area.** Going from 2u/1u to 2u/0.5u fingers at 100 uA left the HG copy's induced gate
  noise at 0.87 fC (0.86 before), so in this kit's model it does not follow the gate area. Smaller
  fingers pay off in speed instead: at half the standing current the gate pole keeps its 25 MHz
  with a quarter of the gate area, and the HG full scale comes back above the 0.28 V floor.
- **Inversion level.** Noise below 2qI needs the fingers out of weak inversion at rest. The pulse
  drives the mirror to 26 times its rest current at 100 uA, and the diode's Vsg at 2.6 mA at slow
  cold is already 0.62 V with 1u/0.5u fingers against 0.67 V in the headroom budget. W/L of 2 to 4
  leaves the rest point at an inversion coefficient under 1, where gm/Id moves by about 10%.
- **Source degeneration with rsil.** A resistor only cuts the finger noise once its drop at rest
  is a few times nVt (about 80 mV). The drop grows linearly with current, so 80 mV at rest is 2 V at
  the peak. A drop of 0.13 V at the peak leaves 5 mV at rest, which removes about 6% of the mirror
  noise. This was worked out by hand and not simulated.
- **Replica degeneration.** The HG replica's 2 kOhm gives 0.37 fC^2 at 100 uA. Doubling its drop
  would halve that, but the replica must copy the conveyor sink, whose degeneration cannot grow at
  slow cold, so it was not changed.

## Result

Three recorded attempts (150 uA, 100 uA with three finger sizes, 75 uA) leave the specification's
3.0 fC unmet at every standing current that keeps the HG full scale at or above 0.28 V at typical.
The best such figure is 3.10 fC at 100 uA. 75 uA reaches 2.92 fC but the full scale drops to
0.278 V. At 100 uA the 9.63 fC^2 split as follows: mirror 4.28, replica 0.51 and conveyor 0.26
against the HG shaper amplifier 2.72, its feedback resistors 0.75 and the bias block 1.11 (core,
VG and shaper reference sources). The aim of 2.8 fC (7.84 fC^2) would need about 65 uA with the
present shaper and bias, where the full scale is lost, or noise taken out of the shaper and the
bias lines.
