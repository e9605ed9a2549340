channel noise: .noise estimate of the sampled kT/C in the tracking, reset and sharing states

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp

.param vcm=0.9 cadc_side=31.46

* Junctions on a tap node, about 2.06 fF per um of switch width from the switch, dummy and
* output-switch drains at 0.9 V, are estimated here, because the held fraction below needs them.
.param junction=2.06

* kit mim capacitance at the corner and each tap's total on its top node, taps 0 to 7 (F)
.func mim(side) {sw_cap_mim_ca*pow(side+sw_cap_mim_dw*1e6, 2)}
.param total0={mim(tap0_side)+((core_fringe+core_wire)*tap0_cap/243.2+junction*tap0_width)*1e-15}
.param total1={mim(tap1_side)+((core_fringe+core_wire)*tap1_cap/243.2+junction*tap1_width)*1e-15}
.param total2={mim(tap2_side)+((core_fringe+core_wire)*tap2_cap/243.2+junction*tap2_width)*1e-15}
.param total3={mim(tap3_side)+((core_fringe+core_wire)*tap3_cap/243.2+junction*tap3_width)*1e-15}
.param total4={mim(tap4_side)+((core_fringe+core_wire)*tap4_cap/243.2+junction*tap4_width)*1e-15}
.param total5={mim(tap5_side)+((core_fringe+core_wire)*tap5_cap/243.2+junction*tap5_width)*1e-15}
.param total6={mim(tap6_side)+((core_fringe+core_wire)*tap6_cap/243.2+junction*tap6_width)*1e-15}
.param total7={mim(tap7_side)+((core_fringe+core_wire)*tap7_cap/243.2+junction*tap7_width)*1e-15}

* share of the top plate's capacitance that lies across the tap capacitor; the channel puts
* the core's fringe on its tap node instead
.param held0={(mim(tap0_side)+core_fringe*tap0_cap/243.2*1e-15)/total0}
.param held1={(mim(tap1_side)+core_fringe*tap1_cap/243.2*1e-15)/total1}
.param held2={(mim(tap2_side)+core_fringe*tap2_cap/243.2*1e-15)/total2}
.param held3={(mim(tap3_side)+core_fringe*tap3_cap/243.2*1e-15)/total3}
.param held4={(mim(tap4_side)+core_fringe*tap4_cap/243.2*1e-15)/total4}
.param held5={(mim(tap5_side)+core_fringe*tap5_cap/243.2*1e-15)/total5}
.param held6={(mim(tap6_side)+core_fringe*tap6_cap/243.2*1e-15)/total6}
.param held7={mim(tap7_side)/total7}

.csparam tap0_total={total0}
.csparam tap1_total={total1}
.csparam tap2_total={total2}
.csparam tap3_total={total3}
.csparam tap4_total={total4}
.csparam tap5_total={total5}
.csparam tap6_total={total6}
.csparam tap7_total={total7}

vdd vdd vss dc {vdd}
vss vss 0 dc 0
vcm cm vss dc {vcm} ac 1

* boost transient: one sampler of each tap size built as in the channel, the tap 7 core, and
* the share block, clocked from kit buffers; the share pulse grounds the bottom plates 4 ns
* after the phase falls, and each gate-source voltage at the end of its phase sets the bias of
* the matching noise state
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
vbsh bclk vss dc 0 pulse(0 {vdd} 16.5n 100p 100p 7.9n 25n)
xbufb bclk vss vss vdd vdd bshare sky130_fd_sc_hd__buf_2
vrst rclk vss dc 0 pulse(0 {vdd} 25n 100p 100p 12.4n 50n)
xbufr rclk vss vss vdd vdd phr sky130_fd_sc_hd__buf_2
vshr sclk vss dc 0 pulse(0 {vdd} 50n 100p 100p 12.4n 50n)
xbufs sclk vss vss vdd vdd phs sky130_fd_sc_hd__buf_2

