Block benches at the crossings
==============================

The corners of the specification pair slow transistors with a low supply, high resistance
and capacitance and cold, and fast ones with the opposite. The crossings below mix them, and
each block's shortest bench runs once at each, on the schematic. The bias and DAC benches
hold both blocks, and the others feed their block from ideal stand-in sources. The benches
are bias, dac, vtoi, ramp, schmitt and schmitt_delay of benches/crossings.toml, which
includes signoff/katro.toml and adds the crossings as corners. The figures come from
``make crossings``, and no figure was edited.

=========== =========== ======================== ========== ===============
Crossing    Transistors Resistors and capacitors Supply (V) Temperature (C)
=========== =========== ======================== ========== ===============
ss_1p98v    ss          high                     1.98       0
ff_1p4v     ff          low                      1.4        70
ss_rc_low   ss          low                      1.4        0
ff_rc_high  ff          high                     1.98       70
tt_1p4v_70c tt          nominal                  1.4        70
=========== =========== ======================== ========== ===============

Runs
----

Each crossing is one run of signoff sim with every bench, on the schematic:

- ss_1p98v, 2026-12-25 16:15 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ss_1p98v --samples 0 -j 3 --at vdd=1.98 --at temp=0 --out build/crossings/ss_1p98v``
- ff_1p4v, 2026-12-25 16:16 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ff_1p4v --samples 0 -j 3 --at vdd=1.4 --at temp=70 --out build/crossings/ff_1p4v``
- ss_rc_low, 2026-12-25 16:17 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ss_rc_low --samples 0 -j 3 --at vdd=1.4 --at temp=0 --out build/crossings/ss_rc_low``
- ff_rc_high, 2026-12-25 16:18 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner ff_rc_high --samples 0 -j 3 --at vdd=1.98 --at temp=70 --out build/crossings/ff_rc_high``
- tt_1p4v_70c, 2026-12-25 16:20 UTC: ``signoff sim benches/crossings.toml bias dac ramp schmitt schmitt_delay vtoi --corner tt_1p4v_70c --samples 0 -j 3 --at vdd=1.4 --at temp=70 --out build/crossings/tt_1p4v_70c``

Working blocks
--------------

A block counts as working at a crossing when every figure below lies within its bound.
The bounds are the project's rows where they exist, and otherwise the function that the
neighbouring blocks rely on. A block that misses is listed here, and is not mended by the
run that found it. The notes on design failures in doc/notes/ describe each miss.

============= ================== ============== ============================================================================
Bench         Figure             Bound          Reason
============= ================== ============== ============================================================================
bias          ibias_ua           0.2 to 0.45    bias_current row
bias          start_us           at most 5      bias_startup row
bias          iref_supply_pct    -0.5 to 0.5    bias_supply row
dac           step_max_pct       at most 2      dac_step row
dac           freq_ratio         1.485 to 1.515 96 charge units over 64 I_o units at code 32, within 1%
vtoi          swing_mv           200 to 400     within a third of the 0.30 V design window, about what the trim range covers
vtoi          ix_err_03_pct      -1 to 1        ix held within 1% from 0.3 V on the comparator node
vtoi          ix_err_07_pct      -1 to 1        ix held within 1% up to 0.7 V on the comparator node
vtoi          lag_top_ns         -10 to 10      lag of ix behind a ramp, at most 10 ns each way
vtoi          lag_bot_ns         -10 to 10      lag of ix behind a ramp, at most 10 ns each way
ramp          slope_mismatch_pct -2 to 2        charge and discharge slopes within 2%
ramp          ichg_room_v        at least 0.3   charge source at least 0.3 V under vdd
ramp          idis_min_v         at least 0.2   the DAC sink's compliance
schmitt       ixl_ua             0.304 to 0.336 lower threshold I_I of 0.32 uA within 5%
schmitt       hyst_ua            0.608 to 0.672 hysteresis I_o of 0.64 uA within 5%
schmitt_delay td_ns              at most 25     loop_delay row
============= ================== ============== ============================================================================

