# FESGA

FESGA is SKY130 readout IP for the piezoresistive gauge of a resonant
Lorentz-force MEMS magnetometer. A V-to-I converter holds 0.4 V across the
4 kOhm gauge, and its current sets the frequency of a two-capacitor relaxation
oscillator near 20 MHz. An up/down counter clocked by the oscillator follows
the quadrature of the actuation clock, so it demodulates the gauge's
modulation at the 8.6 kHz beam resonance into a signed 16-bit count and
rejects offset and slow drift. A three-channel interpolator measures the
oscillator's phase at every change of direction, so the count carries no
whole-cycle quantisation. The op-amp's first stage is chopped with a pattern
that the controller restarts at every change of direction, so its offset and
flicker noise cancel in the count.

```
make demo     # set-up, then the whole circuit at typical, about 8 minutes; prints the count
make check    # set-up, tests and sign-off, about 26 minutes on 8 cores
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
| fesga_mirror | ip/fesga_mirror.spice | wide-swing cascoded mirror: capacitors, comparator tails, iramp |
| fesga_timing | ip/fesga_timing.spice | two cap_mim_m3_1 timing capacitors, discharge switches |
| fesga_comp | ip/fesga_comp.spice | two-stage continuous-time comparator |
| fesga_latch | ip/fesga_latch.spice | NAND latch with en, switch drivers, output buffer |
| fesga_core | ip/fesga_core.spice | mirror, timing, two comparators, latch |
| fesga_tdc | ip/fesga_tdc.spice | three ramp channels with SAR conversion and own comparators |
| fesga_osc | ip/fesga_osc.spice | bias, V-to-I, core and interpolator |
| fesga_ctrl | rtl/fesga_ctrl.sv | synchronisers, quadrature, weighted counter, interpolator sequencing, chop pattern |

## Results

The table gives every row of the specification with its worst figure over
the five corners. Every extracted figure simulates the core from its drawn
layout, and the bias, op-amp, V-to-I converter and interpolator from their
schematics. The figures come from these runs:

| Figures | Run |
|---|---|
| every row of signoff/fesga.toml | `bash .ci/run` on a clean clone of commit 6f67fb3, 25.7 minutes on 8 cores, SIGNOFF PASS |
| core_delay, area, drc, lvs, pex, layout fault | the same run, signoff/fesga_core.toml, SIGNOFF PASS |
| schematic range | `signoff sim signoff/fesga.toml freq slope startup comp --schematic --samples 0` at commit 3232d05, before the op-amp was chopped, with no wiring load on the core |

| Row | Limit | Extracted, worst corner | Extracted range | Schematic range | Status |
|---|---|---|---|---|---|
| freq_4k | 17 to 23 MHz | 17.77 MHz, ss_cold (mean of both chop states) | 17.77 to 21.81 MHz | 19.25 to 24.34 MHz | met extracted |
| slope | at least 0.85 | 0.965, ff_cold | 0.965 to 0.990 | 0.971 to 1.009 | met |
| vtoi_pm | at least 55 deg | 82.7 deg, ss_hot_rclow rgauge=4400, worse chop state | 82.7 to 101.7 deg | same, schematic row | met |
| startup | at most 1000 ns | 375 ns, ss_cold | 111 to 375 ns | 104 to 317 ns | met |
| power | at most 1.5 mW, tt | 1.397 mW | | 1.087 mW (before the interpolator's preamplifier and the chopped op-amp) | met |
| freq_sigma (stretch) | at most 1.5 % | 0.91 %, 30 samples at tt | | | met |
| system_tt | 26 to 48 counts | 37 counts (chop M = 2) | | 38 counts (before the layout) | met |
| system_corners | 26 to 48 counts | 34 counts, ss_cold and ss_hot | 34 to 42 counts | | met |
| model_agreement | at most 15 % | +5.9 %, ss_hot (model against the system count) | 0.0 to +5.9 % | | met |
| sensitivity | at least 2000 counts | 2515 counts, ss_cold (model_sine) | 2515 to 3082 counts | | met |
| offset | within +-2 counts | -1 count, ss_cold (model) | -1 to 1 counts | | met |
| logic_bench, logic_reset | 0 | 0 failures in 35 cases, 0 unknown outputs (Icarus) | | | met |
| flow_setup, flow_hold, flow_route | 0 ns slack, 0 violations | setup 7.403 ns, hold 0.100 ns, 0 violations (OpenROAD, slow and fast) | | | met |

The project adds the following rows of its own.

| Row | Limit | Worst corner | Range | Status |
|---|---|---|---|---|
| core_delay (core alone) | at most 3.0 ns | 2.48 ns, ss_cold | 1.90 to 2.48 ns | met |
| short_current | 130 to 200 uA | 130.5 uA, ss_hot | 130.5 to 176.7 uA | met |
| short_osc | at most 40 MHz | 37.7 MHz, ff_cold | 23.2 to 37.7 MHz | met |
| mirror_headroom | at least 50 mV | 98 mV, ss_cold | 98 to 124 mV | met |
| tail_headroom | at least 50 mV | 278 mV, ss_cold | 278 to 685 mV | met |
| noise_counts (stretch, estimate) | at most 0.7 counts rms | 2.36 counts, ss_hot_rclow | 1.57 to 2.36 counts | missed, listed |
| period_jitter (stretch, estimate) | at most 6 ps | 12.4 ps, ss_hot | 5.7 to 12.4 ps | missed, listed |
| tdc_gain (stretch, model bench sweep) | within +-0.7 % | -1.13 %, ss_hot | -1.13 to -0.76 % | missed, listed |

The op-amp's first stage is chopped. Its share of the noise estimate fell
from 42.6 to 62.3 nV/rtHz at vref_g (sign-off run of d48e4d5) to 6.9 to
11.5 nV/rtHz, and the same op-amp unchopped would give 14.7 to 19.5. The
comparators (39.7 to 58.2) and the mirror (input 26, timing legs 23 to 24)
now set the noise. `make chop-check` places a 10 mV square in phase with
up_down between the op-amp's input chopper and one gate. It moves the
system count by -9 without chopping and by -5 with chopping, against at most
1, because the pattern covers only four of about ten edges in each 500 ns
half of the system record. On a record with 5 us halves it moves the count
by -1 (commit cb1bbe9, listed in signoff/pending).

The sign-off run of commit 6f67fb3 took 25.7 minutes on 8 cores and ended
with SIGNOFF PASS for both configurations, with all four planted faults
caught in the same run. Its runs are given in the following table, one row
a bench (doc/ci_time.py, the whole table in doc/notes/ci_time.rst). The
flow uses two cores, and the system, model and model_sine runs run two
ngspice processes at a time for part of their length.

| Bench | Runs | Start, min | Longest, min | Sum, min | Points |
|---|---|---|---|---|---|
| fesga_core/drc | 1 | 0.0 | 0.1 | 0.1 | - |
| fesga_core/spec/core | 5 | 0.0 | 1.2 | 5.4 | 61039 |
| fesga/spec/system | 5 | 0.0 | 20.9 | 78.9 | 596334 |
| fesga/spec/model_sine | 5 | 0.0 | 3.4 | 14.9 | 83141 |
| fesga_core/faults/layout_ramp_leg_via | 1 | 1.2 | 0.1 | 0.1 | - |
| fesga/spec/model | 5 | 3.4 | 7.7 | 30.6 | 345056 |
| fesga/spec/flow | 1 | 11.5 | 8.8 | 8.8 | - |
| fesga/spec/logic | 1 | 13.3 | 1.1 | 1.1 | - |
| fesga/spec/freq | 35 | 14.3 | 0.9 | 13.4 | 145593 |
| fesga/spec/slope | 5 | 15.1 | 1.2 | 4.3 | 40686 |
| fesga/spec/vtoi_loop | 15 | 15.9 | 0.3 | 3.6 | 30688 |
| fesga/spec/startup | 5 | 16.8 | 0.6 | 2.1 | 21588 |
| fesga/spec/noise | 5 | 19.3 | 1.2 | 3.7 | 22098 |
| fesga/spec/comp | 5 | 19.6 | 1.0 | 4.4 | 60692 |
| fesga/spec/vtoi_short | 5 | 20.2 | 1.1 | 4.0 | 53312 |
| fesga/faults/vtoi_limit_sense | 6 | 21.9 | 2.5 | 6.6 | 74758 |
| fesga/faults/opamp_compensation | 16 | 21.9 | 1.3 | 3.8 | 30683 |
| fesga/faults/ctrl_result_scale | 2 | 21.9 | 0.7 | 1.4 | - |

The drawn core measures 30365 um^2. Its drc (KLayout and Magic), lvs and
pex pass, and the planted fault tests/faults/layout_ramp_leg_via.patch (one
via2 of the ramp leg left out) makes lvs fail in the same run.
tests/faults/opamp_compensation.patch (Miller capacitor ten times too small)
makes vtoi_pm fail, tests/faults/ctrl_result_scale.patch (the result
shifted by one bit too few) makes logic_bench fail, and
tests/faults/vtoi_limit_sense.patch (the current limit's sense device with
twice its fingers) makes sensitivity fail with count_sine at -1487 to 537,
in the faults check of signoff/fesga.toml. The noise estimate at the
resonance is 1.57 to 2.36 counts rms in 1 s against a budget of 0.7 counts.
The model gives 2515 to 3082 counts for the reference field of 1 mT (2.52
to 3.08 counts/uT) and a zero-field count of -1 to 1 under the 10 C ramp,
so the noise estimate is a resolution of 0.62 to 0.77 uT rms in 1 s
(model_sine and model benches, sign-off run of 6f67fb3). The interpolator
comparator's offset sigma is 5.2 mV, and under mismatch every zero code
lies between 22 and 33, with a calibrated gain error of -1.08 to +0.61 %
against +-1 % (ten fixed-seed samples at tt, listed in signoff/pending).
fesga_ctrl routes in 88375 um^2 of core with 4426 cells (flow/flow.py,
same run). The datasheet, doc/datasheet.rst, gives every figure at each
corner, the model, the noise shares, the interpolator's transfer and its
mismatch run, the logic and flow, the crossing runs and the layout.

## Layout

layout/fesga_core.py draws the oscillator core with klayout.db: the timing
capacitors as a common-centroid MIM array with dummies, interdigitated
mirror and comparator pairs, the latch, and guard rings. `make layout`
writes build/gds/fesga_core.gds, and `python3 doc/layout_plot.py` draws
doc/fesga_core_layout.png from it.

## Repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | fesga_ctrl and its d_cosim wrapper |
| layout/ | klayout.db script of the drawn core |
| flow/ | OpenROAD flow script of fesga_ctrl, its configuration and constraints |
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
