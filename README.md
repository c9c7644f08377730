# FESGA

FESGA is SKY130 readout IP for the piezoresistive gauge of a resonant
Lorentz-force MEMS magnetometer. A V-to-I converter holds 0.4 V across the
4 kOhm gauge, and its current sets the frequency of a two-capacitor relaxation
oscillator near 20 MHz. An up/down counter clocked by the oscillator follows
the quadrature of the actuation clock, so it demodulates the gauge's
modulation at the 8.6 kHz beam resonance into a signed 16-bit count and
rejects offset and slow drift. A three-channel interpolator measures the
oscillator's phase at every change of direction, so the count carries no
whole-cycle quantisation. The first stages of the op-amp and of both
comparators are chopped with a pattern that the controller restarts at
every change of direction, so their offset and flicker noise cancel in the
count.

```
make demo     # set-up, then the whole circuit at typical, about 8 minutes; prints the count
make check    # set-up, tests and sign-off, 27 to 41 minutes on 8 cores
```

Both need the `signoff` command on PATH, which is the project's sign-off.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`, which CI prints. `make demo` ends with
success once the whole circuit has latched its count, and prints the
model's prediction of the same record beside it.

## Block diagram

```
 vref_g 0.4 V                                   vth 0.4 V
     |                                              |
 +------------+   idrain   +-----------------------------------------+
 | fesga_vtoi |----------->| fesga_core                              |--- osc_out ---+
 | op-amp +   |            |  cascoded PMOS mirror, caps A and B,     |              |
 | follower   |            |  discharge switches, comparators, latch  |--- iramp --+ |
 +------------+            +-----------------------------------------+            | |
   ^    | g_force  ^ g_sense                    ^ en                               v v
 +------------+  gauge 4 kOhm                                     +-----------+  +------------+
 | fesga_bias |  (bench)                 act_clk ---------------->| fesga_tdc |<>| fesga_ctrl |--> result[15:0]
 +------------+                                                   +-----------+  +------------+    valid done
                                                                                   ^ act_clk        overflow
                                                                                   | enable         osc_dead
```

| Block | File | Content |
|---|---|---|
| fesga_bias | ip/fesga_bias.spice | constant-gm reference with start-up, power-down |
| fesga_opamp | ip/fesga_opamp.spice | two-stage Miller op-amp, first stage chopped whole (inputs, pair drains, load diode side) |
| fesga_vtoi | ip/fesga_vtoi.spice | op-amp, NMOS follower, follower current limit |
| fesga_mirror | ip/fesga_mirror.spice | wide-swing cascoded mirror, 16 um by 4 um fingers: capacitors, comparator tails, iramp |
| fesga_timing | ip/fesga_timing.spice | two cap_mim_m3_1 timing capacitors, discharge switches |
| fesga_comp | ip/fesga_comp.spice | two-stage continuous-time comparator, first stage chopped whole, output device picked by a source switch |
| fesga_retime | ip/fesga_retime.spice | chop state of one comparator, latched while its capacitor is discharged |
| fesga_latch | ip/fesga_latch.spice | NAND latch with en, switch drivers, output buffer |
| fesga_core | ip/fesga_core.spice | mirror, timing, two comparators with their retime cells, latch |
| fesga_tdc | ip/fesga_tdc.spice | three ramp channels with SAR conversion and own comparators, each powered by the controller |
| fesga_osc | ip/fesga_osc.spice | bias, V-to-I, core and interpolator |
| fesga_ctrl | rtl/fesga_ctrl.sv, rtl/fesga_clock_gate.sv | synchronisers, quadrature, weighted counter, interpolator sequencing and power, chop pattern, clock gates |

## Results

The table gives every row of the specification with its worst figure over
the five corners. Every extracted figure simulates the core, with its
chopped comparators, from its drawn layout, and the bias, op-amp, V-to-I
converter and interpolator from their schematics. The figures come from
these runs:

