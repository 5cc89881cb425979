Trim margin under mismatch at ff
================================

The osc bench ran 30 mismatch samples of the whole macro at the ff corner, on the
schematic, with fixed seeds. Each sample is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``signoff sim signoff/katro.toml osc --corner ff --samples 30 -j 3``, started at 2026-12-25 16:40 UTC.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     27 of 30
samples with a margin      27 of 30
least margin (codes)       -39.81
greatest margin (codes)    -1.87
median margin (codes)      -5.47
standard deviation (codes) 7.02
samples under 4 codes       27
========================== ==========

Samples whose clock did not oscillate at code 32: 7, 10, 23.

====== ========== ====== ============ ============ ========
Sample oscillates f_mhz  f_code63_mhz margin_codes power_uw
====== ========== ====== ============ ============ ========
1      1          1.6123 2.1198       -4.90        42.35
2      1          1.6717 2.2123       -6.55        38.89
3      1          1.6784 2.2207       -6.79        37.86
4      1          1.6555 2.1707       -6.66        28.36
5      1          1.546  2.0132       -3.02        25.39
6      1          1.7127 2.2593       -8.16        33.89
7      0          none   none         none         48.05
8      1          1.6003 2.0968       -4.70        25.86
9      1          1.8659 2.4231       -13.98       38.13
10     0          none   none         none         20.67
11     1          1.5444 2.0229       -2.53        28.69
12     1          1.6124 2.1037       -5.47        31.27
13     1          1.593  2.0899       -4.33        29.79
14     1          1.7032 2.2389       -8.10        43.66
15     1          1.5893 2.0671       -4.83        24.28
16     1          1.6585 2.1778       -6.65        36.24
17     1          1.713  2.242        -8.75        35.16
18     1          1.6449 2.1501       -6.51        26.78
19     1          1.6842 2.2115       -7.55        37.68
20     1          1.6909 2.2327       -7.36        31.33
21     1          1.5749 2.0572       -3.94        32.36
22     1          3.4396 4.3023       -39.81       65.24
23     0          none   none         none         70.45
24     1          1.5525 2.0265       -3.11        33.43
25     1          1.5229 1.9885       -1.87        27.31
26     1          1.6513 2.1496       -7.05        30.09
27     1          1.5838 2.0706       -4.23        47.54
28     1          1.6061 2.0975       -5.16        31.17
29     1          1.6373 2.169        -5.27        45.19
30     1          1.5202 1.9761       -2.08        42.17
====== ========== ====== ============ ============ ========