rbp cm bip 1k
rbn cm bin 1k
xb0 bip bin bt0p bt0n bb0p bb0n ph bshare vdd vss bg0p bg0n bc0p bc0n bm0p bm0n
+ bk0p bk0n bw0p bw0n sampler w={tap0_width}
xb1 bip bin bt1p bt1n bb1p bb1n ph bshare vdd vss bg1p bg1n bc1p bc1n bm1p bm1n
+ bk1p bk1n bw1p bw1n sampler w={tap1_width}
xb2 bip bin bt2p bt2n bb2p bb2n ph bshare vdd vss bg2p bg2n bc2p bc2n bm2p bm2n
+ bk2p bk2n bw2p bw2n sampler w={tap2_width}
xb3 bip bin bt3p bt3n bb3p bb3n ph bshare vdd vss bg3p bg3n bc3p bc3n bm3p bm3n
+ bk3p bk3n bw3p bw3n sampler w={tap3_width}
xb4 bip bin bt4p bt4n bb4p bb4n ph bshare vdd vss bg4p bg4n bc4p bc4n bm4p bm4n
+ bk4p bk4n bw4p bw4n sampler w={tap4_width}
xb5 bip bin bt5p bt5n bb5p bb5n ph bshare vdd vss bg5p bg5n bc5p bc5n bm5p bm5n
+ bk5p bk5n bw5p bw5n sampler w={tap5_width}
xb6 bip bin bt6p bt6n bb6p bb6n ph bshare vdd vss bg6p bg6n bc6p bc6n bm6p bm6n
+ bk6p bk6n bw6p bw6n sampler w={tap6_width}
xb7 bip bin bt7p bt7n ph bshare vdd vss core
xwell0 bw0p bw0n bc0p bc0n vdd vss sampler_wells w={tap0_width}
xwell1 bw1p bw1n bc1p bc1n vdd vss sampler_wells w={tap1_width}
xwell2 bw2p bw2n bc2p bc2n vdd vss sampler_wells w={tap2_width}
xwell3 bw3p bw3n bc3p bc3n vdd vss sampler_wells w={tap3_width}
xwell4 bw4p bw4n bc4p bc4n vdd vss sampler_wells w={tap4_width}
xwell5 bw5p bw5n bc5p bc5n vdd vss sampler_wells w={tap5_width}
xwell6 bw6p bw6n bc6p bc6n vdd vss sampler_wells w={tap6_width}
xc0p bt0p bb0p sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc0n bt0n bb0n sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc1p bt1p bb1p sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc1n bt1n bb1n sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc2p bt2p bb2p sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc2n bt2n bb2n sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc3p bt3p bb3p sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc3n bt3n bb3n sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc4p bt4p bb4p sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc4n bt4n bb4n sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc5p bt5p bb5p sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc5n bt5n bb5n sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc6p bt6p bb6p sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc6n bt6n bb6n sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xload0 bt0p bt0n bb0p bb0n bg0p bg0n bc0p bc0n bm0p bm0n bk0p bk0n vss tap_loads
+ cap={tap0_cap} w={tap0_width}
xload1 bt1p bt1n bb1p bb1n bg1p bg1n bc1p bc1n bm1p bm1n bk1p bk1n vss tap_loads
+ cap={tap1_cap} w={tap1_width}
xload2 bt2p bt2n bb2p bb2n bg2p bg2n bc2p bc2n bm2p bm2n bk2p bk2n vss tap_loads
+ cap={tap2_cap} w={tap2_width}
xload3 bt3p bt3n bb3p bb3n bg3p bg3n bc3p bc3n bm3p bm3n bk3p bk3n vss tap_loads
+ cap={tap3_cap} w={tap3_width}
xload4 bt4p bt4n bb4p bb4n bg4p bg4n bc4p bc4n bm4p bm4n bk4p bk4n vss tap_loads
+ cap={tap4_cap} w={tap4_width}
xload5 bt5p bt5n bb5p bb5n bg5p bg5n bc5p bc5n bm5p bm5n bk5p bk5n vss tap_loads
+ cap={tap5_cap} w={tap5_width}
xload6 bt6p bt6n bb6p bb6n bg6p bg6n bc6p bc6n bm6p bm6n bk6p bk6n vss tap_loads
+ cap={tap6_cap} w={tap6_width}
cw7p bt7p vss {(core_fringe+core_wire)*1f}
cw7n bt7n vss {(core_fringe+core_wire)*1f}

