Cascode bias diode broke the transient at ss
============================================

With the vcas diode drawn at 0.42 um by 20 um, the bias testbench could not find its initial point at ss, while tt and ff ran. The device sits at the edge of the model's length bins. At 15 um the testbench runs at every corner, and the diode still places the unit drains about 0.1 V above vss.

The first cascodes (0.5 um long on 40 nA of bias) also delayed start-up to 4.1 us at ss, because the vcas line charged slowly. Cascodes of 0.25 um on 60 nA bring it back to 2.4 us.

The figures are from the schematic, in signoff sim runs of the dac and bias benches and of design-time decks that were not kept, at the corners named.