| Figures | Run |
|---|---|
| every row of signoff/fesga.toml | `bash .ci/run` on a clean clone of commit 369765b on 8 cores, SIGNOFF PASS; commit 4913afd gave every figure equal |
| core_delay in both chop states, area, drc, lvs, pex, lef, layout fault | the same run, signoff/fesga_core.toml, SIGNOFF PASS |
| schematic range | `signoff sim signoff/fesga.toml freq slope startup comp --schematic --samples 0` at commit 3232d05, the first core before any chopping, with no wiring load on the core; not run again with the final core |

| Row | Limit | Extracted, worst corner | Extracted range | Schematic range | Status |
|---|---|---|---|---|---|
| freq_4k | 17 to 23 MHz | 17.64 MHz, ss_hot (mean of both chop states) | 17.64 to 22.04 MHz | 19.25 to 24.34 MHz (first core) | met extracted |
| slope | at least 0.85 | 0.956, ff_cold | 0.956 to 0.974 | 0.971 to 1.009 (first core) | met |
| vtoi_pm | at least 55 deg | 81.8 deg, ss_hot_rclow rgauge=4400, worse chop state | 81.8 to 100.4 deg | same, schematic row | met |
| startup | at most 1000 ns | 358 ns, ss_cold | 189 to 358 ns | 104 to 317 ns (first core) | met |
| power (fesga_osc and fesga_ctrl) | at most 1.5 mW, tt | 1.455 mW: fesga_osc 1.391 mW, fesga_ctrl 0.064 mW (estimate from its placed netlist and a gate-level counting window) | | | met |
| freq_sigma (stretch) | at most 1.5 % | 0.26 %, 30 samples at tt | | | met |
| system_tt | 26 to 48 counts | 36 counts (chop M = 2) | | 38 counts (before the layout) | met |
| system_corners | 26 to 48 counts | 32 counts, ss_hot | 32 to 40 counts | | met |
| model_agreement | at most 15 % | +7.9 %, ss_hot_rclow (model against the system count) | +5.6 to +7.9 % | | met |
| sensitivity | at least 2000 counts | 2515 counts, ss_hot (model_sine) | 2515 to 3084 counts | | met |
| offset | within +-2 counts | 1 count, ss_hot (model) | 0 to 1 counts | | met |
| logic_bench, logic_reset | 0 | 0 failures in 35 cases, 0 unknown outputs (Icarus) | | | met |
| flow_setup, flow_hold, flow_route | 0 ns slack, 0 violations | setup 6.259 ns, hold 0.118 ns, 0 violations (OpenROAD, slow and fast) | | | met |

The project adds the following rows of its own.

| Row | Limit | Worst corner | Range | Status |
|---|---|---|---|---|
| core_delay, core_delay_chop0, core_delay_chop1 (core alone) | at most 3.0 ns in each chop state | 2.75 ns, ss_cold, state 1 | 2.14 to 2.75 ns | met |
| short_current | 130 to 200 uA | 132.6 uA, ss_hot | 132.6 to 179.3 uA | met |
| short_osc | at most 40 MHz | 38.4 MHz, ff_cold | 23.2 to 38.4 MHz | met |
| mirror_headroom | at least 50 mV | 111 mV, ss_cold | 111 to 133 mV | met |
| tail_headroom | at least 50 mV | 284 mV, ss_cold | 284 to 678 mV | met |
| noise_counts (stretch, estimate) | at most 0.7 counts rms | 1.03 counts, ss_hot_rclow | 0.77 to 1.03 counts | missed, listed |
| period_jitter (stretch, estimate) | at most 6 ps | 15.3 ps, ss_hot | 7.0 to 15.3 ps | missed, listed |
| tdc_gain (stretch, model bench sweep) | within +-0.7 % | -1.02 %, tt | -1.02 to +0.75 % | missed at tt and ff_cold, listed |

