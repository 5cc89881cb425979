Clamp devices longer than the gain device
=========================================

Drawing the clamp at ix and its replica at L = 0.3 um, to halve their offset, while the first gain device stayed at L = 0.15 um raised both thresholds by about 160 nA. Widening the gain device brings them back at tt, but the lower threshold then spreads over 140 nA between tt, ss and ff, against 30 nA with equal lengths, because the threshold voltages of the two lengths do not track. Every device in the clamp and gain chain keeps L = 0.15 um.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
