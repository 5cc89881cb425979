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

The third recorded attempt follows the ranking in the note Mismatch sensitivity of the
mid-code period. The sink on the V-to-I's source took the gate-source step off the top
of that ranking, and the timing capacitor was resized so that the nominal ss part needs
code 46 on the extracted core instead of 50 on the schematic. The clamp followers and
the bias pair, which now lead the ranking, were not resized, because larger clamp
devices load ix and b and lengthen the loop delay. On the schematic at ss with the
capacitor still at 26.9 um (``signoff sim signoff/katro.toml osc --corner ss --samples
30``, 17:07, 26 samples read) the mid-code frequency spread 0.784 to 0.924 MHz, about
3.3% σ, close to the ranking's 3.2%. In the whole run of 17:32 on the extracted core,
all 30 samples lie between 4.46 and 22.8 codes inside the range, and the row is met.
