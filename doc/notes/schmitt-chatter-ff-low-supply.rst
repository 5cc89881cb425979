Schmitt trigger chatters at ff, 1.4 V, 70 C
===========================================

In the schmitt bench at the crossing ff_1p4v (ff transistors, res and cap low, 1.4 V,
70 C), up rises at 0.931 uA of ix on the slow triangle and falls again at 0.934 uA, so
the bench reads a hysteresis of −0.003 uA where 0.64 uA is expected. The schmitt_delay
bench, whose triangle falls first, finds both thresholds (0.290 and 0.931 uA) at the
same crossing. At the other four crossings the hysteresis lies between 0.636 and
0.648 uA.

The extra edge comes at the upper threshold on a ramp of 0.055 nA/ns, where the loop
has the least overdrive. The likely cause is the io units being steered off ix before
the gain stages have latched, at the fast corner's low supply where vf and the pair's
gate swing are smallest. This was not traced further.

Not mended. The block is listed as missing at ff_1p4v in doc/crossings.rst. The figures
are from the schematic, in the run of ``make crossings`` at 16:16 UTC on 2026-12-25
(signoff sim of benches/crossings.toml at the corner ff_1p4v), whose neighbouring
blocks are ideal stand-in sources.

The same runs put the lower threshold 9.8% under 0.32 uA at ss_1p98v (0.289 uA) and
7.5% under at ff_rc_high (0.296 uA), with the hysteresis within 1% of 0.64 uA. Both
thresholds move together there, which points at the clamp's quiescent balance on ix
rather than at the io units.
