Step control of the transient decks
===================================

1 The rule
----------

Each transient block deck is run at a candidate step control and at half of
it: the same ``tran`` line with tmax halved and the same ``option`` lines.
The deck takes the loosest control whose figure lies within 0.02 % of the
halved one at tt and at ff_cold. If no control looser than the former one
(``tran 20p STOP 0 100p`` on Sparse, trtol 7 by default) passes, the deck
keeps it.

The figure is a frequency, a period or a delay, never an integer count:

* freq: frequency of ``freq.txt`` over the second half of the record
  (``measure.frequency``, full precision).
* slope: the frequencies at 3.96 and 4.04 kOhm. The slope row's own figure
  is listed in section 5 but not judged, because it is the logarithmic ratio
  of two frequencies 2 % apart and magnifies their errors about 50 times.
* startup: the settled period, the mean period of the rising edges of
  ``startup.txt`` in the second half of the record. ``t_start_ns`` moves by
  whole periods and is not used.
* vtoi_short: ``osc_mhz_short``. noise: ``f0_mhz`` of its transient, over
  rises 6 to 16 in these runs. The deck now takes rises 6 to 12, so that an
  oscillator slowed to 11 MHz by a fault still gives a figure, and read the
  same 19.524 MHz at tt.
* comp and core: ``t_d_ns``.
* vtoi_loop.sp was an AC deck when this table was made. Its chop toggle
  transient (``chop_settle_ns``) came later and takes ``tran 0.05n 3u 0 0.5n``,
  which agreed within about 1 ns with a 0.25 ns step at tt and ff_cold.
  The freq and slope decks keep their step control and run 1.2 us, with
  chop toggled at 0.8 us. Each state is measured over 300 ns (0.5 to
  0.8 us and 0.9 to 1.2 us), which holds at least two whole periods down to
  10 MHz, where the current-limit fault takes the oscillator. Their mean
  agreed within 0.001 % with a 1.7 us record measured over ten periods a
  state at tt and ff_cold. A 1 us record with 200 ns windows agreed within
  0.006 %, but held too few periods at 11.6 MHz under that fault.
* The cosim deck of the system and model benches (``benches/cosim.py``):
  the mean oscillator frequency of the system record, and the oscillator
  period that the model bench's interpolator sweep measures.

Points are ngspice's accepted time points (``rusage all``), summed over both
runs of slope.sp. CPU is ngspice's "Transient analysis time", the transient
alone in comp.sp and noise.sp, whose .noise and .op runs are not changed.

All runs were made on 2026-12-25 with ngspice 45 by ``signoff sim
signoff/fesga.toml`` (``signoff/fesga_core.toml`` for core.sp) with
``--samples 0``, on the extracted core from ``build/gds/fesga_core.gds`` and
the schematics of every other cell, in copies of commit 1151f5e whose decks
differed only in the step-control lines and a ``rusage all`` after each
``tran``. Up to three runs went side by side on a shared machine (load
average 3 to 11 on 8 cores), so the CPU seconds of one run can be off by
about a third. The points are exact.

2 The table
-----------

One row per deck, corner and judged figure. Control and half are the chosen
control and its half. For comp and core, which keep their control, they are
100 ps and 50 ps on Sparse with trtol 7.

