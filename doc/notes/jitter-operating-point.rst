Noise operating point of the latched comparator
===============================================

The first jitter estimate ran .noise on the whole comparator just short of its
upper trip. A DC sweep of vcap to find the trip needed gmin stepping at every point
and had not finished after eleven minutes, and the operating point below the trip
converged to the discharging state in spite of a nodeset on up, because source
stepping ignores nodesets. The estimate now uses a deck without the latch, in which
ix, ii and io meet at one node ended by a noiseless sense resistor, as they meet at
the comparator node. That deck has one operating point and sweeps in seconds.

The times are those of signoff sim runs of the jitter bench at tt on the schematic.