=============== ==================== ============================= ============================= =========================== =================
Block           ss_1p98v             ff_1p4v                       ss_rc_low                     ff_rc_high                  tt_1p4v_70c
=============== ==================== ============================= ============================= =========================== =================
Bias            works                works                         works                         misses start_us             works
Trim DAC        works                works                         works                         works                       works
V-to-I          misses lag_top_ns    misses lag_top_ns, lag_bot_ns misses lag_top_ns, lag_bot_ns misses swing_mv, lag_top_ns misses lag_top_ns
Ramp            works                works                         works                         works                       works
Schmitt trigger misses ixl_ua, td_ns misses ixl_ua, hyst_ua        misses td_ns                  misses ixl_ua               misses td_ns
=============== ==================== ============================= ============================= =========================== =================

Figures
-------

Bias, bench bias
~~~~~~~~~~~~~~~~

=============== ========== ========== ========== ========== ===========
Figure          ss_1p98v   ff_1p4v    ss_rc_low  ff_rc_high tt_1p4v_70c
=============== ========== ========== ========== ========== ===========
ireffin         2.4708e-07 3.5087e-07 3.2826e-07 2.6051e-07 3.0816e-07
ichgfin         7.7929e-07 1.1479e-06 1.0322e-06 8.5459e-07 1.0064e-06
tref            1.0661e-05 1.0622e-05 1.1123e-05 1.0698e-05 1.0894e-05
tchg            1.1964e-05 1.1611e-05 1.2117e-05 1.2086e-05 1.2035e-05
isupfin         5.6109e-07 7.8487e-07 7.4345e-07 5.839e-07  6.8883e-07
start_us        4.8933     1.6112     2.1174     5.0157     2.0346
iref_start_us   3.5906     0.62243    1.1235     3.6273     0.89416
ichg_start_us   4.8933     1.6112     2.1174     5.0157     2.0346
ibias_ua        0.24708    0.35087    0.32826    0.26051    0.30816
ichg_ua         0.77929    1.1479     1.0322     0.85459    1.0064
ibias_sup_ua    0.56109    0.78487    0.74345    0.5839     0.68883
irmid           2.4682e-07 3.5155e-07 3.2916e-07 2.6033e-07 3.0874e-07
iref_supply_pct 0.35785    0.26911    0.37995    0.25276    0.25887
iref_spread_pct 0.35785    0.26911    0.37995    0.25276    0.25887
iref_dc_ua      0.24682    0.35155    0.32916    0.26033    0.30874
=============== ========== ========== ========== ========== ===========

Trim DAC, bench dac
~~~~~~~~~~~~~~~~~~~

============ ======== ======= ========= ========== ===========
Figure       ss_1p98v ff_1p4v ss_rc_low ff_rc_high tt_1p4v_70c
============ ======== ======= ========= ========== ===========
ichg_ua      0.77929  1.1479  1.0322    0.85459    1.0064
idis_ua      0.77844  1.149   1.0343    0.85338    1.0074
io_ua        0.5189   0.76614 0.68956   0.56898    0.67167
ii_ua        0.25891  0.38253 0.34407   0.28408    0.33528
ifold_ua     0.389    0.57446 0.51694   0.42662    0.50358
isink_ua     0.53855  0.78531 0.71431   0.58448    0.68762
ib1_ua       0.19391  0.2866  0.2577    0.21283    0.25117
ib2_ua       0.19391  0.2866  0.2577    0.21283    0.25117
chg_over_io  1.5018   1.4983  1.4969    1.502      1.4984
dis_over_io  1.5002   1.4997  1.5       1.4999     1.4998
freq_ratio   1.501    1.499   1.4985    1.5009     1.4991
ibias_sup_ua 0.56109  0.78487 0.74345   0.5839     0.68883
idac_sup_ua  1.6739   2.4476  2.1992    1.8345     2.1458
viref        0.50477  0.40435 0.51548   0.39083    0.41976
ichg0_ua     0.52175  0.76859 0.69123   0.57218    0.67382
ichg63_ua    1.0277   1.5136  1.3608    1.1269     1.3272
idis0_ua     0.52112  0.76912 0.69239   0.57132    0.67429
idis63_ua    1.0267   1.5154  1.3642    1.1254     1.3287
io0_ua       0.5189   0.76614 0.68956   0.56898    0.67167
io63_ua      0.5189   0.76614 0.68956   0.56898    0.67167
step_max_pct 1.5471   1.5473  1.5474    1.5467     1.5476
step_min_pct 0.78437  0.78396 0.78333   0.78419    0.78426
span_63_0    1.9697   1.9693  1.9687    1.9696     1.9696
============ ======== ======= ========= ========== ===========

