Bias current followed the supply
================================

The reference current rose about 8% from 1.4 V to 1.98 V at every corner (8.0% at tt with a plain diode load), and every DAC current with it. With ideal cascodes placed one at a time, the drain of n1 accounted for 7.3% of it. The drain of n1 follows vdd through the diode of p1, and nfet_01v8 in weak inversion turns that drain swing into current through drain-induced barrier lowering, even at l = 4 um. The drains of p2 and p3 added about 0.3% and 0.4%.

Every mirror and ratio device is now split into a long lower half and a wide upper half on the same gate (n1, n2, p1, p2 and p3). The upper half holds the lower drain a few Ut from its source and absorbs the supply swing, and n1 and n2 now have equal lower drain voltages. The supply error of iref (iref_supply_pct in the bias testbench) fell to 0.31% at tt, 0.36% at ss and 0.27% at ff, and stays below 0.37% at 0 C and 70 C.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
