Wire loads counted to ground
============================

The block benches used to load each net with the whole of its extracted capacitance
counted to vss, values typed by hand from the extraction. With those loads the schematic
core in the macro ran at 1.139 MHz at code 32, tt, 1.8 V, 27 C, against 1.079 MHz for the
extracted core (benches.macro with katro_core_wired, 21:47 UTC on 2026-12-25, against
the split bench's extracted run). Put together as blocks, the loads were 5.6% short of
the drawn core, so no model fitted to the block benches could agree with the extracted
transistors within the 2% that the specification allows.

Two things were missing. First, a coupling counted to vss acts against its true sign
where the other net moves with the first. vcap couples 6.0 fF to the V-to-I's source,
fold couples 17.1 fF to the fold mirror's gate line and 10.5 fF to the source, and up and
upb couple 1.2 and 1.9 fF to vcap. Second, the schematic's junction areas of the fingered
devices were those of one wide device, while the drawn fingers share their diffusion. xn
had 11.6 um² on its source and drain in the schematic against 7.25 and 5.8 um² as drawn.

netlist/gen_katro_core_wires.py now writes netlist/katro_core_wires.spice from the
extraction (`signoff extract signoff/katro_core.toml katro_core`). A capacitor between
two nets of one block couples those nets in that block's wrapper, the loads of the nets
that join the blocks go into katro_links, and only a coupling between inner nets of two
blocks is counted to vss. katro_core_wired holds all of them for a schematic run of the
whole core. The fingered devices (xn, xng, xpl2, xnh, xnpd and xdum) carry their drawn
junction areas in the schematics. The schematic core with these loads runs at 1.069 MHz
in the same macro run (22:01 UTC), 0.9% above the extracted core.

The loop delay block bench (schmitt_delay) and the V-to-I and ramp block benches use the
same wrappers, so their figures moved with this change.