xbshare s0p s1p s2p s3p s4p s5p s6p s7p s8p s9p s10p s11p s12p s13p s14p
+ s0n s1n s2n s3n s4n s5n s6n s7n s8n s9n s10n s11n s12n s13n s14n sop son phr phs shs vdd vss share
xs0p s0p cm sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xs1p s1p cm sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xs2p s2p cm sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xs3p s3p cm sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xs4p s4p cm sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xs5p s5p cm sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xs6p s6p cm sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xs7p s7p cm sky130_fd_pr__cap_mim_m3_1 w={tap7_side} l={tap7_side}
xs8p s8p cm sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xs9p s9p cm sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xs10p s10p cm sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xs11p s11p cm sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xs12p s12p cm sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xs13p s13p cm sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xs14p s14p cm sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}
xs0n s0n cm sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xs1n s1n cm sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xs2n s2n cm sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xs3n s3n cm sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xs4n s4n cm sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xs5n s5n cm sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xs6n s6n cm sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xs7n s7n cm sky130_fd_pr__cap_mim_m3_1 w={tap7_side} l={tap7_side}
xs8n s8n cm sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xs9n s9n cm sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xs10n s10n cm sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xs11n s11n cm sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xs12n s12n cm sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xs13n s13n cm sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xs14n s14n cm sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}

* noise states: the bootstrapped gates are held by the measured gate-source voltages
vg0 g0 vss dc 1.2
vg1 g1 vss dc 1.2
vg2 g2 vss dc 1.2
vg3 g3 vss dc 1.2
vg4 g4 vss dc 1.2
vg5 g5 vss dc 1.2
vg6 g6 vss dc 1.2
vg7 g7 vss dc 1.2
vgs gs vss dc 1.2
vgr gr vss dc 1.2

* tracking state: the bottom plates on vss through their switches, gates at vdd. Phase 15
* grounds a held bottom plate again, so what the tap delivers is its top node's charge over
* its whole capacitance, v(tp) - held*v(bp), and that difference is the output (hp, hn).
.subckt tracking cm tp tn bp bn hp hn boost vdd vss w=4 side=10.88 held=1
rsp cm ip 1k
rsn cm in 1k
egp gp ip boost vss 1
egn gn in boost vss 1
xswp tp gp ip ip sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xswn tn gn in in sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdump tp vss in vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdumn tn vss ip vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xoutp tp vss cm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xoutn tn vss cm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xcp tp bp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn tn bn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xbotp bp vdd vss vss sky130_fd_pr__nfet_01v8 w={2.5*w} l=0.15 ad={0.29*2.5*w} as={0.29*2.5*w} pd={5*w+0.58} ps={5*w+0.58}
xbotn bn vdd vss vss sky130_fd_pr__nfet_01v8 w={2.5*w} l=0.15 ad={0.29*2.5*w} as={0.29*2.5*w} pd={5*w+0.58} ps={5*w+0.58}
ehp hp xp tp vss 1
exp xp vss bp vss {-held}
ehn hn xn tn vss 1
exn xn vss bn vss {-held}
.ends tracking

xt0 cm t0p t0n d0p d0n h0p h0n g0 vdd vss tracking
+ w={tap0_width} side={tap0_side} held={held0}
xt1 cm t1p t1n d1p d1n h1p h1n g1 vdd vss tracking
+ w={tap1_width} side={tap1_side} held={held1}
xt2 cm t2p t2n d2p d2n h2p h2n g2 vdd vss tracking
+ w={tap2_width} side={tap2_side} held={held2}
xt3 cm t3p t3n d3p d3n h3p h3n g3 vdd vss tracking
+ w={tap3_width} side={tap3_side} held={held3}
xt4 cm t4p t4n d4p d4n h4p h4n g4 vdd vss tracking
+ w={tap4_width} side={tap4_side} held={held4}
xt5 cm t5p t5n d5p d5n h5p h5n g5 vdd vss tracking
+ w={tap5_width} side={tap5_side} held={held5}
xt6 cm t6p t6n d6p d6n h6p h6n g6 vdd vss tracking
+ w={tap6_width} side={tap6_side} held={held6}
xt7 cm t7p t7n d7p d7n h7p h7n g7 vdd vss tracking
+ w={tap7_width} side={tap7_side} held={held7}
xtload0 t0p t0n d0p d0n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap0_cap} w={tap0_width}
xtload1 t1p t1n d1p d1n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap1_cap} w={tap1_width}
xtload2 t2p t2n d2p d2n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap2_cap} w={tap2_width}
xtload3 t3p t3n d3p d3n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap3_cap} w={tap3_width}
xtload4 t4p t4n d4p d4n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap4_cap} w={tap4_width}
xtload5 t5p t5n d5p d5n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap5_cap} w={tap5_width}
xtload6 t6p t6n d6p d6n vss vss vss vss vss vss vss vss vss tap_loads
+ cap={tap6_cap} w={tap6_width}
ctw7p t7p vss {(core_fringe+core_wire)*1f}
ctw7n t7n vss {(core_fringe+core_wire)*1f}

