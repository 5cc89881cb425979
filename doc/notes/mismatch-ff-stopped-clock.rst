Clock stops in mismatch samples at ff
=====================================

In 30 mismatch samples of the osc bench at ff (1.98 V, 70 C, res and cap low, code 32),
the clock of samples 7, 10 and 23 stays at vdd over the whole measurement window, while
the supply draws 20.7 to 70.4 uW. Sample 22 runs at 3.44 MHz, about twice the 1.52 to
1.87 MHz of the other 26. The run was ``signoff sim signoff/katro.toml osc --corner ff
--samples 30 -j 3`` at 16:40 UTC on 2026-12-25, on the schematic, and
doc/mismatch_ff.rst holds every sample.

The Schmitt trigger's bench at ff_1p4v (see the note on its chatter at ff) switches
twice at the upper threshold, and a loop that settles in such a state, or switches at
every kick of the ramp's change-over, would give both a stopped clock and a doubled
one. This was not traced further. The locked row mismatch_oscillates runs at ss only,
where all 30 samples oscillated in the whole run of 13:16, so no row fails.

Not mended here. The margins at ff lie between −39.8 and −1.9 codes, since the nominal
part already needs a code below 0 there (see the note on the trim at ff).
