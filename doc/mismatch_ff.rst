Trim margin under mismatch at ff
================================

The osc bench ran 30 mismatch samples of the whole macro at the ff corner, with the
drawn core extracted and the bias and DAC as schematics, and with fixed seeds. Each sample
is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``signoff sim signoff/katro.toml osc --corner ff --samples 30 -j 3 --out build/mismatch/ff``, started at 2026-12-25 17:58 UTC. This file is written
by benches/mismatch.py (``make mismatch-ff``), and no figure was edited.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     27 of 30
samples with a margin      27 of 30
least margin (codes)       -12.51
greatest margin (codes)    14.33
median margin (codes)      8.52
standard deviation (codes) 4.72
samples under 4 codes       1
========================== ==========

Samples whose clock did not oscillate at code 32: 16, 17, 20.

====== ========== ====== ============ ============ ========
Sample oscillates f_mhz  f_code63_mhz margin_codes power_uw
====== ========== ====== ============ ============ ========
1      1          1.3942 1.84         4.71         36.52
2      1          1.3365 1.7526       7.32         36.51
3      1          1.2933 1.6989       9.86         34.88
4      1          1.3076 1.6985       8.39         33.61
5      1          1.2808 1.6655       10.03        32.81
6      1          1.3149 1.7117       8.09         34.31
7      1          1.3404 1.7436       6.63         40.28
8      1          1.3275 1.7423       7.86         43.98
9      1          1.2633 1.6281       10.61        29.21
10     1          1.329  1.7426       7.73         34.14
11     1          1.3797 1.7997       4.71         32.63
12     1          1.3037 1.6829       8.23         38.53
13     1          1.3895 1.8213       4.52         41.3
14     1          1.2928 1.687        9.51         33.66
15     1          1.2822 1.6637       9.82         31.33
16     0          none   none         none         82.03
17     0          none   none         none         57.31
18     1          1.3865 1.8115       4.47         36.06
19     1          1.3244 1.7184       7.36         31.2
20     0          none   none         none         63.47
21     1          1.2854 1.6772       9.94         33.06
22     1          1.226  1.6232       14.33        34.86
23     1          1.2827 1.6795       10.30        33.68
24     1          1.285  1.668        9.67         34.35
25     1          1.3087 1.7144       8.81         36.05
26     1          1.3134 1.7197       8.52         39.32
27     1          1.3123 1.7304       8.97         37.5
28     1          1.8112 2.3494       -12.51       33.83
29     1          1.2329 1.625        13.70        34.27
30     1          1.285  1.6745       9.90         34.08
====== ========== ====== ============ ============ ========
