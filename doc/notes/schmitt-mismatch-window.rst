Threshold window moves under mismatch
=====================================

In the first version the whole threshold window moved by up to 0.35 uA under mismatch, because an input mirror boost and its cancellation copied the error of the ii diode 13 times. The input mirror was removed, so ix is now the comparator node and the ii and io units sink from it directly, and the window's position depends only on the clamp at ix and the stages behind it. Over six samples at ss the window moves with a sigma of 50 nA at 16 units of ib1 and ib2 and 72 nA at 24 units, because the clamp's offset scales with its quiescent current, while the hysteresis width stays within 0.01 uA. A run with a 10 mV gate offset on each device in turn puts xng, xnda and xnfa first, at 20 nA to 45 nA per 10 mV.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
