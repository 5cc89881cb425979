Records on the fitted model
===========================

These records run the Verilog-A model (model/katro.va), fitted at each corner to the
block benches at 1.8 V and 27 C, with the bias, the DAC and the blocks as schematics
and the drawn core's wire loads. They are written by benches/model_records.py (``make
model-records``), which ran from 2026-12-27 01:57 UTC to 2026-12-27 02:05 UTC. No figure was edited. Every
figure here comes from the model, none from the transistors.

Fitted parameters
-----------------

The model bench (``signoff sim signoff/katro.toml model --corner CORNER --samples 0 --at vdd=1.8
--at temp=27``) gave these parameters.

==================== ====== ====== ======
Parameter            tt     ss     ff
==================== ====== ====== ======
C (pF)               1.208  1.345  1.078
I_chg at code 0 (uA) 0.6197 0.5617 0.7038
I_chg step (nA)      9.528  8.641  10.82
R (kohm)             438.2  482.7  387.8
I_sink (uA)          0.5882 0.5316 0.6725
V_0 at 1 uA (V)      0.4776 0.4944 0.4604
n*Ut (mV)            47.5   47.22  48.36
I_fold (uA)          1.853  1.678  2.108
I_low (uA)           0.3119 0.2806 0.3057
I_high (uA)          0.9323 0.8422 1.016
lag, top (ns)        20.96  26.29  18.23
lag, bottom (ns)     34.83  41.49  31.66
tau, top (ns)        4.351  4.453  4.215
tau, bottom (ns)     1.406  1.406  1.406
==================== ====== ====== ======

Frequency against code
----------------------

Frequency in MHz at 1.8 V and 27 C, the mean of four periods from 20 us after the start
of the supply ramp.

==== ======== ======== ========
Code tt (MHz) ss (MHz) ff (MHz)
==== ======== ======== ========
0    0.7857   0.6414   0.9763
1    0.7961   0.6510   0.9895
2    0.8063   0.6590   1.0036
3    0.8175   0.6688   1.0168
4    0.8283   0.6774   1.0294
5    0.8396   0.6861   1.0434
6    0.8496   0.6947   1.0568
7    0.8610   0.7036   1.0692
8    0.8720   0.7127   1.0829
9    0.8819   0.7215   1.0956
10   0.8929   0.7300   1.1087
11   0.9031   0.7386   1.1215
12   0.9141   0.7475   1.1354
13   0.9249   0.7561   1.1476
14   0.9350   0.7650   1.1603
15   0.9457   0.7733   1.1729
16   0.9563   0.7815   1.1864
17   0.9668   0.7909   1.1987
18   0.9766   0.7991   1.2113
19   0.9875   0.8079   1.2240
20   0.9981   0.8163   1.2355
21   1.0081   0.8243   1.2479
22   1.0182   0.8327   1.2608
23   1.0282   0.8414   1.2741
24   1.0379   0.8500   1.2872
25   1.0485   0.8585   1.2993
26   1.0585   0.8667   1.3108
27   1.0690   0.8748   1.3244
28   1.0794   0.8833   1.3357
29   1.0894   0.8914   1.3480
30   1.0993   0.8999   1.3603
31   1.1097   0.9088   1.3738
32   1.1185   0.9162   1.3848
33   1.1297   0.9242   1.3958
34   1.1396   0.9319   1.4097
35   1.1492   0.9411   1.4208
36   1.1583   0.9482   1.4339
37   1.1693   0.9578   1.4444
38   1.1795   0.9649   1.4573
39   1.1893   0.9731   1.4692
40   1.1979   0.9811   1.4812
41   1.2085   0.9889   1.4926
42   1.2178   0.9967   1.5041
43   1.2283   1.0051   1.5166
44   1.2384   1.0137   1.5284
45   1.2471   1.0207   1.5388
46   1.2565   1.0281   1.5513
47   1.2663   1.0371   1.5628
48   1.2757   1.0439   1.5741
49   1.2862   1.0519   1.5865
50   1.2943   1.0601   1.5984
51   1.3051   1.0689   1.6088
52   1.3141   1.0756   1.6195
53   1.3236   1.0834   1.6319
54   1.3330   1.0917   1.6435
55   1.3428   1.0989   1.6553
56   1.3517   1.1079   1.6659
57   1.3611   1.1144   1.6764
58   1.3707   1.1227   1.6881
59   1.3794   1.1297   1.7000
60   1.3885   1.1377   1.7101
61   1.3976   1.1455   1.7222
62   1.4073   1.1524   1.7324
63   1.4170   1.1601   1.7447
==== ======== ======== ========

Production trim over a population
---------------------------------

1000 at tt, 300 at ss, 300 at ff model parts were trimmed by katro_trim.procedure, with fixed seeds
(7 for the parts, 8 for the counter's phase). Each part's capacitance and the lag of both
edges are drawn so that the trim law's A and B spread as in the osc bench's 30 mismatch
samples at ss, 1.4 V and 0 C (from the clean-clone .ci/run of commit a0d0310, 01:25 to 01:56 UTC on 2026-12-27): A by 3.63% (one
sigma), B by 42.87 ns, with a correlation of +0.10.
The same spreads are applied at every corner. Samples left out as more than
5 median absolute deviations from the median frequency: none.
3 of the model runs stalled at steps of 0.5 ns and were run again at 0.1 ns, and
0 of those stalled again.
Every period is read as a tester does, by counting a 100 MHz reference
over 1000 periods, to plus or minus one count. A part is within when the
model's own frequency at its final code lies within 1.000 MHz plus or minus 1%.

====== ============ =========== ========== ==================== ==================
Corner Model failed Within 1%   Codes used Parts at an end code Worst residual (%)
====== ============ =========== ========== ==================== ==================
tt     0            993 of 1000 5 to 39    0                    -2.503
ss     0            277 of 300  26 to 62   0                    -2.792
ff     0            188 of 300  0 to 17    94                   +13.645
====== ============ =========== ========== ==================== ==================

A part whose model stalled ngspice's solver at both step sizes is not trimmed and is
counted under Model failed. The runs that failed: none.
