Clamp resized without the bias currents
=======================================

Doubling the clamp devices at ix and the first gain device, to halve the clamp resistance at the same bias currents, left up stuck high at every input current. Over the whole input sweep b stayed between 0.34 V and 0.43 V, so the first gain device drew more than its load even below the lower threshold, and the exact imbalance was not traced. The clamp currents and the stage loads are now raised together through the unit counts of ib1 and ib2, with the device sizes unchanged, which keeps every trip point where it was.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
