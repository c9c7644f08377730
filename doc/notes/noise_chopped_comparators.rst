Noise budget after chopping the comparators
===========================================

1 Design
--------

Each core comparator now chops its first stage whole, and its phases are
taken from the chop pin by fesga_retime while its own capacitor is held
discharged. The pair and loads (xmp1, xmp2, xmn1, xmn2) sit between the
choppers, so the noise bench (benches/noise.sp) takes them as it takes the
op-amp's xm1 to xm4. Each is read at f0 / 64 - 8.6 kHz and f0 / 64 + 8.6 kHz,
and the unchopped tail of each half adds its fraction of the 8.6 kHz density.
Every other comparator device stays at 8.6 kHz. The bench prints the whole
group at 8.6 kHz beside it as comp_unchopped_nv_estimate.

The switches were counted before as part of the bench's tail feed, which was
the remainder of the group. They are now listed, and the remainder falls from
2.7 to below 0.02 nV/rtHz.

2 Figures
---------

The figures below are .noise estimates of the noise bench on the extracted
core, from the clean-clone sign-off run of commit 60c7ee9. The table gives the shares at vref_g in nV/rtHz.

==================================  ======  =======  ======  ============  =======
Share, nV/rtHz at vref_g            tt      ss_cold  ss_hot  ss_hot_rclow  ff_cold
==================================  ======  =======  ======  ============  =======
Comparators, chopped                11.3    10.1     15.6    14.9          9.1
Comparators, all at 8.6 kHz         50.3    39.2     57.5    56.1          45.4
Op-amp, follower and bias           9.1     9.8      11.5    9.9           6.9
Mirror input                        15.7    15.9     16.4    16.4          15.2
Mirror timing legs                  14.0    14.3     14.9    14.5          13.3
vref_g source, 1 kOhm               4.1     3.6      4.7     4.7           3.6
vth source, 1 kOhm                  3.7     3.2      4.2     4.1           3.2
Gauge, 4 kOhm                       8.2     7.2      9.4     9.4           7.2
Sum                                 27.4    27.0     31.5    30.4          24.7
Counts rms in 1 s                   0.85    0.77     0.88    1.03          0.87
f0, MHz                             19.6    18.0     17.6    21.3          22.0
White period jitter, ps rms         9.4     7.8      15.3    12.4          7.0
==================================  ======  =======  ======  ============  =======

At ss_hot_rclow the largest comparator devices are the loads xmn2 and xmn1
(8.7 and 7.6 nV/rtHz) and the pair (5.3 each), then the output device xmcs1
(4.2) and the input switches (1.9 each). Of each chopped device the
unchopped tail of every half gives a part, 6.7 % of its 8.6 kHz density at
that corner, and the rest is its density near 330 kHz. The white period
jitter grew from 5.7 to 12.4 ps (run of 6f67fb3) and still misses its 6 ps.
The ramp slope is unchanged, so the rise comes from the standalone
comparator's white floor and noise bandwidth, where the input switches, the
second output device and the tail bias from the larger mirror all changed.
Which of them sets it is not traced.

3 Attempts
----------

The count's estimate exceeds 1 count rms at ss_hot_rclow alone, where the
oscillator runs fastest of the slow corners. Three changes were tried.

1. Chopped comparators with the mirror at four times its first gate area,
   fingers 4 um long (built). 0.77 to 1.03 counts, extracted core,
   table above. The unchopped comparators with the first mirror gave 1.57
   to 2.36 counts.
2. Comparator loads xmn1 and xmn2 at 16/1 um instead of 8/0.5 um, with the
   first output chopper. The schematic estimate at ss_hot_rclow fell from
   1.15 to 1.08 counts, and the schematic t_d at ss_cold rose from 2.56 to
   2.95 ns, which the extraction would take past 3.0 ns. Not kept.
3. Longer mirror units, schematic core at ss_hot_rclow: 8 um fingers 5 um
   long gave 1.12 counts, 6 um long 1.10, 6 um fingers 6 um long 1.12 and
   4 um fingers 4 um long 1.20, against 1.15 for the built 8 by 4 um. The
   mirror input and legs are now mostly channel thermal noise, which more
   gate area does not lower. Not kept.

The best figure is 1.03 counts rms at ss_hot_rclow. A chop pair of fewer
edges (M = 16) would move the chopped devices to twice the frequency and
shorten the unchopped tail, which is estimated at about 4 % off the sum and
was not tried.

4 Chop check of the comparators
-------------------------------

make chop-check (``GROUP=comp``) places a 10 mV square between comparator
A's input chopper and the gate of xmp1 in a copy of the project, whose core
is simulated from its schematic (tests/cases/comp_test_source.patch). Before
the square's first up half the source sits at -10 mV, so the freq bench of
that copy shows where it acts. At tt it reads 20.969 MHz in chop state 0 and
21.466 MHz in state 1, against 21.218 MHz in both states for the copy
without the source (schematic core, working tree after commit efee549). The
source therefore shifts comparator A's threshold by 2.5 % and the frequency
by about 1.2 % in either state, with opposite signs. The system runs of the check (commit
bf28515, tt) moved the count by +5 without chopping and +2 with chopping
on the system record, and by +5 and +1 on the long record with 5 us
halves. The datasheet gives the counts.
