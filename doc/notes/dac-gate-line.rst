DAC gate line against bias start-up
===================================

Every unit of the DAC hangs on one gate line, which the bias charges at power-up. The units are 1 um by 2 um, and the line carries 480 of them (28 reference, 6 for the cascode bias, two switched copies of 127, and 192 for the fixed outputs), plus the bias's own 30 um2 comparator device. That is about 990 um2 of gate, which in weak inversion loads the line with about 2.3 pF (measured from its slew rate at ss).

With iref alone (0.24 uA at ss) the line needs about 5 us to reach its 0.5 V level, so the bias charges it through a boost follower until it is about 50 mV short of the final level. Larger units would lower the mismatch but load the line in proportion. At this size the unit current mismatch is about 8 % per unit at ss, which puts about 1 % on the ratio of the charge current to io.

The figures are from the schematic, in signoff sim runs of the dac and bias benches and of design-time decks that were not kept, at the corners named.
