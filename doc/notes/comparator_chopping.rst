Chopped core comparators
========================

1 Design
--------

Each core comparator chops its first stage whole, as the op-amp does. The
input chopper (xsi1 to xsi4) gives the pair xmp1 and xmp2 either (inp, inn)
or (inn, inp), the pair's drains da and db stay fixed, the load gates lg are
taken from the drain on the inp side (xsl1, xsl2), and the output stage
from the other drain. Each drain has its own output device (xmcs1 on db,
xmcs2 on da), and a switch in its source (xss1, xss2) picks the one of the
state. The output therefore keeps one edge polarity in both states and needs
no XOR, and no switch lies in series with a gate on the delay path except the
input switch.

A comparator's switches move only while its own capacitor is held
discharged. fesga_retime latches chop for one comparator while the latch
state (phi) and the discharge switch gate (gate) are both high, and while en
is low. phi falls two gate delays before gate, so the latch closes before
the ramp starts. The controller changes chop just after a rising osc_out
edge, which is the moment comparator A trips, so A takes the new state at
once and B takes it half a period later, when its own capacitor is
discharged. Every ramp therefore runs wholly in one state.

==========  ================  ===========================================
Device      Size              Reason
==========  ================  ===========================================
xsi1..4     4/0.15 um         0.15 to 0.35 kOhm with the 0.15 pF pair gate
xsl1, xsl2  4/0.15 um         under 0.9 kOhm at ss_cold in the diode loop
xmcs1, 2    9.6/0.5 um        each as the unchopped output device
xss1, xss2  8/0.15 um         under 0.2 kOhm at vss, about 10 mV at 60 uA
retime      minimum logic     drives about 60 fF of switch gates
==========  ================  ===========================================

2 Output chopper
----------------

The first cut switched o1, the gate of one output device, between da and db
with nfet_01v8 pass switches (xso1, xso2). At ss_cold a pass switch with its
gate at 1.62 V carries o1 only up to about 0.76 V, while the trip level of
the output stage is the load diode's 0.72 V. The output device was left with
about 40 mV of drive, and the extracted core's t_d reached 4.53 ns at
ss_cold against 3.0 ns (doc/notes/core_layout_chopped_delay.rst). An output
device on each drain, picked by a switch in its source, has its full gate
swing, and the same extraction with that change alone gave 3.02 ns.

3 Hazard on the threshold
-------------------------

At a toggle the input chopper exchanges the pair gates, one at the
discharged capacitor (0 V) and one at vth (0.4 V). vth then charges the
other gate, about 60 fC with the switches, which is 6 mV on the bench's 10 pF and decays
with its 1 kOhm in about 10 ns. The toggle falls at the start of the other
comparator's ramp, about 20 ns before its crossing, so that crossing moves
by well under 1 mV. It repeats with the chop pattern, which is the same in
every half, so it cancels in the count, and vth must keep its decoupling.
