Bias start-up stalled at nanoamperes
====================================

The first start-up branch pulled current from the pmos gate line into the nmos diode and switched itself off from the diode voltage. On the 10 us supply ramp the core stalled with a few nanoamperes in its branches at every corner, because the detector saw the injected current itself and the weak injector could not outrun the coupling of the pmos gates to the rising supply.

The injector now pulls the pmos gate line to vss only, and the detector is a copy of the nmos diode, so it turns the injector off only when the core carries its own current. The wider injector drags the gate line down within a fraction of a microsecond.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