* sharing state: fifteen tap pairs on the outputs through their switches, every bottom plate
* on vss through its switch
.subckt shared_tap outp outn gatep gaten vdd vss w=4 side=10.88 cap=243.2
xop tp gatep outp outp sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xon tn gaten outn outn sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xcp tp bp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn tn bn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xbotp bp vdd vss vss sky130_fd_pr__nfet_01v8 w={2.5*w} l=0.15 ad={0.29*2.5*w} as={0.29*2.5*w} pd={5*w+0.58} ps={5*w+0.58}
xbotn bn vdd vss vss sky130_fd_pr__nfet_01v8 w={2.5*w} l=0.15 ad={0.29*2.5*w} as={0.29*2.5*w} pd={5*w+0.58} ps={5*w+0.58}
xload tp tn bp bn vss vss vss vss vss vss vss vss vss tap_loads cap={cap} w={w}
.ends shared_tap

egsp gsp shp gs vss 1
egsn gsn shn gs vss 1
xsh0 shp shn gsp gsn vdd vss shared_tap w={tap0_width} side={tap0_side} cap={tap0_cap}
xsh1 shp shn gsp gsn vdd vss shared_tap w={tap1_width} side={tap1_side} cap={tap1_cap}
xsh2 shp shn gsp gsn vdd vss shared_tap w={tap2_width} side={tap2_side} cap={tap2_cap}
xsh3 shp shn gsp gsn vdd vss shared_tap w={tap3_width} side={tap3_side} cap={tap3_cap}
xsh4 shp shn gsp gsn vdd vss shared_tap w={tap4_width} side={tap4_side} cap={tap4_cap}
xsh5 shp shn gsp gsn vdd vss shared_tap w={tap5_width} side={tap5_side} cap={tap5_cap}
xsh6 shp shn gsp gsn vdd vss shared_tap w={tap6_width} side={tap6_side} cap={tap6_cap}
xsh8 shp shn gsp gsn vdd vss shared_tap w={tap8_width} side={tap8_side} cap={tap8_cap}
xsh9 shp shn gsp gsn vdd vss shared_tap w={tap9_width} side={tap9_side} cap={tap9_cap}
xsh10 shp shn gsp gsn vdd vss shared_tap w={tap10_width} side={tap10_side} cap={tap10_cap}
xsh11 shp shn gsp gsn vdd vss shared_tap w={tap11_width} side={tap11_side} cap={tap11_cap}
xsh12 shp shn gsp gsn vdd vss shared_tap w={tap12_width} side={tap12_side} cap={tap12_cap}
xsh13 shp shn gsp gsn vdd vss shared_tap w={tap13_width} side={tap13_side} cap={tap13_cap}
xsh14 shp shn gsp gsn vdd vss shared_tap w={tap14_width} side={tap14_side} cap={tap14_cap}
xo7p a7p gsp shp shp sky130_fd_pr__nfet_01v8 w={tap7_width} l=0.15 ad={0.29*tap7_width} as={0.29*tap7_width} pd={2*tap7_width+0.58} ps={2*tap7_width+0.58}
xo7n a7n gsn shn shn sky130_fd_pr__nfet_01v8 w={tap7_width} l=0.15 ad={0.29*tap7_width} as={0.29*tap7_width} pd={2*tap7_width+0.58} ps={2*tap7_width+0.58}
xc7p a7p e7p sky130_fd_pr__cap_mim_m3_1 w={tap7_side} l={tap7_side}
xc7n a7n e7n sky130_fd_pr__cap_mim_m3_1 w={tap7_side} l={tap7_side}
xbot7p e7p vdd vss vss sky130_fd_pr__nfet_01v8 w={2.5*tap7_width} l=0.15 ad={0.29*2.5*tap7_width} as={0.29*2.5*tap7_width} pd={5*tap7_width+0.58} ps={5*tap7_width+0.58}
xbot7n e7n vdd vss vss sky130_fd_pr__nfet_01v8 w={2.5*tap7_width} l=0.15 ad={0.29*2.5*tap7_width} as={0.29*2.5*tap7_width} pd={5*tap7_width+0.58} ps={5*tap7_width+0.58}
csw7p a7p vss {(core_fringe+core_wire)*1f}
csw7n a7n vss {(core_fringe+core_wire)*1f}
xcadcp shp vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}
xcadcn shn vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}
cwsp shp vss 20f
cwsn shn vss 20f
* the shared network has no dc path; 1 TOhm sets its operating point and is quiet in band
rbsp shp cm 1T
rbsn shn cm 1T

