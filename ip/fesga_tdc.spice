* ----------------------------------------------------------------------------
* fesga_tdc.spice
* Three-channel ramp interpolator with SAR conversion
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- gates
.subckt fesga_tdc_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends fesga_tdc_inv

.subckt fesga_tdc_nand2 a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends fesga_tdc_nand2

.subckt fesga_tdc_nand3 a b c y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends fesga_tdc_nand3

.subckt fesga_tdc_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends fesga_tdc_nor2

.subckt fesga_tdc_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb n2 b n1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c n2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends fesga_tdc_nor3

* ---------------------------------------------------------------- comparator
* Static PMOS preamplifier ahead of a PMOS-input strong-arm latch that
* evaluates while clk is low. The preamplifier divides the latch offset by
* its gain. Its outputs fall as its inputs rise, so they reach the latch
* crossed. The reference input is vss, so the channel needs no reference
* voltage. The preamplifier draws current only while pwrb is low.
.subckt fesga_tdc_comp inp inn clk dec pwrb vdd vss

* preamplifier
xpw   rtop pwrb  vdd   vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ under 2 kOhm on, against about 70 kOhm of xrt
xrt   rtop ptail vss        sky130_fd_pr__res_high_po   w=0.35 l=75                                      $ about 10 uA for the pair at tt
xpa1  a1   inp   ptail ptail sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 holds pair mismatch near 3 mV
xpa2  a2   inn   ptail ptail sky130_fd_pr__pfet_01v8     w=8    l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpa1
xrl1  a1   vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=60                                      $ sets gain and a latch input near 0.3 V
xrl2  a2   vss   vss        sky130_fd_pr__res_high_po   w=0.35 l=60                                      $ matches xrl1

* latch
xtail tail clk   vdd   vdd   sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ fast tail, decides in a few ns
xin1  x1   a2    tail  tail  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ lvt keeps headroom at 0.3 V inputs
xin2  x2   a1    tail  tail  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches xin1
xcp1  o1   o2    x1    vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ short for fast regeneration
xcp2  o2   o1    x2    vdd   sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches xcp1
xcn1  o1   o2    vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ half of xcp1 for balanced regeneration
xcn2  o2   o1    vss   vss   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ matches xcn1

* reset low while clk is high
xr1   o1   clk   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ clears o1 well within reset
xr2   o2   clk   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ matches xr1
xr3   x1   clk   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ clears x1 well within reset
xr4   x2   clk   vss   vss   sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ matches xr3

* decision held through reset
xs1   o1   decb  dec   vdd   vss fesga_tdc_nor2
xs2   o2   dec   decb  vdd   vss fesga_tdc_nor2
.ends fesga_tdc_comp

* ---------------------------------------------------------------- channel
* A 2^j unit capacitor per bit hangs from the top plate. A set bit pulls its
* bottom plate from vdd to vss and takes 2^j codes off the top plate, so the
* code and the threshold both scale with vdd and the conversion needs no
* reference. The pedestal capacitor lifts the plate by 28 codes when clr
* falls, which keeps four sigma of the comparator offset inside the range
* while a full period still fits below code 255.
.subckt fesga_tdc_channel vdd vss iramp ron clr clk dec pwrb d0 d1 d2 d3 d4 d5 d6 d7

* ramp steering and clear
xsteer top  ron iramp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear top  clr vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* capacitor array, unit 1.5 um square
xcf  top vss  sky130_fd_pr__cap_mim_m3_1 w=50 l=50             $ sets 255 codes near 0.45 V at 1.98 V
xcp  top bp   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=28 mult=28  $ holds four sigma of offset
xc0  top b0   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1
xc1  top b1   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 mult=2
xc2  top b2   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 mult=4
xc3  top b3   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8 mult=8
xc4  top b4   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 mult=16
xc5  top b5   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32 mult=32
xc6  top b6   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=64 mult=64
xc7  top b7   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=128 mult=128
cwire top vss 30f                                             $ wire load, estimate

* bottom-plate drivers
xbp clr bp vdd vss fesga_tdc_inv
xb0 d0 b0 vdd vss fesga_tdc_inv
xb1 d1 b1 vdd vss fesga_tdc_inv
xb2 d2 b2 vdd vss fesga_tdc_inv
xb3 d3 b3 vdd vss fesga_tdc_inv
xb4 d4 b4 vdd vss fesga_tdc_inv wn=0.84 wp=1.68
xb5 d5 b5 vdd vss fesga_tdc_inv wn=0.84 wp=1.68
xb6 d6 b6 vdd vss fesga_tdc_inv wn=1.68 wp=3.36
xb7 d7 b7 vdd vss fesga_tdc_inv wn=1.68 wp=3.36              $ 0.7 pF settles within 2 ns

