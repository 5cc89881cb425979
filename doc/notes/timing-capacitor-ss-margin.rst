Timing capacitor for the mismatch margin at ss
==============================================

Taking up and clk from ga lengthened the loop, so B of the trim law grew from about 40
to about 95 ns on the extracted core, and every corner needed a higher code. With C
still 24.6 um square the ss corner (1.4 V, 0 C) needed code 52, and the 30 mismatch
samples of CI's seeds gave a trim margin of −0.78 to 28.8 codes, 3 of them under the
locked row's 4 (``signoff sim signoff/katro.toml osc --corner ss --samples 30 -j 4``,
06:41 to 06:53 on 2026-12-26, extracted core).

Cause
-----

The period spreads by about 5% (one sigma) at ss, so the slowest of 30 samples lies about
17 codes above the nominal one, and the ss corner must sit about 21 codes from the end.
Each redrawn core also numbers its devices afresh, so each layout change draws new
samples.

Fix
---

C was made smaller in two steps. At 23.8 um CI's draw gave 5.41 to 31.2 codes, but the
core redrawn with vf's larger capacitor drew a sample at 0.21 codes (07:54 to 08:04). At
23.4 um, the committed size, the ss corner needs code 42, and the clean-clone .ci/run of
commit 01972a7 gives 8.21 to 30.5 codes. The trimmed codes at 1.8 V and 27 C are then 20
(tt), 40 (ss) and 1 (ff).

What it costs
-------------

ff now trims to code 1, 0.64% slow, and its drift row reads 4.49% at 1.98 V and 70 C,
where it read 3.41% at code 8 with the larger capacitor. The draw of seed 7 still gives
one sample at −3.69 codes (doc/mismatch_ss_seed7.rst). Both stand in the pending list,
since the spread itself, not the capacitor, sets them.