The power row covers the whole IP, fesga_osc and fesga_ctrl together.
fesga_ctrl keeps most of its registers behind seven clock gates, so 24
flip-flops see every oscillator edge, and its clock tree is built of small
buffers. The interpolator's comparator preamplifiers draw current only while
their channel is in use, and with en low fesga_osc draws 1.05 uA at tt.
Before these changes the same bench gave 2.495 mW, 1.066 mW of it in
fesga_ctrl (doc/notes/ctrl_clock_power.rst).

The first stages of the op-amp and of both core comparators are chopped.
The comparators' share of the noise estimate fell from 39.7 to 58.2 nV/rtHz
at vref_g to 9.1 to 15.6, and the mirror at four times its gate area
(16 um by 4 um fingers) brought its input and timing legs from 26 and 23 to
24 nV/rtHz to 14 to 16 (sign-off runs of 6f67fb3 and 369765b). The count's
noise estimate is 0.77 to 1.03 counts rms in 1 s, a resolution of 0.28 to
0.35 uT rms at the model's 2.52 to 3.08 counts/uT, against 1.57 to 2.36
counts before. The mirror, now mostly channel thermal noise, and the
chopped comparators lead, ahead of the op-amp group and the gauge. 1 count
is exceeded at ss_hot_rclow alone (three attempts in
doc/notes/noise_chopped_comparators.rst).
`make chop-check` places a 10 mV square in phase with up_down between an
input chopper and one gate, of the op-amp (`GROUP=opamp`) or of comparator
A (`GROUP=comp`). It moves the system count by -9 and +5 without chopping
and by -5 and +2 with chopping, against at most 1, because the pattern
covers only four of about ten edges in each 500 ns half of the system
record. On a record with 5 us halves it moves the count by -1 and +1
(commits cb1bbe9 and bf28515, listed in signoff/pending).

The clean-clone run of commit 4913afd took 41.1 minutes on 8 cores and ended
with SIGNOFF PASS for both configurations, with all four planted faults
caught in the same run. It ran on a machine on which every bench took 1.2
to 2.1 times as long as in the 26.6-minute run of 60c7ee9 for the same
time points, so its runs sum to 296.8 minutes against the 200 aimed at,
and the same work on the machine of 60c7ee9 sums to about 195 minutes
(derived, doc/notes/ci_time.rst). Its runs are given in the following
table, one row a bench (doc/ci_time.py). The flow uses two cores, the drawn
core's configuration runs on two cores beside the whole circuit, and the
system, model and model_sine runs run two ngspice processes at a time for
part of their length.

| Bench | Runs | Start, min | Longest, min | Sum, min | Points |
|---|---|---|---|---|---|
| fesga_core/drc | 1 | 0.0 | 0.2 | 0.2 | - |
| fesga/spec/system | 5 | 0.0 | 28.5 | 121.6 | 644280 |
| fesga/spec/model_sine | 5 | 0.0 | 4.6 | 18.8 | 83143 |
| fesga_core/spec/core | 5 | 0.2 | 2.3 | 8.7 | 114093 |
| fesga/spec/model | 5 | 4.6 | 11.8 | 49.7 | 355053 |
| fesga/spec/flow | 1 | 16.3 | 15.3 | 15.3 | - |
| fesga/spec/logic | 1 | 21.4 | 1.3 | 1.3 | - |
| fesga/spec/freq | 35 | 22.7 | 0.9 | 23.4 | 145996 |
| fesga/spec/slope | 5 | 24.4 | 1.6 | 6.7 | 40898 |
| fesga/spec/vtoi_loop | 15 | 25.7 | 0.8 | 9.2 | 30871 |
| fesga/spec/startup | 5 | 27.5 | 0.8 | 3.6 | 21244 |
| fesga/spec/power | 1 | 28.0 | 2.2 | 2.2 | 3028 |
| fesga/spec/noise | 5 | 31.3 | 1.6 | 7.1 | 21922 |
| fesga/spec/comp | 5 | 31.7 | 2.1 | 9.9 | 60524 |
| fesga/spec/vtoi_short | 5 | 32.7 | 1.8 | 7.6 | 54235 |
| fesga/faults/ctrl_result_scale | 1 | 35.5 | 0.9 | 0.9 | - |
| fesga/faults/opamp_compensation | 15 | 35.5 | 0.4 | 5.1 | 30870 |
| fesga/faults/vtoi_limit_sense | 5 | 35.5 | 1.3 | 5.7 | 75815 |

