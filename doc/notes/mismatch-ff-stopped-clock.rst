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

On the extracted core
---------------------

The same record on the drawn core, with the dummy xnpd in place and the timing
capacitor resized (``make mismatch-ff``, 17:58 to 18:41, extracted core), still finds 3
of 30 samples without a whole clock at ff. In samples 16, 17 and 20 the clock at code 32
runs in bursts with edges 28 to 52 ns apart, a fast mode of 10 to 18 MHz, and sample 16
does so at code 63 too. It resembles the parasitic mode that the first floorplans showed at
the nominal ff corner (see the note on the oscillation through the fold node), where the
coupling of up and upb into fold closes a fast loop around the comparator while n1 swings
too little to switch the pair. The layout cut that coupling to 0.41 fF, which holds the
nominal part, but ib2 was later raised from 24 to 56 units, which speeds up the
comparator chain and probably that loop with it. The waveforms of the inner nets were
not examined. Sample 28 oscillates at both codes but gives a
margin of −12.5 codes. The other 26 samples lie 4.5 to 14.3 codes inside the range.

Not mended yet. It stands in signoff/pending. The locked mismatch rows run at ss, where
all 30 samples oscillate. The fix to try first is a shield or more spacing between the
switching tracks and fold, then a clamp of n1's swing that still switches the pair.
