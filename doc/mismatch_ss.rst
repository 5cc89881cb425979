Trim margin under mismatch at ss
================================

The osc bench ran 30 mismatch samples of the whole macro at the ss corner, with the
drawn core extracted and the bias and DAC as schematics, and with CI's own seeds. Each sample
is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``.ci/run on a clean clone of commit 01972a7, 08:20 to 08:36 UTC on 2026-12-26, whose signoff run signoff/katro.toml ran the osc bench with CI's own seeds``. This file is written
by benches/mismatch.py, and no figure was edited.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     30 of 30
samples with a margin      30 of 30
σ of f at code 32 (%)      6.80
least margin (codes)       8.21
greatest margin (codes)    30.54
median margin (codes)      22.26
standard deviation (codes) 5.58
samples under 4 codes       0
========================== ==========

====== ========== ======= ============ ============ ========
Sample oscillates f_mhz   f_code63_mhz margin_codes power_uw
====== ========== ======= ============ ============ ========
1      1          0.9367  1.1985       23.69        13.71
2      1          1.0143  1.3104       30.54        12.42
3      1          0.94687 1.2296       25.26        13.07
4      1          1.0698  1.3959       25.48        12.01
5      1          0.96322 1.2298       26.85        9.97
6      1          0.94376 1.2296       24.97        12.28
7      1          0.95496 1.232        26.07        12.28
8      1          0.91246 1.1671       20.58        11.18
9      1          0.94727 1.2153       25.05        11.71
10     1          0.85407 1.0754       10.90        12.33
11     1          0.94559 1.2196       24.97        12.57
12     1          0.89678 1.1428       18.28        11.79
13     1          0.92538 1.1821       22.21        13.2
14     1          0.84022 1.0546       8.21         12.65
15     1          0.96054 1.2373       26.68        10.09
16     1          0.96004 1.2315       26.56        13.05
17     1          0.92574 1.1841       22.30        12.71
18     1          0.9439  1.2072       24.57        11.76
19     1          0.98299 1.2735       29.22        11.02
20     1          0.97243 1.2588       28.07        12.59
21     1          0.87016 1.1186       15.02        12.07
22     1          0.90282 1.1426       18.77        11.39
23     1          0.89081 1.1432       17.82        13.2
24     1          0.86105 1.0973       13.05        11.28
25     1          0.89628 1.1479       18.46        11.01
26     1          0.88696 1.1241       16.56        10.44
27     1          0.89882 1.1452       18.55        12.39
28     1          1.1505  1.4969       18.84        11.26
29     1          0.87207 1.108        14.50        14.64
30     1          0.92074 1.1834       21.83        12.5
====== ========== ======= ============ ============ ========