* reset state: the output pair shorted by the reset switch
egr grs rn gr vss 1
xrst rp grs rn rn sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrp rp vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}
xcrn rn vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}
cwrp rp vss 20f
cwrn rn vss 20f
rbrp rp cm 1T
rbrn rn cm 1T

.control
set num_threads=1
save v(bip) v(sop) v(son) v(bg0p) v(bg1p) v(bg2p) v(bg3p) v(bg4p)
save v(bg5p) v(bg6p) v(xb7.gatep) v(xbshare.gatep) v(xbshare.gater) v(vdd)
save v(xt0.gp) v(xt0.ip) v(xt0.gn) v(xt0.in) v(t0p) v(t0n)
save v(xt1.gp) v(xt1.ip) v(xt1.gn) v(xt1.in) v(t1p) v(t1n)
save v(xt2.gp) v(xt2.ip) v(xt2.gn) v(xt2.in) v(t2p) v(t2n)
save v(xt3.gp) v(xt3.ip) v(xt3.gn) v(xt3.in) v(t3p) v(t3n)
save v(xt4.gp) v(xt4.ip) v(xt4.gn) v(xt4.in) v(t4p) v(t4n)
save v(xt5.gp) v(xt5.ip) v(xt5.gn) v(xt5.in) v(t5p) v(t5n)
save v(xt6.gp) v(xt6.ip) v(xt6.gn) v(xt6.in) v(t6p) v(t6n)
save v(xt7.gp) v(xt7.ip) v(xt7.gn) v(xt7.in) v(t7p) v(t7n)
save v(gsp) v(shp) v(gsn) v(shn) v(grs) v(rp) v(rn)
tran 20p 100n 0 50p

* gate-source voltage 1 ns before each phase ends
let drive = v(bg0p) - v(bip)
meas tran boost0 find drive at=86.5n
let drive = v(bg1p) - v(bip)
meas tran boost1 find drive at=86.5n
let drive = v(bg2p) - v(bip)
meas tran boost2 find drive at=86.5n
let drive = v(bg3p) - v(bip)
meas tran boost3 find drive at=86.5n
let drive = v(bg4p) - v(bip)
meas tran boost4 find drive at=86.5n
let drive = v(bg5p) - v(bip)
meas tran boost5 find drive at=86.5n
let drive = v(bg6p) - v(bip)
meas tran boost6 find drive at=86.5n
let drive = v(xb7.gatep) - v(bip)
meas tran boost7 find drive at=86.5n
let drive = v(xbshare.gatep) - v(sop)
meas tran boosts find drive at=61.5n
let drive = v(xbshare.gater) - v(son)
meas tran boostr find drive at=86.5n
set boost0 = "$&boost0"
alter vg0 dc = $boost0
echo "boost 0 $boost0"
set boost1 = "$&boost1"
alter vg1 dc = $boost1
echo "boost 1 $boost1"
set boost2 = "$&boost2"
alter vg2 dc = $boost2
echo "boost 2 $boost2"
set boost3 = "$&boost3"
alter vg3 dc = $boost3
echo "boost 3 $boost3"
set boost4 = "$&boost4"
alter vg4 dc = $boost4
echo "boost 4 $boost4"
set boost5 = "$&boost5"
alter vg5 dc = $boost5
echo "boost 5 $boost5"
set boost6 = "$&boost6"
alter vg6 dc = $boost6
echo "boost 6 $boost6"
set boost7 = "$&boost7"
alter vg7 dc = $boost7
echo "boost 7 $boost7"
set boosts = "$&boosts"
alter vgs dc = $boosts
echo "boost s $boosts"
set boostr = "$&boostr"
alter vgr dc = $boostr
echo "boost r $boostr"

