Trimmed frequency low at 1.4 V
==============================

In the whole signoff run of 11:12 (schematic), the drift row missed at every
corner, 4.49% at tt, 5.16% at ss and 4.85% at ff against 4%, and supply pushing
read 7.6 to 11.5 %/V. Over temperature the trimmed frequency moves by about -2.5%
from 0 to 70 C, close to R's own coefficient, but every corner runs about 4% slow
at 1.4 V. At tt the slopes of vcap fall by 6.5% and 5.4% from 1.8 to 1.4 V, while
the swing falls by 2%.

The bias's iref, and with it every DAC current, rose 8.5% from 1.4 to 1.98 V. Unit
ratios cancel that, but the swing's gate-source step (about 14% of it), the loop
delay and the DAC's ratio of I_chg to I_o (0.6% lower at 1.4 V) do not scale with
the current level. The first step taken is a bias whose current holds against the
supply.

The split-length bias (iref within 0.27 to 0.36% over the supply) brought the row to
3.43% at tt, 4.07% at ss and 3.74% at ff in the whole run of 12:38, and pushing to
4.1 to 6.9 %/V. The frequency still falls 2.3 to 2.7% from 1.8 to 1.4 V. The DAC's
ratio of I_chg to I_o is 0.6% lower at 1.4 V and the Schmitt trigger's delay grows
by 2 to 3 ns there, which together explain about half of it. This is the second
recorded attempt at the row.

The DAC's PMOS output that sources ichg lost about 1% at 1.4 V, because the ramp
leaves it only 0.35 V of source-drain voltage there against about 0.75 V at 1.8 V.
Splitting that mirror into long lower halves under wide upper halves, as in the bias,
brought the DAC bench's ratio of I_chg to I_o at 1.4 V from -0.6% to -0.2% of its
value at 1.8 V, and the drift bench at ss to 3.99% (signoff sim of the drift bench at
ss, schematic). This third attempt meets the row with little margin.

On the extracted core
---------------------

The first whole run on the drawn core (``signoff run signoff/katro.toml`` in the
working tree, 17:32, extracted core with the schematic bias and DAC) misses the row at
ss with 4.12%, at 1.4 V and 70 C. tt reads 3.32% and ff 2.89%. The ss part trims to code
46 at 0.9969 MHz, so 0.31% of the miss is the trim residual, and the drift from the
trimmed frequency itself is 3.83%. From 27 to 70 C the trimmed frequency falls 2.6%, R's
own coefficient and a little more, and from 1.8 to 1.4 V it falls 1.9% at 27 C and 1.2%
at 70 C.

The split of the period at ss, 0 C, code 32 (``signoff sim signoff/katro.toml split
--corner ss --samples 0``, 17:58, extracted core) puts the supply droop in the swing,
which grows 1.7% from 1.8 to 1.4 V, while both slopes stay within 0.7%. The V-to-I's
static window grows only 0.27% (vtoi block bench at ss, 1.4 and 1.8 V, 18:00,
schematic with the extracted wire loads), and the Schmitt trigger's delay grows 1.6 ns
per edge at 0 C (schmitt_delay at ss, 17:59, same loads), about 0.6% of the period.
The remaining 0.8% was not traced.

This fourth recorded attempt, which sank a fixed current from the V-to-I's source, sped
up the Schmitt trigger and drew the core, leaves the row 0.12% over at ss. It stands in
signoff/pending with that figure. The Schmitt trigger's wire loads in the drawn core
(n1 34 fF, ix 24 fF, b 19 fF, c 15 fF) are the first thing to cut.
