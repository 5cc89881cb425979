Threshold shift from faster gain stages
=======================================

Raising ib2 from 24 to 56 units took the loop delay at ss, 1.4 V from 33.7 ns to
22.9 ns (schmitt_delay block bench with estimated wire loads, 16:05, schematic). Raising
ib1 did not help (34.4 ns at 40 units). It also moved both thresholds up by 0.13 uA at
tt and ss and 0.08 uA at ff (the lower threshold read 0.447, 0.458 and 0.401 uA). The
gain devices carry only four and sixteen times the clamp's quiescent current at the
clamp centre, so with the heavier loads each stage trips above the centre.

Scaling xng and xnh to the new load ratio overshot. With xng at 9 um the lower
threshold fell to 0.13 to 0.24 uA, the spread over the corners grew, and the delay rose
to 36 ns at ss. Raising ib1 with ib2 raised the clamp reference at ss, 1.4 V, 0 C out of
its headroom. The DAC's I_I count was lowered from 32 to 20 units instead, which puts
the lower threshold at 0.28 to 0.34 uA and the upper at 0.92 to 0.98 uA over the three
corners, where they were before.
