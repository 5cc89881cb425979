Trim margin under mismatch
==========================

In the whole signoff run of 11:12 (schematic), all 30 mismatch samples at ss,
1.4 V, 0 C oscillate, but the margin to the end of the trim range spreads from
-13.8 to +15.0 codes against a nominal 7.0, and 8 samples lie under the
specification's 4 codes. The mid-code frequency has a sigma of 4.0% there, twice
the plan's budget, while the ratio of the code-63 to the code-32 frequency varies
by only 0.43%, so the spread comes from the part's level and the two-code fit then
widens it.

The block benches point at three causes. The Schmitt trigger's window moves with
a sigma of 72 nA, which changes the V-to-I's gate-source step
n*Ut*ln(I_XH/I_XL) and so the swing, by about 2% per sigma. The loop delay varies
from 29 to 40 ns over six samples at ss, about 1.2% of the period. The DAC's
ratios of I_chg to I_o carry about 0.7%. This is the first recorded attempt at the
row. It stays in signoff/pending with its best figure.

Splitting the DAC's charge mirror into long lower halves under wide upper halves,
for the supply (see the note on the trimmed frequency at 1.4 V), also narrowed the
spread. In the whole run of 13:16 (.ci/run on a clean clone, schematic) the margin
lies between -0.32 and +15.9 codes, with 3 of 30 samples under 4. This is the
second recorded attempt at the row.
