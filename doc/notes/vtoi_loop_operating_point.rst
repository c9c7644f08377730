V-to-I loop bench without an operating point
============================================

With the extracted core, the vtoi_loop bench at ff_cold and a 3.6 kOhm
gauge failed every gmin and source stepping, and its transient operating
point did not finish within 30 minutes. A relaxation oscillator has no
stable operating point, so the solver has to land on the unstable one, and
the extra nodes of the extraction made that fail.

The bench now holds vth at vdd. One capacitor then sits discharged and the
other at the mirror's compliance, so a stable operating point exists, while
the mirror input, the comparator tails and the ramp leg still load idrain.
At tt the phase margins are unchanged to 0.01 degree (98.24, 98.08 and
97.93 degrees at 3.6, 4.0 and 4.4 kOhm, extracted core), and ff_cold
converges.