* conducting switches of each state; a floating Cb in the operating point would leave
* a gate near vdd - vth and the noise far too low, so post_noise.py checks each against its boost
op
let vgs = v(xt0.gp) - v(xt0.ip)
echo "vgs tap0p $&vgs $boost0"
let vgs = v(xt0.gn) - v(xt0.in)
echo "vgs tap0n $&vgs $boost0"
let vgs = v(xt1.gp) - v(xt1.ip)
echo "vgs tap1p $&vgs $boost1"
let vgs = v(xt1.gn) - v(xt1.in)
echo "vgs tap1n $&vgs $boost1"
let vgs = v(xt2.gp) - v(xt2.ip)
echo "vgs tap2p $&vgs $boost2"
let vgs = v(xt2.gn) - v(xt2.in)
echo "vgs tap2n $&vgs $boost2"
let vgs = v(xt3.gp) - v(xt3.ip)
echo "vgs tap3p $&vgs $boost3"
let vgs = v(xt3.gn) - v(xt3.in)
echo "vgs tap3n $&vgs $boost3"
let vgs = v(xt4.gp) - v(xt4.ip)
echo "vgs tap4p $&vgs $boost4"
let vgs = v(xt4.gn) - v(xt4.in)
echo "vgs tap4n $&vgs $boost4"
let vgs = v(xt5.gp) - v(xt5.ip)
echo "vgs tap5p $&vgs $boost5"
let vgs = v(xt5.gn) - v(xt5.in)
echo "vgs tap5n $&vgs $boost5"
let vgs = v(xt6.gp) - v(xt6.ip)
echo "vgs tap6p $&vgs $boost6"
let vgs = v(xt6.gn) - v(xt6.in)
echo "vgs tap6n $&vgs $boost6"
let vgs = v(xt7.gp) - v(xt7.ip)
echo "vgs tap7p $&vgs $boost7"
let vgs = v(xt7.gn) - v(xt7.in)
echo "vgs tap7n $&vgs $boost7"
let vgs = v(gsp) - v(shp)
echo "vgs sharep $&vgs $boosts"
let vgs = v(gsn) - v(shn)
echo "vgs sharen $&vgs $boosts"
let vgs = v(grs) - v(rn)
echo "vgs reset $&vgs $boostr"

* the saves above would leave the noise analyses without outputs
delete all

* each state integrated from 1/(200 pi tau) to 100/(2 pi tau), tau from 1.3 kOhm and its capacitor
let tau = 1.3e3*tap0_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h0p, h0n) vcm dec 20 $&fmin $&fmax
echo "noise tap0 $&onoise_total $&tap0_total"

let tau = 1.3e3*tap1_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h1p, h1n) vcm dec 20 $&fmin $&fmax
echo "noise tap1 $&onoise_total $&tap1_total"

let tau = 1.3e3*tap2_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h2p, h2n) vcm dec 20 $&fmin $&fmax
echo "noise tap2 $&onoise_total $&tap2_total"

let tau = 1.3e3*tap3_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h3p, h3n) vcm dec 20 $&fmin $&fmax
echo "noise tap3 $&onoise_total $&tap3_total"

let tau = 1.3e3*tap4_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h4p, h4n) vcm dec 20 $&fmin $&fmax
echo "noise tap4 $&onoise_total $&tap4_total"

let tau = 1.3e3*tap5_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h5p, h5n) vcm dec 20 $&fmin $&fmax
echo "noise tap5 $&onoise_total $&tap5_total"

let tau = 1.3e3*tap6_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h6p, h6n) vcm dec 20 $&fmin $&fmax
echo "noise tap6 $&onoise_total $&tap6_total"

let tau = 1.3e3*tap7_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(h7p, h7n) vcm dec 20 $&fmin $&fmax
echo "noise tap7 $&onoise_total $&tap7_total"

* sharing: output switch resistance with the series capacitance of tap 7 and the output
let tau = 1.3e3*tap7_total
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(shp, shn) vcm dec 20 $&fmin $&fmax
echo "noise share $&onoise_total 0"

* reset: switch resistance with half the output capacitance
let tau = 500*1e-12
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(rp, rn) vcm dec 20 $&fmin $&fmax
echo "noise reset $&onoise_total 0"
.endc

.end
