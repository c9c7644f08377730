# FESGA

FESGA is SKY130 readout IP for the piezoresistive gauge of a resonant
Lorentz-force MEMS magnetometer. A V-to-I converter holds 0.4 V across the
4 kOhm gauge, and its current sets the frequency of a two-capacitor relaxation
oscillator near 20 MHz. An up/down counter clocked by the oscillator follows
the quadrature of the actuation clock, so it demodulates the gauge's
modulation at the 8.6 kHz beam resonance into a signed 16-bit count and
rejects offset and slow drift. A three-channel interpolator measures the
oscillator's phase at every change of direction, so the count carries no
whole-cycle quantisation.

```
make demo     # set-up, then the whole circuit at typical, about 20 minutes; prints the count
make check    # set-up, tests and sign-off, about 60 minutes on 8 cores
```

Both need the `signoff` command on PATH, which is the project's sign-off.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failure is listed in `signoff/pending`, which CI prints. `make demo` ends with
success once the whole circuit has latched its count, although signoff reports
the model row of the same bench as not measured until the model exists.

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
| fesga_opamp | ip/fesga_opamp.spice | two-stage Miller op-amp, pfet_01v8_lvt input pair |
| fesga_vtoi | ip/fesga_vtoi.spice | op-amp, NMOS follower, follower current limit |
| fesga_mirror | ip/fesga_mirror.spice | wide-swing cascoded mirror: capacitors, comparator tails, iramp |
| fesga_timing | ip/fesga_timing.spice | two cap_mim_m3_1 timing capacitors, discharge switches |
| fesga_comp | ip/fesga_comp.spice | two-stage continuous-time comparator |
| fesga_latch | ip/fesga_latch.spice | NAND latch with en, switch drivers, output buffer |
| fesga_core | ip/fesga_core.spice | mirror, timing, two comparators, latch |
| fesga_tdc | ip/fesga_tdc.spice | three ramp channels with SAR conversion and own comparators |
| fesga_osc | ip/fesga_osc.spice | bias, V-to-I, core and interpolator |
| fesga_ctrl | rtl/fesga_ctrl.sv | synchronisers, quadrature, weighted counter, interpolator sequencing |

## Results

The table gives every row of the specification with its worst figure over
the five corners, from `bash .ci/run` on a clean clone of commit 78a1f30
(`signoff run signoff/fesga.toml`, SIGNOFF OPEN). Every figure is from the
schematic with estimated wire loads. The core is not drawn, so none is
extracted yet.

| Row | Limit | Result, worst corner | Range over corners | Source | Status |
|---|---|---|---|---|---|
| freq_4k | 17 to 23 MHz | 17.75 MHz, ss_hot | 17.75 to 22.14 MHz | schematic | met |
| slope | at least 0.85 | 0.980, ss_cold | 0.980 to 0.986 | schematic | met |
| vtoi_pm | at least 55 deg | 92.5 deg, ss_hot_rclow, 4.4 kOhm | 92.5 to 99.5 deg | schematic | met |
| startup | at most 1000 ns | 314 ns, ss_cold | 176 to 314 ns | schematic | met |
| power | at most 1.5 mW, tt | 1.085 mW | | schematic | met |
| freq_sigma (stretch) | at most 1.5 % | 1.18 %, 30 samples at tt | | schematic | met |
| system_tt | 26 to 48 counts | 38 counts | | schematic, logic in Icarus | met |
| system_corners | 26 to 48 counts | 34 counts, ss_cold and ss_hot | 34 to 43 counts | schematic, logic in Icarus | met |
| model_agreement | at most 15 % | | | model | not built, pending |
| sensitivity | at least 2000 counts | | | model | not built, pending |
| offset | within +-2 counts | | | model | not built, pending |
| logic_bench, logic_reset | 0 | | | logic | not built under signoff, pending |
| flow_setup, flow_hold, flow_route | 0 ns slack, 0 violations | | | flow | not built, pending |

The project adds the following rows of its own.

| Row | Limit | Result, worst corner | Range over corners | Status |
|---|---|---|---|---|
| short_current | 130 to 200 uA | 133 uA, ss_hot | 133 to 179 uA | met |
| short_osc | at most 40 MHz | 39.0 MHz, ss_hot_rclow | 23.7 to 39.0 MHz | met |
| tdc_gain (stretch) | within +-0.7 % | -0.73 %, ff_cold | -0.73 to 0.64 % | missed at ss_cold and ff_cold, listed |

The planted fault tests/faults/opamp_compensation.patch (Miller capacitor ten
times too small) makes vtoi_pm fail, as the faults check of the same run shows.
The datasheet, doc/datasheet.rst, gives the block figures, the interpolator's
transfer, the gauge fault runs and the crossing runs.

## Layout

The core is not drawn yet. `signoff/pending` lists it with the other parts
still to come.

## Repository

| Folder | Content |
|---|---|
| ip/ | one SPICE subcircuit a block |
| rtl/ | fesga_ctrl and its d_cosim wrapper |
| layout/ | klayout.db script of the drawn core |
| benches/ | ngspice decks, the command benches of the whole circuit and the interpolator, and the crossing and mismatch configurations |
| model/ | bench measurements (model/measure.py) |
| tb/ | Icarus benches of the controller and a behavioural interpolator |
| tests/ | pytest: measurements, controller cases, bench timing; planted faults |
| signoff/ | sign-off configurations of the whole IP and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

## Tools

ngspice 45 with d_cosim, Icarus Verilog 13, the sky130A PDK under $PDK_ROOT,
KLayout's Python module (klayout.db) for the layout, Magic and Netgen through
`signoff`, Python 3 with numpy, scipy, matplotlib and pytest
(requirements.txt), and `signoff`. `.ci/run` installs what is missing and runs `make check`.
