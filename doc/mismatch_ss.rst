Trim margin under mismatch at ss
================================

The osc bench ran 30 mismatch samples of the whole macro at the ss corner, with the
drawn core extracted and the bias and DAC as schematics, and with CI's own seeds. Each sample
is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``.ci/run on a clean clone of commit fa5f73c, 14:12 to 14:39 UTC on 2026-12-26, whose signoff run signoff/katro.toml ran the osc bench with CI's own seeds``. This file is written
by benches/mismatch.py, and no figure was edited.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     30 of 30
samples with a margin      30 of 30
σ of f at code 32 (%)      5.32
least margin (codes)       5.29
greatest margin (codes)    31.08
median margin (codes)      22.49
standard deviation (codes) 6.50
samples under 4 codes       0
========================== ==========

====== ========== ======= ============ ============ ========
Sample oscillates f_mhz   f_code63_mhz margin_codes power_uw
====== ========== ======= ============ ============ ========
1      1          0.95579 1.2507       26.40        13.68
2      1          0.9371  1.2046       23.87        13.19
3      1          0.93546 1.2247       24.14        13.23
4      1          0.88223 1.1241       16.20        12.02
5      1          0.85932 1.1032       13.35        10.09
6      1          0.92033 1.1764       21.58        12.63
7      1          0.97506 1.2567       28.32        12.37
8      1          0.85285 1.0929       12.24        11.52
9      1          0.92634 1.1829       22.32        11.86
10     1          0.95045 1.2194       25.43        11.37
11     1          0.90793 1.1687       20.25        13.21
12     1          0.92584 1.1824       22.26        11.73
13     1          0.93828 1.2016       23.91        13.57
14     1          0.92656 1.1851       22.41        11.43
15     1          0.82334 1.0346       5.29         10.54
16     1          0.96845 1.2372       27.47        13.19
17     1          0.92958 1.1849       22.68        12.14
18     1          0.8588  1.0775       11.36        12.25
19     1          0.92753 1.1919       22.68        11.49
20     1          0.90885 1.1574       19.90        13.4
21     1          0.93276 1.202        23.41        12.09
22     1          0.85958 1.0819       11.78        11.69
23     1          0.98352 1.2799       29.30        12.97
24     1          0.91105 1.1723       20.64        11.17
25     1          0.89004 1.1359       17.41        11.2
26     1          0.84114 1.0571       8.50         11.25
27     1          1.0364  1.3464       28.43        12.18
28     1          0.92876 1.1838       22.57        12
29     1          1.0008  1.3016       31.08        12.93
30     1          0.97638 1.2555       28.44        11.9
====== ========== ======= ============ ============ ========
