Gain stage trip outside the clamped swing
=========================================

A second gain device drawn at L = 0.5 um behind a clamp built from L = 0.15 um devices never reached its load current inside the clamped swing of b, so c stayed high and up never left 0. The trip of each gain device must lie inside the swing of the clamped node that drives it. Every clamp and gain device now uses L = 0.15 um, and each gain device is a whole multiple of its clamp diode, matched to the ratio of its load current to the clamp quiescent current.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
