fesga core bench, comparator, latch and switch delay of the core alone
* ----------------------------------------------------------------------------
* core.sp
* Delay of the oscillator core on its own, in both chop states
* ----------------------------------------------------------------------------

.include $ROOT/ip/fesga_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supply and inputs
* The mirror input moves by about 0.5 V over the corners, so idrain sinks
* into 40 kOhm from a -3.3 V bench rail. That holds 99 to 112 uA at every
* corner, as the V-to-I converter does, where a resistor to vss starved the
* core at ss_cold.
vdd    vdd     0   {vdd}
vsink  sink    0   -3.3
ven    en_src  0   pulse(0 {vdd} 20n 1n 1n 10u 20u)
ren    en_src  en  1k
vchop  chop_src 0  dc 0
rchop  chop_src chop 1k
vths   th_src  0   0.4
rth    th_src  vth 1k
cth    vth     0   10p
rbias  idrain  sink 40k
rramp  iramp   0   1k

* ---------------------------------------------------------------- core and its clock load
xdut   vdd 0 en chop vth idrain iramp osc_out fesga_core
xbuf   osc_out 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
cclk   clk     0   5f

.control
* Each chop state runs on its own from enable, chop held at 0 and then at
* vdd. While en is low every comparator takes chop, so the second run holds
* both in state 1 from the start. The tenth period is settled at every
* corner and still within the record at 17 MHz.
save v(vdd) v(vth) v(idrain) v(xdut.capa) v(xdut.capb) v(xdut.trip_a) v(xdut.gate_b)
let state = 0
while state < 2
  tran 20p 0.75u 0 100p
  rusage tranpoints trantime
  let half = v(vdd)[0] / 2
  let capa = v(xdut.capa)
  let capb = v(xdut.capb)
  let over = capa - v(vth)
  meas tran t_cross when over=0 rise=10
  meas tran t_trip  when v(xdut.trip_a)=half fall=10
  meas tran t_gate  when v(xdut.gate_b)=half fall=10
  meas tran t_low   when capb=0.1 rise=10
  meas tran t_high  when capb=0.3 rise=10
  let ramp = 0.2 / (t_high - t_low)
  let t_start = t_low - 0.1 / ramp
  let t_comp_ns = 1e9 * (t_trip - t_cross)
  let t_latch_ns = 1e9 * (t_gate - t_trip)
  let t_switch_ns = 1e9 * (t_start - t_gate)
  let t_d_ns = t_comp_ns + t_latch_ns + t_switch_ns
  meas tran v_idrain avg v(idrain) from=0.55u to=0.75u
  let i_drain_ua = 1e6 * (v_idrain + 3.3) / 40e3
  if state = 0
    let t_comp_chop0_ns = t_comp_ns
    let t_d_chop0_ns = t_d_ns
    let i_drain_chop0_ua = i_drain_ua
    print t_comp_chop0_ns t_d_chop0_ns i_drain_chop0_ua
    set t_d_chop0 = "$&t_d_chop0_ns"
    let vchop = v(vdd)[0]
    set vchop = "$&vchop"
    alter vchop dc = $vchop
  else
    let t_comp_chop1_ns = t_comp_ns
    let t_d_chop1_ns = t_d_ns
    let i_drain_chop1_ua = i_drain_ua
    print t_comp_chop1_ns t_d_chop1_ns i_drain_chop1_ua
*   Each run is a plot of its own, so state 0 comes back as text.
    let t_d_chop0_ns = $t_d_chop0
*   The row takes the slower state.
    let t_d_ns = t_d_chop0_ns
    if t_d_chop1_ns > t_d_chop0_ns
      let t_d_ns = t_d_chop1_ns
    end
    let t_d_step_ns = t_d_chop1_ns - t_d_chop0_ns
    print t_d_ns t_d_step_ns
  end
  let state = state + 1
end
.endc
.end