xcomp top vss clk dec pwrb vdd vss fesga_tdc_comp
.ends fesga_tdc_channel

* ---------------------------------------------------------------- interpolator
.subckt fesga_tdc vdd vss en iramp osc_out act_clk
+ tdc_sync tdc_meas tdc_cal tdc_arm0 tdc_arm1 tdc_arm2 tdc_clr0 tdc_clr1 tdc_clr2
+ tdc_d0_0 tdc_d0_1 tdc_d0_2 tdc_d0_3 tdc_d0_4 tdc_d0_5 tdc_d0_6 tdc_d0_7
+ tdc_d1_0 tdc_d1_1 tdc_d1_2 tdc_d1_3 tdc_d1_4 tdc_d1_5 tdc_d1_6 tdc_d1_7
+ tdc_d2_0 tdc_d2_1 tdc_d2_2 tdc_d2_3 tdc_d2_4 tdc_d2_5 tdc_d2_6 tdc_d2_7
+ tdc_dec0 tdc_dec1 tdc_dec2 tdc_pwr0 tdc_pwr1 tdc_pwr2

* ramp window
* The measurement ramp runs from the raw falling act_clk edge until the first
* synchroniser flop has taken the low level. The calibration ramp is the
* controller's own one-clock pulse.
xactb act_clk actb vdd vss fesga_tdc_inv
xcalb tdc_cal calb vdd vss fesga_tdc_inv
xmwin tdc_meas actb tdc_sync mwinb vdd vss fesga_tdc_nand3
xwin  mwinb calb win vdd vss fesga_tdc_nand2
xwen  win en wenb vdd vss fesga_tdc_nand2

* channel select
xwen1 wenb wen vdd vss fesga_tdc_inv wn=0.84 wp=1.68
xr0n tdc_arm0 wen ron0b vdd vss fesga_tdc_nand2
xr1n tdc_arm1 wen ron1b vdd vss fesga_tdc_nand2
xr2n tdc_arm2 wen ron2b vdd vss fesga_tdc_nand2
xr0 ron0b ron0 vdd vss fesga_tdc_inv wn=0.84 wp=1.68
xr1 ron1b ron1 vdd vss fesga_tdc_inv wn=0.84 wp=1.68
xr2 ron2b ron2 vdd vss fesga_tdc_inv wn=0.84 wp=1.68

* dump while no channel ramps
xdmp ron0 ron1 ron2 dump vdd vss fesga_tdc_nor3
xdump iramp dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* channel power, off while en is low
xpn0 tdc_pwr0 en pwrb0 vdd vss fesga_tdc_nand2
xpn1 tdc_pwr1 en pwrb1 vdd vss fesga_tdc_nand2
xpn2 tdc_pwr2 en pwrb2 vdd vss fesga_tdc_nand2
xpi0 pwrb0 pwr0 vdd vss fesga_tdc_inv
xpi1 pwrb1 pwr1 vdd vss fesga_tdc_inv
xpi2 pwrb2 pwr2 vdd vss fesga_tdc_inv

* comparator clocks, held in reset while the channel is off
xoscb osc_out oscb vdd vss fesga_tdc_inv
xck0  oscb pwr0 clk0 vdd vss fesga_tdc_nand2
xck1  oscb pwr1 clk1 vdd vss fesga_tdc_nand2
xck2  oscb pwr2 clk2 vdd vss fesga_tdc_nand2

* channels
xch0 vdd vss iramp ron0 tdc_clr0 clk0 tdc_dec0 pwrb0
+ tdc_d0_0 tdc_d0_1 tdc_d0_2 tdc_d0_3 tdc_d0_4 tdc_d0_5 tdc_d0_6 tdc_d0_7 fesga_tdc_channel
xch1 vdd vss iramp ron1 tdc_clr1 clk1 tdc_dec1 pwrb1
+ tdc_d1_0 tdc_d1_1 tdc_d1_2 tdc_d1_3 tdc_d1_4 tdc_d1_5 tdc_d1_6 tdc_d1_7 fesga_tdc_channel
xch2 vdd vss iramp ron2 tdc_clr2 clk2 tdc_dec2 pwrb2
+ tdc_d2_0 tdc_d2_1 tdc_d2_2 tdc_d2_3 tdc_d2_4 tdc_d2_5 tdc_d2_6 tdc_d2_7 fesga_tdc_channel
.ends fesga_tdc
