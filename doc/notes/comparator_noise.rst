Comparator flicker noise against delay
======================================

1 Cause
-------

The up/down count demodulates the oscillator's frequency noise at the 8.6 kHz
resonance, and the comparators' threshold noise was its largest share. In the
first cut each comparator gave 298 nV/rtHz at 8.6 kHz at tt and 333 nV/rtHz at
ss_hot (``benches/comp.sp``, schematic, .noise estimate). A scratch bench that
prints the contribution of every device showed 296 nV/rtHz of it from the
nfet_01v8 mirror load (8/0.5 um) and 32 nV/rtHz from the input pair.

The input pair has almost no headroom. At tt its drain (the load's gate
voltage, 0.78 V) leaves it 0.21 V of source-drain voltage against a saturation
voltage of 0.17 V, and the gain from the input to o1 is only 5.4. At ss_hot
these are 0.16 V and 2.3. Any change that raises the load's gate voltage
pushes the pair into triode, so the gain falls and the load noise referred to
the input grows.

2 Longer and degenerated loads
------------------------------

The first runs raised the load length from 0.5 um to 1, 2 and 4 um with the
input pair at 40/0.5 and 80/1 um. The noise fell (190 nV/rtHz at 1 um,
57 nV/rtHz at 4 um with the 80/1 um pair), but at 1 um the comparator delay
reached 3.9 ns at ss_hot and the freq row fell to about 16.5 MHz. At 4 um the
first stage did not recover between ramps and the capacitor overshot to 0.5 V.

The scratch bench then gave the following figures at tt for loads with the
second-stage device scaled to match (schematic, .noise estimate at 8.6 kHz).

================================  ==============  ==========  =============
Change from the first cut         Load gate, V    Gain, o1    Noise, nV/rtHz
================================  ==============  ==========  =============
none                              0.78            5.4         298
loads 4/1 um                      0.93            1.0         280
loads 2/1 um                      1.08            0.24        933
loads 4/2 um                      1.05            0.30        459
pair 80/0.5 um                    0.78            4.2         247
4 kOhm res_high_po under loads    1.11            0.19        728
================================  ==============  ==========  =============

A wider input pair would also add its gate capacitance to the timing
capacitor node, about 4 % of t_c for every further 20 um^2, so it was not
pursued.

3 LVT loads
-----------

The load pair and the second-stage device (xmn1, xmn2, xmcs) were changed to
nfet_01v8_lvt at unchanged sizes. The kit's lvt card gives far less flicker
noise at this size, and the lower threshold drops the load's gate voltage to
0.66 V at tt. The pair then has 0.31 V, and the gain to o1 doubles to 10.6.
No device was added and the gate and drain areas at o1 are unchanged.

The candidate was first checked in a scratch bench that runs the core in its
loop at ss_hot, with t_d defined as in ``benches/comp.sp``, and the
following variants with lvt loads were run beside it (schematic, ss_hot).

==========================================  ==============  ========  =========
Loads and second stage, um                  Noise, nV/rtHz  t_d, ns   freq, MHz
==========================================  ==============  ========  =========
first cut, nfet_01v8 8/0.5 and 9.6/0.5      334             1.24      17.98
lvt 8/0.5 and 9.6/0.5 (kept)                88              1.41      17.98
lvt 8/0.75 and 9.6/0.75                     84              1.74      17.72
lvt 8/1 and 9.6/1                           80              1.99      17.52
lvt 12/0.75 and 14.4/0.75                   70              2.25      17.46
lvt 16/1 and 19.2/1                         60              3.17      16.92
lvt 8/1, pair n-well on vdd                 72              2.23      17.49
lvt 16/2, pair n-well on vdd                52              5.22      15.84
==========================================  ==============  ========  =========

Past the kept sizes each step buys at most a fifth of the noise for 0.3 to
1 ns of t_d at ss_hot, before extraction adds the wiring. The input pair
(35 to 39 nV/rtHz) is then the floor. The lvt sizes at 8/0.5 and 9.6/0.5 um
were kept.

4 Attempts on the comparator
----------------------------

The table below lists the attempts made on ``ip/fesga_comp.spice`` itself.
Every figure is at ss_hot from ``signoff sim`` on the schematic: the noise
and t_d from the comp bench (.noise estimate at o1), the frequency from the
freq bench.

===  ===================================  ==============  ========  =========  ====
No.  Change                               Noise, nV/rtHz  t_d, ns   freq, MHz  Kept
===  ===================================  ==============  ========  =========  ====
0    first cut                            333             1.24      17.98      no
1    xmn1, xmn2, xmcs to nfet_01v8_lvt    88              1.40      17.99      yes
===  ===================================  ==============  ========  =========  ====

5 Result
--------

With the lvt loads the comparator share falls by a factor of four, and the
op-amp, follower and bias are now as large. The table gives the shares of
the noise bench (``benches/noise.sp``, schematic, .noise estimate), each as
the noise at vref_g that would give the same fractional frequency noise.

==============================  ==========  ==========
Share at 8.6 kHz, nV/rtHz       tt          ss_hot
==============================  ==========  ==========
Comparators, both               52.1        59.7
Op-amp, follower and bias       52.8        60.3
Mirror input                    26.2        26.0
Mirror timing legs              24.1        24.8
vref_g source, 1 kOhm           4.1         4.7
vth source, 1 kOhm              3.8         4.5
Gauge, 4 kOhm                   8.2         9.4
Sum                             82.9        92.9
Sum, counts rms in 1 s          2.65        2.66
White period jitter, ps rms     7.8         12.5
==============================  ==========  ==========

The first cut gave a sum of 210 nV/rtHz at tt, 6.66 counts rms and 9.7 ps
(same bench). The budget of 20 nV/rtHz at vref_g and 0.7 counts rms stays
unmet by a factor of about four, and the jitter misses its 6 ps. Sizing
cannot close it, because the input pair alone gives 35 to 39 nV/rtHz per
comparator and any further load change costs delay at ss_hot. Chopping the
comparators, which the architecture defers, is the next step, and the op-amp
and mirror shares must follow.


6 Rows after the change
-----------------------

The rows that the comparator can move were run again with the lvt loads
(``signoff sim`` on the schematic, one corner a run). The table gives them
with the comparator's t_d and its noise at o1 from the comp bench. The t_d
runs at ss_cold and ss_hot_rclow were made on a netlist with other timing
capacitor and latch sizes, so their t_d is left out.

============  ========  =====  ==========  ========  ==============
Corner        freq_mhz  slope  t_start_ns  t_d, ns   Noise, nV/rtHz
============  ========  =====  ==========  ========  ==============
tt            20.08     0.983  191         1.51      78
ss_cold       18.19     0.986  312         left out  62
ss_hot        17.99     1.026  274         1.40      88
ss_hot_rclow  22.27     1.021  221         left out  88
ff_cold       22.69     0.992  105         not run   not run
============  ========  =====  ==========  ========  ==============

Power at tt is 1.084 mW. The system bench at ss_hot stopped with 19 results
latched against the 20 it needs, so system_corners has no figure there, and
the run at tt reached the bench's 20 minute limit on a loaded machine. That
bench's timing changed with the synchroniser-fill release of the controller,
and no run with the first-cut comparator at ss_hot after that change exists
to separate the two causes.
