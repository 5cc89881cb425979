Cascode on the second gain device
=================================

A cascode with its gate on vf was placed on the second gain device to remove its Miller load from b. The falling edge became faster, but the rising edge slowed by up to 25 ns, both thresholds fell by about 100 nA at tt, and they moved by a further 45 nA between 1.4 V and 1.8 V. Behind the cascode the short-channel gain device runs at a lower drain voltage than c's trip point, so it is weaker at a given b and the stage trip moved, and the supply dependence was not traced further. The cascode was not kept.

The figures are from the schematic, in signoff sim runs of the schmitt and schmitt_delay benches, whose DAC sinks and V-to-I output are ideal stand-ins, and of design-time decks that were not kept, at the corners named.
