First logic stage on vf
=======================

To make the logic threshold follow the bias instead of the supply, c was clamped by a diode and read by an inverter supplied from vf, followed by a level shifter. The loop delay rose to 40 ns to 53 ns, because the vf inverter has little gain and trips low, near 0.4 V, where the clamped c moves slowly. The logic stays on vdd.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
