Trim margin under mismatch at ss
================================

The osc bench ran 30 mismatch samples of the whole macro at the ss corner, with the
drawn core extracted and the bias and DAC as schematics, and with the draw of seed 7, which CI never uses. Each sample
is measured at code 32 and at code 63, and the
margin is the distance in codes from the code that reaches 1.000 MHz to the nearer end of
the range, negative when that code lies outside 0 to 63. The locked row
mismatch_trim_margin asks for at least 4 codes at ss only.

The run was ``signoff sim signoff/katro.toml osc --corner ss --samples 30 --seed 7 -j 3 --out build/mismatch/ss_seed7_final, 08:43 to 08:55 UTC on 2026-12-26 at commit 8d02c4a, whose circuit and layout are those of 01972a7``. This file is written
by benches/mismatch.py, and no figure was edited.

========================== ==========
Quantity                   Value
========================== ==========
samples that oscillate     30 of 30
samples with a margin      30 of 30
σ of f at code 32 (%)      8.31
least margin (codes)       -3.69
greatest margin (codes)    30.88
median margin (codes)      18.78
standard deviation (codes) 7.06
samples under 4 codes       1
========================== ==========

====== ========== ======= ============ ============ ========
Sample oscillates f_mhz   f_code63_mhz margin_codes power_uw
====== ========== ======= ============ ============ ========
70001  1          0.90902 1.168        20.31        10.58
70002  1          0.89551 1.1439       18.23        12.55
70003  1          0.87233 1.1069       14.45        11.6
70004  1          0.92889 1.1899       22.75        11.1
70005  1          0.92649 1.1892       22.51        10.92
70006  1          1.2175  1.6075       14.76        11.83
70007  1          1.0112  1.3148       30.88        12.66
70008  1          0.83117 1.0638       8.71         10.37
70009  1          0.93892 1.1987       23.91        12.32
70010  1          0.90075 1.143        18.61        11.78
70011  1          0.86072 1.0914       12.60        13.85
70012  1          0.88887 1.1496       17.96        10.24
70013  1          0.90356 1.1453       18.95        12.07
70014  1          0.89889 1.1454       18.57        13.56
70015  1          0.91395 1.1734       20.92        11.98
70016  1          0.94728 1.2221       25.17        10.37
70017  1          0.91186 1.1738       20.76        10.82
70018  1          0.91093 1.1637       20.32        11.03
70019  1          0.93783 1.2017       23.87        10.79
70020  1          0.88241 1.1155       15.71        12.69
70021  1          0.85019 1.0641       9.66         11.51
70022  1          0.94644 1.2202       25.06        11.22
70023  1          0.78607 0.97859      -3.69        11.43
70024  1          0.88161 1.1141       15.57        12.17
70025  1          1.0413  1.3379       27.82        11.65
70026  1          0.89997 1.1344       18.14        11.86
70027  1          0.87616 1.1154       15.25        11.8
70028  1          0.84278 1.0546       8.32         10.97
70029  1          0.98147 1.2562       28.97        11.46
70030  1          0.94122 1.2112       24.39        11.5
====== ========== ======= ============ ============ ========
