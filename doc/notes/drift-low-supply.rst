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
