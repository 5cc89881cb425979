A node named gnd shorts the current meter
=========================================

The vtoi bench measured I_in with a 0 V source from the block's vss to a node named gnd, and ngspice aborted the DC sweep with a shorted source. ngspice reads gnd as node 0. The node is now named dutvss.

The figures are from the schematic, in signoff sim runs of the vtoi bench, whose neighbouring blocks are ideal stand-in sources, at the corners named.
