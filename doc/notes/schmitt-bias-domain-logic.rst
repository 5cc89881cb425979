First logic stage on vf
=======================

To make the logic threshold follow the bias instead of the supply, c was clamped by a diode and read by an inverter supplied from vf, followed by a level shifter. The loop delay rose to 40 ns to 53 ns, because the vf inverter has little gain and trips low, near 0.4 V, where the clamped c moves slowly. The logic stays on vdd.