V-to-I, bench vtoi
~~~~~~~~~~~~~~~~~~

============= =========== =========== ========== =========== ===========
Figure        ss_1p98v    ff_1p4v     ss_rc_low  ff_rc_high  tt_1p4v_70c
============= =========== =========== ========== =========== ===========
vcap_lo       0.66298     0.57205     0.61978    0.63077     0.60801
vcap_hi       0.98423     0.91235     0.86634    1.0761      0.99038
iin_lo        3.1684e-07  3.0983e-07  3.0164e-07 3.2115e-07  3.0903e-07
iin_hi        9.5788e-07  9.5182e-07  9.4422e-07 9.6214e-07  9.5111e-07
vfold_lo      1.0709      0.93656     1.0709     0.93656     0.94979
vfold_hi      1.0118      0.86552     1.0118     0.86552     0.87867
vsrc_hi       0.44626     0.46251     0.32978    0.62368     0.52369
vgs_lo        0.5155      0.42204     0.51521    0.42253     0.43846
vgs_hi        0.53803     0.45015     0.53702    0.45237     0.46704
vcap_mid      0.82597     0.74832     0.75071    0.8533      0.80632
ix_hi         9.8548e-07  1.0384e-06  9.1927e-07 1.1474e-06  1.1126e-06
ix_lo         6.2703e-07  6.0939e-07  4.4962e-07 8.2107e-07  7.3225e-07
ip            1.7418e-06  2.1232e-06  1.7284e-06 2.0427e-06  2.1028e-06
idd           -2.1813e-06 -2.7329e-06 -2.168e-06 -2.7453e-06 -2.7317e-06
reff_kohm     550.68      463.65      421.64     607.76      520.89
v0_v          0.50419     0.40781     0.50404    0.40762     0.42398
vcap_lo_v     0.66297     0.57205     0.61978    0.63077     0.60801
vcap_hi_v     0.98423     0.91235     0.86634    1.0761      0.99038
swing_mv      321.25      340.3       246.56     445.38      382.37
vgs_step_mv   22.53       28.11       21.805     29.847      28.583
vgs_step_pct  7.0132      8.2604      8.8434     6.7014      7.4754
r_kohm        511.93      425.03      383.79     566.99      481.61
rdrop_hi_v    0.44626     0.46251     0.32978    0.62368     0.52369
vfold_lo_v    1.0709      0.93656     1.0709     0.93656     0.94979
vfold_hi_v    1.0118      0.86552     1.0118     0.86552     0.87867
ix_hi_ua      0.98548     1.0384      0.91927    1.1474      1.1126
ix_lo_ua      0.62703     0.60939     0.44962    0.82107     0.73225
ip_ua         1.7418      2.1232      1.7284     2.0427      2.1028
block_ua      2.1813      2.7329      2.168      2.7453      2.7317
ptat_scale    0.91004     1.1433      0.91004    1.1433      1.1433
ix_mid_ua     0.57993     0.72102     0.56676    0.73344     0.72016
ix_err_03_pct 0.0026705   0.0052523   0.0051778  0.0032596   0.0050003
ix_err_07_pct -0.0034497  -0.0085901  -0.0067008 -0.0053133  -0.007927
t_top         1.9145e-06  1.8057e-06  1.7366e-06 2.0556e-06  1.9254e-06
t_bot         3.6809e-06  3.8228e-06  3.7544e-06 3.7298e-06  3.7666e-06
lag_top_ns    15.663      17.432      19.199     15.42       17.099
lag_bot_ns    8.5119      10.582      15.552     7.9325      9.6865
============= =========== =========== ========== =========== ===========

Ramp, bench ramp
~~~~~~~~~~~~~~~~

