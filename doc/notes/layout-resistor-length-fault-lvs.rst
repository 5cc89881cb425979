LVS sees the resistor length fault
==================================

The layout fault tests/faults/r_segment_length.patch draws the 23 segments of R 9.8 um long in place of 19.6 um. On a patched copy, `make layout` and then `signoff extract signoff/katro_core.toml katro_core` (17:05) fail LVS with "xvtoi/xr1 is res_high_po W=0.35 L=450.8 in the schematic and W=0.35 L=225.4 in the layout", so the installed LVS compares the length of the merged series resistor, although its help page says that resistor bodies are not compared.

The extracted simulation still runs on the patched layout and catches the fault by itself. `signoff sim signoff/katro.toml trim --corner tt --samples 0` in the same copy (17:12, extracted core) gives 1.637 MHz at mid code and 1.173 MHz after trim at code 0, outside 0.99 to 1.01 MHz, so trim_every_corner fails at tt. The fault's entry therefore names that row, and it is caught by LVS as well.
