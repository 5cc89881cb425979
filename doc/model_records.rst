Records on the fitted model
===========================

These records run the Verilog-A model (model/katro.va), fitted at each corner to the
block benches at 1.8 V and 27 C, with the bias, the DAC and the blocks as schematics
and the drawn core's wire loads. They are written by benches/model_records.py (``make
model-records``), which ran from 2026-12-25 23:54 UTC to 2026-12-26 00:04 UTC. No figure was edited. Every
figure here comes from the model, none from the transistors.

Fitted parameters
-----------------

The model bench (``signoff sim signoff/katro.toml model --corner CORNER --samples 0 --at vdd=1.8
--at temp=27``) gave these parameters.

==================== ====== ====== ======
Parameter            tt     ss     ff
==================== ====== ====== ======
C (pF)               1.328  1.479  1.185
I_chg at code 0 (uA) 0.6192 0.561  0.7041
I_chg step (nA)      9.521  8.631  10.82
R (kohm)             436.6  534.6  331.1
I_sink (uA)          0.5676 0.5603 0.5894
V_0 at 1 uA (V)      0.4786 0.4952 0.4613
n*Ut (mV)            46.81  51.34  42.63
I_fold (uA)          1.853  1.678  2.108
I_low (uA)           0.3288 0.3356 0.1951
I_high (uA)          0.95   0.8432 1.015
lag, top (ns)        26.83  32.09  25.32
lag, bottom (ns)     15.06  21.69  12.51
tau, top (ns)        1.406  1.406  1.406
tau, bottom (ns)     1.406  1.406  1.406
==================== ====== ====== ======

Frequency against code
----------------------

Frequency in MHz at 1.8 V and 27 C, the mean of four periods from 20 us after the start
of the supply ramp.

==== ======== ======== ========
Code tt (MHz) ss (MHz) ff (MHz)
==== ======== ======== ========
0    0.7376   0.5988   0.9324
1    0.7490   0.6073   0.9454
2    0.7592   0.6165   0.9596
3    0.7692   0.6237   0.9718
4    0.7804   0.6329   0.9859
5    0.7908   0.6420   0.9990
6    0.8019   0.6504   1.0116
7    0.8125   0.6582   1.0251
8    0.8227   0.6672   1.0382
9    0.8331   0.6750   1.0513
10   0.8431   0.6830   1.0640
11   0.8534   0.6926   1.0768
12   0.8636   0.7014   1.0896
13   0.8748   0.7089   1.1027
14   0.8846   0.7175   1.1161
15   0.8951   0.7260   1.1286
16   0.9060   0.7340   1.1414
17   0.9159   0.7429   1.1547
18   0.9251   0.7505   1.1667
19   0.9362   0.7600   1.1783
20   0.9471   0.7675   1.1925
21   0.9564   0.7755   1.2057
22   0.9668   0.7840   1.2172
23   0.9775   0.7923   1.2305
24   0.9872   0.8003   1.2423
25   0.9975   0.8090   1.2556
26   1.0075   0.8168   1.2685
27   1.0177   0.8247   1.2802
28   1.0278   0.8339   1.2929
29   1.0380   0.8424   1.3063
30   1.0478   0.8499   1.3184
31   1.0574   0.8570   1.3310
32   1.0672   0.8661   1.3429
33   1.0776   0.8738   1.3558
34   1.0866   0.8801   1.3676
35   1.0975   0.8895   1.3797
36   1.1081   0.8981   1.3927
37   1.1171   0.9062   1.4037
38   1.1275   0.9134   1.4170
39   1.1378   0.9221   1.4288
40   1.1466   0.9297   1.4405
41   1.1566   0.9380   1.4531
42   1.1663   0.9457   1.4646
43   1.1760   0.9530   1.4763
44   1.1870   0.9616   1.4885
45   1.1955   0.9688   1.5021
46   1.2047   0.9762   1.5135
47   1.2162   0.9842   1.5247
48   1.2249   0.9927   1.5373
49   1.2345   1.0002   1.5494
50   1.2446   1.0082   1.5607
51   1.2539   1.0165   1.5730
52   1.2635   1.0239   1.5848
53   1.2734   1.0317   1.5958
54   1.2819   1.0399   1.6070
55   1.2927   1.0464   1.6204
56   1.3020   1.0552   1.6316
57   1.3118   1.0623   1.6434
58   1.3206   1.0697   1.6551
59   1.3297   1.0776   1.6667
60   1.3401   1.0850   1.6775
61   1.3495   1.0928   1.6889
62   1.3585   1.1008   1.7009
63   1.3686   1.1081   1.7144
==== ======== ======== ========

Production trim over a population
---------------------------------

1000 at tt, 300 at ss, 300 at ff model parts were trimmed by katro_trim.procedure, with fixed seeds
(7 for the parts, 8 for the counter's phase). Each part's capacitance and the lag of both
edges are drawn so that the trim law's A and B spread as in the osc bench's 29 mismatch
samples at ss, 1.4 V and 0 C (from the .ci/run of a clean clone of commit 4095ab9, 19:29 to 19:59 UTC on 2026-12-25, extracted core): A by 2.60% (one
sigma), B by 29.49 ns, with a correlation of -0.33.
The same spreads are applied at every corner. Samples left out as more than
5 median absolute deviations from the median frequency: 28 (1.359 MHz).
5 of the model runs stalled at steps of 0.5 ns and were run again at 0.1 ns.
Every period is read as a tester does, by counting a 100 MHz reference
over 1000 periods, to plus or minus one count. A part is within when the
model's own frequency at its final code lies within 1.000 MHz plus or minus 1%.

====== ============ ========== ==================== ==================
Corner Within 1%    Codes used Parts at an end code Worst residual (%)
====== ============ ========== ==================== ==================
tt     1000 of 1000 17 to 36   0                    -0.623
ss     265 of 300   39 to 56   0                    -1.900
ff     229 of 300   0 to 12    8                    +2.503
====== ============ ========== ==================== ==================
