Short upper half of p3 at the slow corner
=========================================

With the upper half of p3 at l = 0.5 um the supply error of iref was 0.43% at ss, against 0.28% with l = 1 um, while tt and ff hardly changed. The short pfet has more drain-induced barrier lowering, and at the slow corner enough of it reaches the lower half. The upper half is now 60 um by 0.75 um, which keeps the same w/l and most of the start-up speed.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
