Wire capacitance of the first floorplan
=======================================

In the first floorplan every net that left its row ran on a metal4 spine at the right edge of the core, so each of its tracks crossed the whole row. The extraction held 873 fF of wiring, 112 fF on vcap and 40 to 80 fF on the Schmitt trigger's inner nodes, and the core bench gave 0.788 MHz at mid code at tt (`signoff sim signoff/katro_core.toml core --corner tt --samples 0`, about 16:06, extracted layout), against 1.03 MHz once the floorplan was changed.

Each spine is now placed on the first free column near the median of its net's risers, the inverters' NMOS and PMOS devices share one row, and the ramp switches sit in the row above the capacitor, next to xn. The wiring fell to 585 fF (`signoff run signoff/katro_core.toml --only drc,lvs,pex`, 16:10).

Magic also reports 49 fF between the plates of a lone 23.55 um cap_mim_m3_1 beside the device itself, from the metal4 of the top plate over the metal3 of the bottom plate. It is extracted in every run, and it is 57 fF of the 74 fF on vcap.
