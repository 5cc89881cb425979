Supply sweep measure failed at its end point
============================================

The first version of the iref_supply_pct measure used `meas dc ... find ... at=1.4` on a sweep that starts at 1.4 V. ngspice reported the point as out of interval, the measure failed and the run was voided. The end points of the sweep are now read from the swept vector by index, and only the 1.8 V point, inside the sweep, uses a measure.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