==========  =======  =====================  =========  ======  ==================  ==========  ========  =======  =====================
Deck        Corner   Control                Points     CPU, s  Figure              At control  At half   Diff, %  Chosen
==========  =======  =====================  =========  ======  ==================  ==========  ========  =======  =====================
freq        tt       1 ns, trtol 1, KLU     2610       22.0    freq, MHz           19.52475    19.52593  -0.0061  1 ns, trtol 1, KLU
freq        ff_cold  1 ns, trtol 1, KLU     3150       25.1    freq, MHz           21.81039    21.81041  -0.0001  1 ns, trtol 1, KLU
slope       tt       1 ns, trtol 1, KLU     2627+2614  38.3    freq 3.96k, MHz     19.71583    19.71804  -0.0112  1 ns, trtol 1, KLU
slope       tt       1 ns, trtol 1, KLU     2627+2614  38.3    freq 4.04k, MHz     19.33663    19.33899  -0.0122  1 ns, trtol 1, KLU
slope       ff_cold  1 ns, trtol 1, KLU     3180+3116  41.6    freq 3.96k, MHz     22.02311    22.02283  +0.0013  1 ns, trtol 1, KLU
slope       ff_cold  1 ns, trtol 1, KLU     3180+3116  41.6    freq 4.04k, MHz     21.60213    21.60219  -0.0003  1 ns, trtol 1, KLU
startup     tt       1 ns, trtol 1, KLU     3432       15.8    settled period, ns  51.21655    51.21394  +0.0051  1 ns, trtol 1, KLU
startup     ff_cold  1 ns, trtol 1, KLU     4103       29.7    settled period, ns  45.84986    45.85045  -0.0013  1 ns, trtol 1, KLU
vtoi_short  tt       1 ns, trtol 1, KLU     7488       48.8    osc_mhz_short, MHz  29.47477    29.47477  +0.0000  1 ns, trtol 1, KLU
vtoi_short  ff_cold  1 ns, trtol 1, KLU     10186      68.2    osc_mhz_short, MHz  37.75480    37.75385  +0.0025  1 ns, trtol 1, KLU
noise       tt       1 ns, trtol 1, Sparse  3472       30.9    f0, MHz             19.52482    19.52575  -0.0048  1 ns, trtol 1, Sparse
noise       ff_cold  1 ns, trtol 1, Sparse  4208       74.8    f0, MHz             21.81026    21.81046  -0.0009  1 ns, trtol 1, Sparse
comp        tt       100 ps, Sparse         12075      59.8    t_d, ns             2.27140     2.26850   +0.1278  100 ps, Sparse, kept
comp        ff_cold  100 ps, Sparse         12270      62.3    t_d, ns             2.15580     2.16220   -0.2960  100 ps, Sparse, kept
core        tt       100 ps, Sparse         12099      15.8    t_d, ns             2.12865     2.13610   -0.3488  100 ps, Sparse, kept
core        ff_cold  100 ps, Sparse         12263      19.8    t_d, ns             1.97990     1.98325   -0.1689  100 ps, Sparse, kept
vtoi_loop   all      none (AC only)                                                                               no transient
system      tt       1 ns, KLU                                 osc_mean, MHz       19.632      19.633    -0.005   1 ns, KLU
system      ff_cold  1 ns, KLU                                 osc_mean, MHz       21.924      21.925    -0.005   1 ns, KLU
model       tt       1 ns, KLU                                 sweep period, ns    51.218      51.214    +0.008   1 ns, KLU
model       ff_cold  1 ns, KLU                                 sweep period, ns    45.850      45.849    +0.002   1 ns, KLU
==========  =======  =====================  =========  ======  ==================  ==========  ========  =======  =====================

3 Other controls tried
----------------------

Difference in % of each control's figure from its half's, all with trtol 1
and KLU (Sparse in comp and noise), except the last column: the former
control of 100 ps against 50 ps, Sparse, trtol 7. ss_cold, ss_hot and
ss_hot_rclow lie outside the rule and were run for the decks that change.
An empty cell was not run.

==========  ============  ==============  =======  =======  =======  =========  =========  ========
Deck        Corner        Figure          4n/2n    2n/1n    1n/500p  500p/250p  250p/125p  100p/50p
==========  ============  ==============  =======  =======  =======  =========  =========  ========
freq        tt            freq            +4.7445  +0.0081  -0.0061  -0.0125               +0.0141
freq        ff_cold       freq            +0.8571  +0.0158  -0.0001  -0.0178               +0.0057
freq        ss_cold       freq                     +0.0151  -0.0093  +0.0011
freq        ss_hot        freq                     +0.0120  -0.0473  +0.0049               -0.0071
freq        ss_hot_rclow  freq                     +0.0297  -0.0588  -0.0030               -0.0001
slope       tt            freq 3.96k      +0.9347  +0.0106  -0.0112  -0.0102               +0.0154
slope       tt            freq 4.04k      +1.8565  +0.0063  -0.0122  -0.0056               +0.0087
slope       ff_cold       freq 3.96k      +0.8668  +0.0158  +0.0013  -0.0136               +0.0446
slope       ff_cold       freq 4.04k      -0.0118  +0.0114  -0.0003  -0.0108               -0.0128
slope       ss_cold       freq 3.96k               +0.0047  -0.0221  +0.0215
slope       ss_cold       freq 4.04k               +0.0039  -0.0175  +0.0126
slope       ss_hot        freq 3.96k               +0.0000  -0.0488  +0.0110
slope       ss_hot        freq 4.04k               +0.0125  -0.0529  +0.0059
slope       ss_hot_rclow  freq 3.96k               +0.0405  -0.0744  +0.0051
slope       ss_hot_rclow  freq 4.04k               +0.0257  -0.0665  +0.0131
startup     tt            settled period  -2.4855  -0.0022  +0.0051  +0.0138               -0.0175
startup     ff_cold       settled period  -0.6154  -0.0122  -0.0013  +0.0161               -0.0131
startup     ss_cold       settled period           -0.0046  +0.0039  -0.0026
startup     ss_hot        settled period           -0.0112  +0.0434  -0.0024
startup     ss_hot_rclow  settled period           -0.0368  +0.0591  +0.0078
vtoi_short  tt            osc_mhz_short            +0.0241  +0.0000  -0.0268               +0.0134
vtoi_short  ff_cold       osc_mhz_short            -0.0025  +0.0025  +0.0050               +0.0647
vtoi_short  ss_cold       osc_mhz_short                     -0.0128  +0.0026
vtoi_short  ss_hot        osc_mhz_short                     -0.0791  +0.0246
vtoi_short  ss_hot_rclow  osc_mhz_short                     -0.0439  -0.0026
noise       tt            f0              +0.8390  +0.0042  -0.0048  -0.0125               +0.0158
noise       ff_cold       f0              +0.9212  +0.0154  -0.0009  -0.0192               +0.0034
noise       ss_cold       f0                       -0.0017  -0.0014  +0.0020
noise       ss_hot        f0                       +0.0077  -0.0479  +0.0112
noise       ss_hot_rclow  f0                       +0.0284  -0.0597  -0.0011
comp        tt            t_d                               +0.2030  +0.1481    -0.1060    +0.1278
comp        ff_cold       t_d                               +0.0277  +0.0809    +0.0347    -0.2960
core        tt            t_d                               +0.1265  +0.1501    -0.1265    -0.3488
core        ff_cold       t_d                               -0.0503  +0.2343    +0.0807    -0.1689
==========  ============  ==============  =======  =======  =======  =========  =========  ========