================== ========== ========== ========== ========== ===========
Figure             ss_1p98v   ff_1p4v    ss_rc_low  ff_rc_high tt_1p4v_70c
================== ========== ========== ========== ========== ===========
t_top              1.4012e-06 1.4012e-06 1.4016e-06 1.4011e-06 1.4013e-06
t_bot              1.8011e-06 1.8013e-06 1.8014e-06 1.8011e-06 1.8013e-06
va                 0.65189    0.61944    0.62033    0.65085    0.63512
vb                 0.86175    0.88247    0.88634    0.85924    0.86928
vtop               0.89323    0.92062    0.92622    0.8898     0.90356
vbend              0.82677    0.8396     0.84198    0.825      0.83077
vc                 0.86436    0.88578    0.88961    0.8623     0.87205
vd                 0.65538    0.62052    0.6235     0.65336    0.63669
ve                 0.65423    0.61847    0.62104    0.65223    0.63471
vf                 0.8641     0.88154    0.88705    0.8606     0.86888
ichg_chg_v         1.0578     0.89638    1.0577     0.89661    0.91501
ichg_dis_v         1.052      0.88689    1.052      0.8869     0.90657
idis_chg_v         0.33689    0.26743    0.33325    0.27077    0.26694
idis_dis_v         0.33003    0.25962    0.32848    0.2604     0.25997
slope_up_v_us      0.69956    0.87676    0.88671    0.69465    0.78052
slope_dn_v_us      0.69663    0.8842     0.88702    0.69647    0.78455
slope_mismatch_pct 0.41981    -0.84435   -0.034767  -0.26128   -0.51499
slope_up_end_pct   -0.0068264 -2.7362    -0.0011535 -1.804     -1.8319
step_top_mv        0.74496    1.6001     0.48901    1.5939     0.96174
step_bot_mv        0.3058     0.59114    0.090186   0.51368    0.31888
c_pf               1.2892     1.0222     1.0148     1.2939     1.1501
ichg_step_mv       5.748      9.4887     5.705      9.7123     8.446
idis_step_mv       -6.8569    -7.8144    -4.7746    -10.378    -6.9725
ichg_room_v        0.92013    0.44035    0.33899    1.0412     0.44421
ichg_max_v         1.0599     0.95965    1.061      0.93876    0.95579
idis_min_v         0.32888    0.25875    0.32807    0.25932    0.2594
================== ========== ========== ========== ========== ===========

Schmitt trigger, bench schmitt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======= ======== ========== ========= ========== ===========
Figure  ss_1p98v ff_1p4v    ss_rc_low ff_rc_high tt_1p4v_70c
======= ======== ========== ========= ========== ===========
vsup    1.98     1.4        1.4       1.98       1.4
ixh     0.93353  0.93065    0.97255   0.93194    0.9558
ixl     0.28867  0.93399    0.32426   0.29609    0.31161
vixh    0.61173  0.4776     0.60674   0.49219    0.5128
ixh_ua  0.93353  0.93065    0.97255   0.93194    0.9558
ixl_ua  0.28867  0.93399    0.32426   0.29609    0.31161
hyst_ua 0.64487  -0.0033341 0.64828   0.63584    0.6442
idd_ua  3.6789   3.6778     3.3739    6.1294     3.3662
vix_v   0.61172  0.4776     0.60674   0.49219    0.5128
======= ======== ========== ========= ========== ===========

Schmitt trigger, bench schmitt_delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========== ========== ========== ========== ========== ===========
Figure     ss_1p98v   ff_1p4v    ss_rc_low  ff_rc_high tt_1p4v_70c
========== ========== ========== ========== ========== ===========
vsup       1.98       1.4        1.4        1.98       1.4
ixl        0.28867    0.29018    0.32426    0.29609    0.31161
ixh        0.93353    0.93065    0.97255    0.93194    0.9558
txf        4.2931e-05 4.293e-05  4.2903e-05 4.2925e-05 4.2913e-05
tuf        4.2959e-05 4.2954e-05 4.2933e-05 4.295e-05  4.2939e-05
txr        4.3729e-05 4.3727e-05 4.376e-05  4.3728e-05 4.3747e-05
tur        4.3761e-05 4.3749e-05 4.3797e-05 4.3749e-05 4.3776e-05
td_fall_ns 28.21      24.08      29.78      25.29      26.5
td_rise_ns 31.95      22.16      37.57      20.47      29.47
td_ns      30.08      23.12      33.675     22.88      27.985
========== ========== ========== ========== ========== ===========
