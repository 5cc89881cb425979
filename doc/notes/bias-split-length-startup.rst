Split-length bias started too late
==================================

The first split-length bias used large upper halves (96 um by 1 um for n1 and n2, 160 um by 1 um over the eight p2 units), and start_us grew to 5.4 us at tt, 5.3 us at ss and 5.6 us at ff. The split p2 passes little current until vdd is near 1.25 V (1.3 V at ss), and the 192 um2 of upper gate on ng slowed the rise of ng further. The detector therefore released the injector late, p3 drove up to 8 uA into the DAC gate line while pg was held low, and the overcharged line then discharged slowly through its weak-inversion diode.

The upper halves were made shorter and narrower at the same w/l ratio. With n1u and n2u at 48 um by 1 um the nominal corners passed, but ss at 1.98 V still took 5.01 us, so they are now 36 um by 0.75 um (p1u and p2u at 0.5 um, p3u at 0.75 um). This costs about 0.07% of supply error at ss and brings start_us to 4.6 us at ss with 1.98 V and 4.3 us at ff. The tail of the overcharged gate line still sets start_us.

The figures are from the schematic, in signoff sim runs of the bias and bias_loop benches and of design-time decks of the bias that were not kept, at the corners named.
