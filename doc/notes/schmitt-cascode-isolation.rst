Common-gate isolation of node a
===============================

A common-gate device was tried between the large mirror node and a small comparator node, to cut the capacitance that the overdrive ramp has to charge. Its gate reference put the mirror side near 0.45 V while the clamp held the comparator side near 0.5 V, so the device ran in triode and the thresholds moved. The variant was dropped, because a reference that keeps the device saturated over the corners did not fit under 1.4 V together with the follower clamp.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
