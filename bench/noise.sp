channel noise: .noise estimate of the sampled kT/C in the tracking, reset and sharing states

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp

.param vcm=0.9 cadc_side=31.46

* kit mim capacitance of taps 0 to 7 at the corner
.csparam tap0_cap={sw_cap_mim_ca*pow(tap0_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap1_cap={sw_cap_mim_ca*pow(tap1_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap2_cap={sw_cap_mim_ca*pow(tap2_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap3_cap={sw_cap_mim_ca*pow(tap3_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap4_cap={sw_cap_mim_ca*pow(tap4_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap5_cap={sw_cap_mim_ca*pow(tap5_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap6_cap={sw_cap_mim_ca*pow(tap6_side+sw_cap_mim_dw*1e6, 2)}
.csparam tap7_cap={sw_cap_mim_ca*pow(tap7_side+sw_cap_mim_dw*1e6, 2)}

vdd vdd vss dc {vdd}
vss vss 0 dc 0
vcm cm vss dc {vcm} ac 1

* boost transient: one sampler of each tap size with its wells, the tap 7 core, and the
* share block, clocked from kit buffers; each gate-source voltage at the end of its phase
* sets the bias of the matching noise state
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
vrst rclk vss dc 0 pulse(0 {vdd} 25n 100p 100p 12.4n 50n)
xbufr rclk vss vss vdd vdd phr sky130_fd_sc_hd__buf_2
vshr sclk vss dc 0 pulse(0 {vdd} 50n 100p 100p 12.4n 50n)
xbufs sclk vss vss vdd vdd phs sky130_fd_sc_hd__buf_2

rbp cm bip 1k
rbn cm bin 1k
xb0 bip bin b0p b0n ph vdd vss body0p body0n cb0p cb0n sampler w={tap0_width}
xb1 bip bin b1p b1n ph vdd vss body1p body1n cb1p cb1n sampler w={tap1_width}
xb2 bip bin b2p b2n ph vdd vss body2p body2n cb2p cb2n sampler w={tap2_width}
xb3 bip bin b3p b3n ph vdd vss body3p body3n cb3p cb3n sampler w={tap3_width}
xb4 bip bin b4p b4n ph vdd vss body4p body4n cb4p cb4n sampler w={tap4_width}
xb5 bip bin b5p b5n ph vdd vss body5p body5n cb5p cb5n sampler w={tap5_width}
xb6 bip bin b6p b6n ph vdd vss body6p body6n cb6p cb6n sampler w={tap6_width}
xb7 bip bin b7p b7n ph vdd vss core
xwell0 body0p body0n cb0p cb0n vdd vss sampler_wells w={tap0_width}
xwell1 body1p body1n cb1p cb1n vdd vss sampler_wells w={tap1_width}
xwell2 body2p body2n cb2p cb2n vdd vss sampler_wells w={tap2_width}
xwell3 body3p body3n cb3p cb3n vdd vss sampler_wells w={tap3_width}
xwell4 body4p body4n cb4p cb4n vdd vss sampler_wells w={tap4_width}
xwell5 body5p body5n cb5p cb5n vdd vss sampler_wells w={tap5_width}
xwell6 body6p body6n cb6p cb6n vdd vss sampler_wells w={tap6_width}
xc0p b0p vss sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc0n b0n vss sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc1p b1p vss sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc1n b1n vss sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc2p b2p vss sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc2n b2n vss sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc3p b3p vss sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc3n b3n vss sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc4p b4p vss sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc4n b4n vss sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc5p b5p vss sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc5n b5n vss sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc6p b6p vss sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc6n b6n vss sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}

xbshare s0p s1p s2p s3p s4p s5p s6p s7p s8p s9p s10p s11p s12p s13p s14p
+ s0n s1n s2n s3n s4n s5n s6n s7n s8n s9n s10n s11n s12n s13n s14n sop son phr phs vdd vss share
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
* the output pair starts at the common mode, as after a reset
rsop sop cm 1G
rson son cm 1G
xsop sop vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}
xson son vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}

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

.subckt tracking cm tp tn boost vss w=4 side=10.88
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
xcp tp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn tn vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
cwp tp vss 1f
cwn tn vss 1f
.ends tracking

xt0 cm t0p t0n g0 vss tracking w={tap0_width} side={tap0_side}
xt1 cm t1p t1n g1 vss tracking w={tap1_width} side={tap1_side}
xt2 cm t2p t2n g2 vss tracking w={tap2_width} side={tap2_side}
xt3 cm t3p t3n g3 vss tracking w={tap3_width} side={tap3_side}
xt4 cm t4p t4n g4 vss tracking w={tap4_width} side={tap4_side}
xt5 cm t5p t5n g5 vss tracking w={tap5_width} side={tap5_side}
xt6 cm t6p t6n g6 vss tracking w={tap6_width} side={tap6_side}
xt7 cm t7p t7n g7 vss tracking w={tap7_width} side={tap7_side}

* one side of the sharing state: fifteen taps on the output through their switches
.subckt sharing out boost cm vss
egate gate out boost vss 1
xo0 a0 gate out out sky130_fd_pr__nfet_01v8 w={tap0_width} l=0.15 ad={0.29*tap0_width} as={0.29*tap0_width} pd={2*tap0_width+0.58} ps={2*tap0_width+0.58}
xo1 a1 gate out out sky130_fd_pr__nfet_01v8 w={tap1_width} l=0.15 ad={0.29*tap1_width} as={0.29*tap1_width} pd={2*tap1_width+0.58} ps={2*tap1_width+0.58}
xo2 a2 gate out out sky130_fd_pr__nfet_01v8 w={tap2_width} l=0.15 ad={0.29*tap2_width} as={0.29*tap2_width} pd={2*tap2_width+0.58} ps={2*tap2_width+0.58}
xo3 a3 gate out out sky130_fd_pr__nfet_01v8 w={tap3_width} l=0.15 ad={0.29*tap3_width} as={0.29*tap3_width} pd={2*tap3_width+0.58} ps={2*tap3_width+0.58}
xo4 a4 gate out out sky130_fd_pr__nfet_01v8 w={tap4_width} l=0.15 ad={0.29*tap4_width} as={0.29*tap4_width} pd={2*tap4_width+0.58} ps={2*tap4_width+0.58}
xo5 a5 gate out out sky130_fd_pr__nfet_01v8 w={tap5_width} l=0.15 ad={0.29*tap5_width} as={0.29*tap5_width} pd={2*tap5_width+0.58} ps={2*tap5_width+0.58}
xo6 a6 gate out out sky130_fd_pr__nfet_01v8 w={tap6_width} l=0.15 ad={0.29*tap6_width} as={0.29*tap6_width} pd={2*tap6_width+0.58} ps={2*tap6_width+0.58}
xo7 a7 gate out out sky130_fd_pr__nfet_01v8 w={tap7_width} l=0.15 ad={0.29*tap7_width} as={0.29*tap7_width} pd={2*tap7_width+0.58} ps={2*tap7_width+0.58}
xo8 a8 gate out out sky130_fd_pr__nfet_01v8 w={tap8_width} l=0.15 ad={0.29*tap8_width} as={0.29*tap8_width} pd={2*tap8_width+0.58} ps={2*tap8_width+0.58}
xo9 a9 gate out out sky130_fd_pr__nfet_01v8 w={tap9_width} l=0.15 ad={0.29*tap9_width} as={0.29*tap9_width} pd={2*tap9_width+0.58} ps={2*tap9_width+0.58}
xo10 a10 gate out out sky130_fd_pr__nfet_01v8 w={tap10_width} l=0.15 ad={0.29*tap10_width} as={0.29*tap10_width} pd={2*tap10_width+0.58} ps={2*tap10_width+0.58}
xo11 a11 gate out out sky130_fd_pr__nfet_01v8 w={tap11_width} l=0.15 ad={0.29*tap11_width} as={0.29*tap11_width} pd={2*tap11_width+0.58} ps={2*tap11_width+0.58}
xo12 a12 gate out out sky130_fd_pr__nfet_01v8 w={tap12_width} l=0.15 ad={0.29*tap12_width} as={0.29*tap12_width} pd={2*tap12_width+0.58} ps={2*tap12_width+0.58}
xo13 a13 gate out out sky130_fd_pr__nfet_01v8 w={tap13_width} l=0.15 ad={0.29*tap13_width} as={0.29*tap13_width} pd={2*tap13_width+0.58} ps={2*tap13_width+0.58}
xo14 a14 gate out out sky130_fd_pr__nfet_01v8 w={tap14_width} l=0.15 ad={0.29*tap14_width} as={0.29*tap14_width} pd={2*tap14_width+0.58} ps={2*tap14_width+0.58}
xc0 a0 vss sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc1 a1 vss sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc2 a2 vss sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc3 a3 vss sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc4 a4 vss sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc5 a5 vss sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc6 a6 vss sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc7 a7 vss sky130_fd_pr__cap_mim_m3_1 w={tap7_side} l={tap7_side}
xc8 a8 vss sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xc9 a9 vss sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xc10 a10 vss sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xc11 a11 vss sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xc12 a12 vss sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xc13 a13 vss sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xc14 a14 vss sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}
xcadc out vss sky130_fd_pr__cap_mim_m3_1 w={cadc_side} l={cadc_side}
cwire out vss 20f
* the shared network has no dc path; 1 TOhm sets its operating point and is quiet in band
rbias out cm 1T
.ends sharing

xsp shp gs cm vss sharing
xsn shn gs cm vss sharing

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
save v(bip) v(sop) v(son) v(xb0.gatep) v(xb1.gatep) v(xb2.gatep) v(xb3.gatep) v(xb4.gatep)
save v(xb5.gatep) v(xb6.gatep) v(xb7.xsamp.gatep) v(xbshare.gatep) v(xbshare.gater) v(vdd)
save v(xt0.gp) v(xt0.ip) v(xt0.gn) v(xt0.in) v(t0p) v(t0n)
save v(xt1.gp) v(xt1.ip) v(xt1.gn) v(xt1.in) v(t1p) v(t1n)
save v(xt2.gp) v(xt2.ip) v(xt2.gn) v(xt2.in) v(t2p) v(t2n)
save v(xt3.gp) v(xt3.ip) v(xt3.gn) v(xt3.in) v(t3p) v(t3n)
save v(xt4.gp) v(xt4.ip) v(xt4.gn) v(xt4.in) v(t4p) v(t4n)
save v(xt5.gp) v(xt5.ip) v(xt5.gn) v(xt5.in) v(t5p) v(t5n)
save v(xt6.gp) v(xt6.ip) v(xt6.gn) v(xt6.in) v(t6p) v(t6n)
save v(xt7.gp) v(xt7.ip) v(xt7.gn) v(xt7.in) v(t7p) v(t7n)
save v(xsp.gate) v(shp) v(xsn.gate) v(shn) v(grs) v(rp) v(rn)
tran 20p 100n 0 50p

* gate-source voltage 1 ns before each phase ends
let drive = v(xb0.gatep) - v(bip)
meas tran boost0 find drive at=86.5n
let drive = v(xb1.gatep) - v(bip)
meas tran boost1 find drive at=86.5n
let drive = v(xb2.gatep) - v(bip)
meas tran boost2 find drive at=86.5n
let drive = v(xb3.gatep) - v(bip)
meas tran boost3 find drive at=86.5n
let drive = v(xb4.gatep) - v(bip)
meas tran boost4 find drive at=86.5n
let drive = v(xb5.gatep) - v(bip)
meas tran boost5 find drive at=86.5n
let drive = v(xb6.gatep) - v(bip)
meas tran boost6 find drive at=86.5n
let drive = v(xb7.xsamp.gatep) - v(bip)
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
let vgs = v(xsp.gate) - v(shp)
echo "vgs sharep $&vgs $boosts"
let vgs = v(xsn.gate) - v(shn)
echo "vgs sharen $&vgs $boosts"
let vgs = v(grs) - v(rn)
echo "vgs reset $&vgs $boostr"

* the saves above would leave the noise analyses without outputs
delete all

* each state integrated from 1/(200 pi tau) to 100/(2 pi tau), tau from 1.3 kOhm and its capacitor
let tau = 1.3e3*tap0_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t0p, t0n) vcm dec 20 $&fmin $&fmax
echo "noise tap0 $&onoise_total $&tap0_cap"

let tau = 1.3e3*tap1_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t1p, t1n) vcm dec 20 $&fmin $&fmax
echo "noise tap1 $&onoise_total $&tap1_cap"

let tau = 1.3e3*tap2_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t2p, t2n) vcm dec 20 $&fmin $&fmax
echo "noise tap2 $&onoise_total $&tap2_cap"

let tau = 1.3e3*tap3_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t3p, t3n) vcm dec 20 $&fmin $&fmax
echo "noise tap3 $&onoise_total $&tap3_cap"

let tau = 1.3e3*tap4_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t4p, t4n) vcm dec 20 $&fmin $&fmax
echo "noise tap4 $&onoise_total $&tap4_cap"

let tau = 1.3e3*tap5_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t5p, t5n) vcm dec 20 $&fmin $&fmax
echo "noise tap5 $&onoise_total $&tap5_cap"

let tau = 1.3e3*tap6_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t6p, t6n) vcm dec 20 $&fmin $&fmax
echo "noise tap6 $&onoise_total $&tap6_cap"

let tau = 1.3e3*tap7_cap
let fmin = 1/(200*pi*tau)
let fmax = 100/(2*pi*tau)
noise v(t7p, t7n) vcm dec 20 $&fmin $&fmax
echo "noise tap7 $&onoise_total $&tap7_cap"

* sharing: output switch resistance with the series capacitance of tap 7 and the output
let tau = 1.3e3*tap7_cap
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
