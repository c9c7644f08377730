Chopped op-amp first stage
==========================

1 Design
--------

fesga_opamp chops its first stage whole. The input chopper (xsi1 to xsi4)
gives the pair xm1 and xm2 either (inn, inp) or (inp, inn), the pair's drains
da and db stay fixed, the load gates are taken from the drain on the inn side
(xsl1, xsl2), and o1 from the other drain (xso1, xso2). State 0 is the
unchopped circuit, and the loop keeps its sign in both states. A NAND of chop
and en gives ph0 and an inverter gives ph1, so the stage sits in state 0
while en is low.

The flicker noise of xm1 to xm4 moves to the chop frequency, where their
thermal noise is left. The first stage was therefore resized for thermal
noise, and its compensation and second stage followed. The table gives the
devices that changed.

==========  ================  ==================  ===========================
Device      Before            After               Reason
==========  ================  ==================  ===========================
xmt         40/1 um           160/1 um            88 uA at tt, for gm
xm1, xm2    40/2 um, well on  320/1 um, well on   weak inversion, and 0.1 V
            tail              vdd                 more tail voltage
xm3, xm4    10/2 um           32/4 um             strong inversion, low gm
xm5         20/2 um           64/4 um             twice xm4
xm6         40/1 um           160/1 um            equal to the tail
xcc         36 x 36 um        72 x 72 um          unity gain against 4x gm
xrz         l = 6 um          l = 1.2 um          zero above the crossing
xsi1..4     none              12/0.15 um          45 to 165 Ohm, 0.8 to 1.8
                                                  nV/rtHz at the gate
xsl1, xsl2  none              4/0.15 um           pole with the load gates
                                                  above 90 MHz
xso1, xso2  none              1/0.15 um           least charge on o1
==========  ================  ==================  ===========================

2 Thermal noise left after chopping
-----------------------------------

With the chopper at the first cut's sizes, the op-amp, follower and bias
gave 24 to 38 nV/rtHz at vref_g, against 11 to 16 nV/rtHz aimed at (a quarter
of the unchopped share at each corner). Chopping leaves thermal noise in
place, and the first stage alone gave 11 nV/rtHz for each pair device and
18 nV/rtHz for each load device at tt. The kit's nfet_01v8_lvt shows about
twice the channel noise of the pair for its gm, so the loads counted most.

The attempts below were run on a scratch copy of the noise bench that
prints the first stage and the input switches at f_ch - f_res and
f_ch + f_res (schematic, .noise estimate). The pair margin is drain-source
voltage less saturation voltage at ss_hot_rclow, where the pair has the
least headroom.

===  ========================================  ======  =======  ============  ======  ====
No.  Change from the first cut                 tt      ss_cold  ss_hot_rclow  Margin  Kept
===  ========================================  ======  =======  ============  ======  ====
1    chopper only, 6 um input switches         30.0    26.9     33.9          0.17 V  no
2    tail x2, pair 160/1 um on vdd, loads      11.8    12.7     12.3          0.07 V  no
     10/4 um
3    tail x3, pair 240/1 um on vdd, loads      9.8     10.5     10.3          0.09 V  no
     16/4 um
4    as 3, loads 24/4 um                       10.2    11.0     10.9          0.17 V  no
5    tail x4, pair 320/1 um on vdd, loads      8.9     9.6      9.6           0.16 V  yes
     32/4 um
===  ========================================  ======  =======  ============  ======  ====

Figures are nV/rtHz at vref_g. Attempts 2 and 3 left the pair near triode at
ss_hot_rclow, where the loop gain at 100 Hz fell to 47 and 48 dB. Attempt 4
kept the headroom but missed 10.7 nV/rtHz at ss_cold, where the bias
current is lowest. Attempt 5 holds both and adds about 0.24 mW at tt.

3 Nulling zero below the crossing
---------------------------------

With xcc at 72 x 72 um and the first cut's nulling resistor (l = 6 um), the
zero of xrz and xcc fell to a few MHz. The loop gain then stayed near 5 dB
from 5 to 60 MHz, and the phase margin was -13 deg at tt and -30 deg at
ff_cold. The resistor is now close to 1/gm of xm5 (l = 1.2 um). At l = 2 um
the unity crossing at ff_cold already moved to 37 MHz.

4 Overshoot at enable
---------------------

With xm6 at half the tail current, the loads could pull o1 close to vss
while out slewed up at enable. When the loop caught up, o1 rose by about
0.55 V, xcc carried the step to out, and g_sense overshot to 0.58 V at
ss_cold. The current limit then held the follower, and the oscillator
settled about 1.1 us after enable. The noise bench's transient read f0 as
21.9 MHz at ss_cold instead of 17.8 MHz. xm6 is again equal to the tail and
xm5 twice xm4, as in the first cut, and the startup bench gives 375 ns at
ss_cold.

5 Results
---------

Every figure below comes from ``signoff sim signoff/fesga.toml BENCH
--corner CORNER --samples 0`` on the schematic of the op-amp, V-to-I
converter and bias with the extracted core, on the working tree after
commit afb6857. The noise figures are .noise estimates. The first table
gives the share of the op-amp, follower and bias at vref_g, in nV/rtHz.

==============================  =====  =======  ======  ============  =======
Share at vref_g, nV/rtHz        tt     ss_cold  ss_hot  ss_hot_rclow  ff_cold
==============================  =====  =======  ======  ============  =======
First cut, unchopped            52.8   42.6     60.3    62.3          47.2
Aimed at                        13.2   10.7     15.1    15.6          11.8
Chopper only (attempt 1)        30.1   27.1     37.8    34.2          24.2
Now, unchopped                  17.3   16.7     19.5    18.8          14.7
Now, chopped                    9.1    9.7      11.4    9.8           6.9
Sum of all shares               62.9   55.4     70.1    68.6          58.1
Sum, counts rms in 1 s          1.95   1.57     1.99    2.36          2.02
==============================  =====  =======  ======  ============  =======

The first-cut row is the clean-clone sign-off run of d48e4d5. The largest
devices of the group at tt are then xm3 and xm4 (4.6 and 4.9 nV/rtHz),
xm1 and xm2 (4.1 each) and the switches xsi1 and xsi2 (1.1 each).

The next table gives the phase margin in either chop state, which agree to
0.1 deg, at the three gauges (vtoi_loop bench).

============  ========  ========  ========  ===========  ===========
Corner        3.6 kOhm  4.0 kOhm  4.4 kOhm  UGF, 3.6 k   Settling
============  ========  ========  ========  ===========  ===========
tt            97.0      96.7      96.4      8.3 MHz      11.7 ns
ss_cold       94.8      94.7      94.5      4.7 MHz      13.7 ns
ss_hot        93.7      93.5      93.3      5.4 MHz      14.4 ns
ss_hot_rclow  83.4      83.1      82.7      7.4 MHz      14.4 ns
ff_cold       101.7     101.2     100.8     14.5 MHz     9.0 ns
============  ========  ========  ========  ===========  ===========

The settling time is the longest over both chop edges and the three gauges.
Without mismatch the two states are exact mirror images and their gauge
voltages agree, so the settling covers only the switches' charge (a glitch
of 3 to 5 mV). Three mismatch samples at tt and 4 kOhm (``--samples 3 --at
rgauge=4000``) give a state difference of -1.50 to +1.55 mV and a settling
time of 46 to 55 ns, within the 200 ns aimed at.

At tt the other rows read freq_4k 19.53 MHz, power 1.397 mW (1.155 mW in
the sign-off run of d48e4d5), startup 192 ns, short_current 155.6 uA and
short_osc 30.0 MHz.
