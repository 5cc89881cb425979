Delay bench triangle too narrow
===============================

The first delay bench swept the fast triangle from 0.25 uA to 1.03 uA, which did not cross the upper threshold at ff (1.02 uA plus the loop delay), so the measurement found no edge. The fast triangles now run from 0.1 uA to 1.2 uA, and the thresholds that the delays are measured from come from a slow triangle at 0.055 nA/ns in the same run.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