The drawn core measures 35659 um^2 (131.5 x 271.2 um). Its drc (KLayout
and Magic), lvs, pex and lef pass, and the planted fault
tests/faults/layout_ramp_leg_via.patch (one via2 of the ramp leg left out)
makes lvs fail in the same run. tests/faults/opamp_compensation.patch
(Miller capacitor ten times too small) makes vtoi_pm fail,
tests/faults/ctrl_result_scale.patch (the result shifted by one bit too
few) makes logic_bench fail, and tests/faults/vtoi_limit_sense.patch (the
current limit's sense device with twice its fingers) makes sensitivity fail
with count_sine at -906 to 845, in the faults check of signoff/fesga.toml.
The model gives 2515 to 3084 counts for the reference field of 1 mT and a
zero-field count of 0 to 1 under the 10 C ramp (model_sine and model
benches). The interpolator comparator's offset sigma is 5.2 mV, and under
mismatch every zero code lies between 22 and 33, with a calibrated gain
error of -1.08 to +0.61 % against +-1 % (ten fixed-seed samples at tt,
interpolator of 4b5149d, listed in signoff/pending). fesga_ctrl routes in
90011 um^2 of core with 4561 cells (flow/flow.py, same run). The datasheet,
doc/datasheet.rst, gives every figure at each corner, the model, the noise
shares before and after, the interpolator's transfer and its mismatch run,
the logic and flow, the crossing runs and the layout.

## Layout

layout/fesga_core.py draws the oscillator core with klayout.db: the timing
capacitors as a common-centroid MIM array with dummies, the mirror as one
interdigitated row of wide fingers in centroid order, interdigitated comparator
pairs and loads with their chopper switches beside them, the retime cells
beside the latch, and guard rings. `make layout` writes
build/gds/fesga_core.gds and the LEF abstract build/lef/fesga_core.lef
(CLASS BLOCK, every port a pin on its met3 spine, all other metal as
obstruction), which signoff's lef check judges, and
`python3 doc/layout_plot.py` draws doc/fesga_core_layout.png from the GDS.

## Repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | fesga_ctrl and its d_cosim wrapper |
| layout/ | klayout.db script of the drawn core |
| flow/ | OpenROAD flow script of fesga_ctrl, its configuration and constraints, and its power estimate |
| benches/ | ngspice decks, the command benches of the whole circuit, the model's block runs, the interpolator and the logic, and the crossing and mismatch configurations |
| model/ | the Python model (oscillator fit, interpolator, replay of fesga_ctrl, figures) and the bench measurements |
| tb/ | Icarus benches of the controller, its replay against the model, and a behavioural interpolator |
| tests/ | pytest: measurements, model equations and replay, controller cases, bench timing, flow report parsing; planted faults |
| signoff/ | sign-off configurations of the whole IP and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

## Tools

ngspice 45 with d_cosim, Icarus Verilog 13, the sky130A PDK under $PDK_ROOT,
KLayout's Python module (klayout.db) for the layout, Magic and Netgen through
`signoff`, OpenROAD-flow-scripts under $FLOW_HOME with Yosys and OpenROAD
for the controller's flow, Python 3 with numpy, scipy, matplotlib and pytest
(requirements.txt), and `signoff`. `.ci/run` installs what is missing and runs `make check`.
