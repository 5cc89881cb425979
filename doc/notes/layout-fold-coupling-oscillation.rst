Parasitic oscillation at ff through the fold node
=================================================

With the first floorplans the extracted core oscillated at 12 to 50 MHz at ff (1.98 V, 70 C) in the core bench, with vcap swinging 55 mV about 0.6 V, c held near 0.95 V, n1 swinging 0.75 to 1.44 V, and gv and ga never switching, so the switching pair never steered I_o and the Schmitt trigger had no hysteresis (`signoff sim signoff/katro_core.toml core --corner ff --samples 0`, 16:22, extracted layout, 11.87 MHz). The trim bench at ff gave no whole clock at code 32 (16:24). The schematic at ff gave 1.61 MHz in the same bench (16:23), and so did the schematic with every block wrapped in its extracted wire loads to vss.

The cause is coupling, not load. The extracted core at ff oscillated normally once every coupling capacitor was replaced by two capacitors to vss, and the search over groups of couplings (ngspice on copies of the extracted netlist at ff, 6 us each, 16:45 to 16:56) narrowed it to the couplings of the V-to-I's fold node to up, upb and vcap. upb was coupled to fold by 0.86 fF, mostly where the risers of xn and xcg passed under the upb track of their channel. upb is in antiphase with ix, and a charge pushed into fold reaches ix through xcg, so the coupling closes a fast negative loop around the comparator and its inverters.

Each channel now stacks the quiet nets lowest, then vss and vdd, then the switching nets (up, upb, clk, n1, n2, ga, gv), so that no riser of a quiet net passes under a switching track. xcg is drawn as one finger, the Schmitt trigger's mim capacitor xcf sits in the row of the fold mirror, whose height it matches, and the drivers of ga and gv sit beside the switching pair. Coupling from up and upb to fold fell to 0.41 fF, and the extracted core gives 1.30 MHz at ff (16:59). The same netlist with that coupling tripled still oscillates normally.
