Controller clock power
======================

The power row counts fesga_ctrl with fesga_osc. The power bench
(benches/power.sp with benches/power_post.py) simulates fesga_osc and adds
the estimate of flow/ctrl_power.py: the flow's own synthesis, placement and
clock tree of fesga_ctrl, a gate-level Icarus run of a counting window at
the oscillator's frequency (act_clk at 17.2 kHz, four periods after the
first result) and OpenROAD's power of the placed design from that activity.

Cause
-----

Before the change every one of the controller's 642 flip-flops was clocked
by osc_out at about 20 MHz, and the flow built its clock tree from clkbuf_16
cells with dummy loads. The bench at commit a9d0384 gave 2.495 mW at tt
against 1.5 mW: 1.429 mW for fesga_osc and 1.066 mW for fesga_ctrl, of which
0.508 mW was the flip-flops' own clock power and 0.551 mW the clock tree.
The architecture's power budget listed the analog branches only, and the
freq bench that gave the row its figure did not contain the controller.

Fix
---

The registers sit in seven groups behind clock gates
(rtl/fesga_clock_gate.sv, sky130_fd_sc_hd__dlclkp_1 in synthesis). A group's
gate opens on every cycle in which one of its registers can change, and each
group's logic is also correct on the free clock, so the gates change no
output. tests/test_ctrl.py compares every output at every clock against a
build with every gate held open. A scratch copy whose edge counter gate left
out act_fall gave the same trace as the open build on the system bench's 500
ns halves, whose counts never reach the high bits, and a different one at
product timing, so the test runs both. The edge counter and the watchdog
keep four low bits on the free clock and clock their high bits on carries.
24 flip-flops and the seven gates see every edge.

In the first gated design the placement-free estimate read 44 uW, but the
routed design read 130 uW, 95 uW of it in the clock tree: clkbuf_16 cells,
dummy loads and 16 delay buffers that balanced the free registers' latency
against the gated branches. CTS_ARGS in flow/config.mk now builds the tree
from clkbuf_2 and clkbuf_4 with no dummy loads and no such balancing, and
the post-CTS repair absorbs the 1.1 ns of skew that is left in hold buffers.
In the sign-off run of commit 369765b the bench's placement estimate reads
63.8 uW, and the same activity on that run's routed layout with its
extraction 62.5 uW (``python3 flow/ctrl_power.py --routed``, run by hand).
The flow closes at 25 ns with 6.26 ns of setup slack, 0.118 ns of hold slack
and no router violation in the same run.

The gated controller's 64 uW on top of the 1.429 mW of fesga_osc left 7 uW
under the row, so the interpolator's comparator preamplifiers, about 9 uA
each at tt, now draw current only while their channel is in use. fesga_ctrl
drives tdc_pwr[2:0]: every channel is powered outside COUNT, and in COUNT a
channel is powered from its arming, a whole half before its ramp, until the
clear after its conversion. fesga_tdc gates each preamplifier's tail and
each comparator's clock with tdc_pwr and en. The preamplifier's output
common mode settles within 0.03 mV 20 ns after power-up at tt, ss_cold,
ss_hot and ff_cold (scratch deck of one comparator), and the behavioural
interpolator flags any ramp or decision on a channel powered for less than
100 ns. A first cut switched the power off with the conversion, one clock
before the clear let the pedestal onto the top plate, so the pedestal landed
with the input pair unbiased, unlike in the calibration. With it the
calibrated gain at tt read -1.78 % against the fit, and with the power kept
on through the clear -1.02 % (model bench at tt, both before commit
dfe7d5c). One calibration code is 0.64 % of the gain, so the two differ by
about one code, and the pedestal's share of that is not separated from the
quantisation.

With both changes the bench gives 1.455 mW at tt: 1.391 mW for fesga_osc and
0.064 mW for fesga_ctrl, of which 0.026 mW is flip-flops, 0.026 mW clock
tree and gates and 0.011 mW logic (sign-off run of commit 369765b).