4 What was chosen and why
-------------------------

freq.sp, slope.sp, startup.sp and vtoi_short.sp take ``option klu``,
``option trtol=1`` and ``tran 20p STOP 0 1n``. noise.sp takes
``option trtol=1`` and ``tran 20p 1.3u 0 1n`` and keeps its
``option sparse``, because KLU gives wrong .noise results. comp.sp and
core.sp keep ``tran 20p 1.2u 0 100p`` on Sparse.

At 1 ns every changed deck lies within 0.013 % of its half at tt and
ff_cold, with 2.0 to 4.1 times fewer points than before. KLU read the same
figures as Sparse at 1 ns (within 0.0011 %) and took less CPU over both
corners in every deck (freq 47 against 54 s, slope 80 against 99 s,
startup 46 against 66 s, vtoi_short 117 against 149 s).

A tmax of 2 ns also passes the rule for freq, slope, startup and noise (at
most 0.016 %) but was not taken. One halving further, at 4 ns, the figures
move by up to 4.7 % (freq 20.453 against 19.526 MHz at tt, and startup at tt
no longer settles), so 2 ns would leave no margin for the gauges,
temperatures and samples outside the two corners. At 2 ns the power of the
freq deck also read 1.1107 mW at tt, against 1.1069 mW at 1 ns and 1.1065 mW
with reltol 1e-4. vtoi_short fails at 2 ns (+0.024 % at tt).

The cosim deck keeps tmax 1 ns and takes KLU. Its digital events set most
of its steps, so the run at 500 ps took about as long (system at tt 17 and
18 minutes of cosim, four runs side by side). Its runs printed no point
count and were made with ``--at tmax=5e-10``, which ``benches/cosim.py``
reads, on the system record of commit 94d9adb and the model bench of commit
7705422. The integer system count moved from 41 at 1 ns to 42 at 500 ps at
ff_cold, where the model predicted 42, and read 37 in both runs at tt. A
count moves by whole units when the accumulator lies near a half, so it is
not a step-control figure.

No control passes for comp and core. The t_d of every pair differs by 0.03
to 0.35 %, the former 100 ps against 50 ps included, and the differences do
not shrink with the step: 0.02 % of 2.1 ns is 0.4 ps, below what the
interpolated crossings of ``meas`` resolve on these edges. Both decks keep
their control. The core_delay row reads 2.13 ns at tt against its 3.0 ns
limit.

slope.sp repeats the two ``option`` lines after ``reset``, which drops
options set in the control block. A first try with the lines only before
the first ``tran`` ran the 4.04 kOhm half on Sparse with trtol 7 and read
19.662 MHz, where 19.337 MHz is right.

Outside the two corners no control meets the rule everywhere. At ss_hot and
ss_hot_rclow, 1 ns differs from 500 ps by 0.04 to 0.08 %, and 500 ps from
250 ps by up to 0.025 %. A freq run at tmax 250 ps, trtol 1 and reltol 1e-4
read 21.58122 MHz at ss_hot_rclow, against 21.57449 MHz at 1 ns (-0.031 %),
21.58719 MHz at 500 ps (+0.028 %) and 21.58051 MHz at the former control
(-0.003 %). At tt it read 19.52530 MHz, against 19.52475 MHz at 1 ns
(-0.003 %) and 19.52594 MHz at the former control (+0.003 %). At reltol 1e-3
every control of 2 ns or less scatters by up to about 0.03 % around that
reference.

