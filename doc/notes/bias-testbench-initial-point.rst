Bias testbench failed at its initial point
==========================================

The first bias testbench held the DAC outputs at fixed 0.6 V and 0.8 V while the supply started at 0 V, which forward-biases the pmos output junction and left ngspice without an initial point at ss. The output loads now follow the supply ramp in proportion, as the core's nodes do, and the transient starts from zero with uic.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
