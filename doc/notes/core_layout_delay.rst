Comparator and latch delay of the extracted core
================================================

1 Cause
-------

The first drawn core gave a comparator, latch and switch delay t_d of
2.62 ns at tt and 3.62 ns at ss_cold in ``benches/core.sp``, against 1.55 ns
at tt on the schematic. The row core_delay allows 3.0 ns. Every device was
drawn at its schematic size, so the increase was the wiring on the delay
path.

The sensitive nets were found by running an extraction with chosen wiring
capacitors left out. Without those of the comparator's first-stage output o1
the delay fell by 0.48 ns, without those of trip_a and trip_b by 0.40 ns, and
without those of the latch and switch gate nets by 0.62 ns. Each of these
nets carried 15 to 30 fF, mostly met1 stubs, met2 tracks and met3 spines of
the channel routing and their coupling to neighbouring nets, where the
schematic loads were 2 to 5 fF. trip_a and trip_b ran over five rows, from
the latch gates to the comparator output loads.

2 Floorplan
-----------

The core now has five rows above the capacitor array. The input pairs sit
next to the array. Above them one row holds both comparators' loads and
output devices (xmcs), both discharge switches and the NMOS side of the
latch, and the next holds the tail and output loads (xmt, xml) with the PMOS
side of the latch. Side A is on the left and side B on the right in every
row, in the order of the latch inputs, and each comparator's output stage
faces the latch. The cascodes and the mirror follow. The delay path thus
crosses two rows, and o1 spans one row with the pairs right under it.

The latch and switch drivers were resized to drive their wiring. The NAND
PMOS devices went from 1.5 to 2 um, the NAND NMOS stacks and the NMOS of the
switch gate stages from 2 to 3 um, and the driver inverters from 2 and 1 um
to 3 and 1.5 um, equally on both sides.

3 Bench feed
------------

The bench fed idrain from 10.4 kOhm to vss, so the core got 100 uA only at
tt and about two thirds of it at ss_cold, where the mirror input sits lowest.
The whole circuit holds I_g at 100 uA at every corner. The bench now feeds
idrain from 40 kOhm to a -3.3 V bench rail, which gives 99 to 112 uA over
the mirror input's range of 0.68 to 1.16 V.

4 Results
---------

The wiring capacitance of the delay-path nets in the extracted netlist
(Magic, capacitance only) is given below for each pass.

==================  ==============  ==============
Net                 First pass, fF  This pass, fF
==================  ==============  ==============
o1_a, o1_b          20.3, 19.6      21.6, 20.1
trip_a, trip_b      29.0, 24.2      16.2, 20.3
phia, phib          19.8, 22.4      19.0, 22.6
phia_b, phib_b      17.6, 15.3      13.4, 17.7
gate_a, gate_b      14.7, 15.9      13.1, 14.4
capa to capb        15.2            10.6
==================  ==============  ==============

The table below gives t_d of ``benches/core.sp`` on the extracted core
(`signoff run signoff/fesga_core.toml`) at the five corners.

=============  ==========  ==========  ==========  ==========  ==========
Corner         idrain, uA  Comp., ns   Latch, ns   Switch, ns  t_d, ns
=============  ==========  ==========  ==========  ==========  ==========
tt             107.6       1.91        0.59        -0.37       2.13
ss_cold        99.6        2.11        0.82        -0.45       2.48
ss_hot         104.4       1.87        0.87        -0.83       1.90
ss_hot_rclow   104.4       1.84        0.83        -0.65       2.02
ff_cold        111.8       1.67        0.43        -0.12       1.98
=============  ==========  ==========  ==========  ==========  ==========

With the feed at 40 kOhm from -3.6 V (105 to 119 uA) this layout gave
2.07 ns at tt, 2.40 ns at ss_cold and 1.85 ns at ss_hot, and the first
layout 2.28, 2.66 and 2.08 ns. The new floorplan and the resized latch are
therefore worth about 0.2 ns, and the feed the rest of the change from
3.62 ns at ss_cold.

The whole circuit was run on the extracted core through a scratch
configuration that includes ``signoff/fesga.toml`` and adds the core's
layout. freq_4k with 25.6 um MIM units is given below.

=============  ==========
Corner         freq_4k, MHz
=============  ==========
tt             19.51
ss_cold        17.75
ss_hot         17.77
ss_hot_rclow   21.55
ff_cold        21.79
=============  ==========

slope at ss_hot_rclow is 0.966 and startup at ss_cold is 315 ns, both on
the extracted core. The other corners of slope and startup were not run.
The freq and slope runs used a layout whose ramp exits lay 0.1 um closer to
the array centre and whose bias row had 0.8 um less between n-wells. Both
were moved to clear met4.5b and nwell.2a, and the runs were not repeated.

5 Open
------

o1 still carries about 20 fF, because the five drain columns of each
interdigitated input pair are collected by met1 stubs and a met2 track over
the pair's width. The latch's internal nets still go through the channels
between the two latch rows rather than local li and met1.