5 Against the former control
----------------------------

The chosen control moved these figures by more than 0.02 % from the former
control: freq at ff_cold, slope at ff_cold (both frequencies), startup's
settled period at ff_cold, vtoi_short at ff_cold and noise at ff_cold. The
slope row moved by 0.18 % at tt and 2.8 % at ff_cold, and there the former
control was the outlier, reading 0.99285 where 50 ps read 0.96416 and 1 ns
0.96497. freq also moved by -0.028 % at ss_hot_rclow (21.57449 against
21.58051 MHz). The startup row read 195.82 and 155.03 ns against 195.85 and
155.09 ns, and the power row 1.1069 and 1.2603 mW against 1.1077 and
1.2614 mW (tt and ff_cold).

==========  =======  ==================  ==============  ========  ========  ============  ===========
Deck        Corner   Figure              Former, 100 ps  50 ps     Chosen    To former, %  To 50 ps, %
==========  =======  ==================  ==============  ========  ========  ============  ===========
freq        tt       freq, MHz           19.52594        19.52319  19.52475  -0.0061       +0.0080
freq        ff_cold  freq, MHz           21.81597        21.81473  21.81039  -0.0256       -0.0199
slope       tt       freq 3.96k, MHz     19.71813        19.71510  19.71583  -0.0116       +0.0037
slope       tt       freq 4.04k, MHz     19.33821        19.33653  19.33663  -0.0081       +0.0005
slope       tt       slope               0.97275         0.96939   0.97100   -0.1796       +0.1656
slope       ff_cold  freq 3.96k, MHz     22.03029        22.02047  22.02311  -0.0326       +0.0120
slope       ff_cold  freq 4.04k, MHz     21.59713        21.59990  21.60213  +0.0232       +0.0103
slope       ff_cold  slope               0.99285         0.96416   0.96497   -2.8076       +0.0849
startup     tt       settled period, ns  51.21250        51.22145  51.21655  +0.0079       -0.0096
startup     ff_cold  settled period, ns  45.83428        45.84027  45.84986  +0.0340       +0.0209
vtoi_short  tt       osc_mhz_short, MHz  29.48030        29.47635  29.47477  -0.0188       -0.0054
vtoi_short  ff_cold  osc_mhz_short, MHz  37.76906        37.74464  37.75480  -0.0378       +0.0269
noise       tt       f0, MHz             19.52677        19.52369  19.52482  -0.0100       +0.0058
noise       ff_cold  f0, MHz             21.81512        21.81438  21.81026  -0.0223       -0.0189
comp        tt       t_d, ns             2.27140         2.26850   2.27140   +0.0000       +0.1278
comp        ff_cold  t_d, ns             2.15580         2.16220   2.15580   +0.0000       -0.2960
core        tt       t_d, ns             2.12865         2.13610   2.12865   +0.0000       -0.3488
core        ff_cold  t_d, ns             1.97990         1.98325   1.97990   +0.0000       -0.1689
==========  =======  ==================  ==============  ========  ========  ============  ===========

6 Time saved
------------

Transient CPU seconds and points of the former and the chosen control, and
the seconds saved over both corners.

==========  ============  ============  ==============  ==============  ============  ============  ==============  ==============  ========
Deck        tt former, s  tt chosen, s  tt former, pts  tt chosen, pts  ff former, s  ff chosen, s  ff former, pts  ff chosen, pts  Saved, s
==========  ============  ============  ==============  ==============  ============  ============  ==============  ==============  ========
freq        46.0          22.0          10060           2610            52.9          25.1          10218           3150            51.9
slope       90.2          38.3          10063+10070     2627+2614       90.1          41.6          10217+10236     3180+3116       100.4
startup     73.8          15.8          14082           3432            67.7          29.7          14261           4103            96.0
vtoi_short  95.6          48.8          20192           7488            111.7         68.2          20874           10186           90.3
noise       85.8          30.9          13081           3472            95.3          74.8          13283           4208            75.3
comp        59.8          59.8          12075           12075           62.3          62.3          12270           12270           0.0
core        15.8          15.8          12099           12099           19.8          19.8          12263           12263           0.0
==========  ============  ============  ==============  ==============  ============  ============  ==============  ==============  ========

The post scripts read the 1 ns records unchanged. The freq, slope, startup
and vtoi_short rows were met at tt from the changed decks themselves, and
noise read 2.537 counts and 7.783 ps as before. The clean-clone sign-off
run of commit c507546 then ran every deck and command bench with these
controls at all five corners, the 30 mismatch samples of the freq row
included, and met every binding row (doc/notes/ci_time.rst).
