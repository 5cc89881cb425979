Body effect of the V-to-I device
================================

With the body of xn on vss, the gate-source step between the thresholds is 107 mV at tt (26% of the swing) and the swing is 17% larger, because the body term (n-1)*R*dI adds to n*Ut*ln(3) and does not scale with the bias. The p-well of xn is therefore tied to its source src, which the layout must draw in a deep n-well.

The figures are from the schematic, in signoff sim runs of the vtoi bench, whose neighbouring blocks are ideal stand-in sources, at the corners named.
