model fit: one sampler of each tap size against stepped, ramped and pulsed inputs

.include @HEADER@
.include @NETLIST@
@INCLUDES@
.include stimulus.sp

* The held cubic term is some 25 uV at full scale, so the default reltol of 1e-3 would bury it.
.option reltol=1e-5

vdd vdd vss dc {vdd}
vss vss 0 dc 0
voutcm outcm vss dc 0.9

* 40 MHz clock, one kit buffer per tap as in the core bench
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)

.subckt model_tap sp sn inp inn topp topn clk unit vdd vss outcm w=1 side=1 probe=1
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
rp sp inp 1k
rn sn inn 1k
xsamp inp inn topp topn ph vdd vss bodyp bodyn cbp cbn sampler w={w}
xwells bodyp bodyn cbp cbn vdd vss sampler_wells w={w}
xcp topp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn topn vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
cwp topp vss 1f
cwn topn vss 1f
xoutp topp vss outcm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xoutn topn vss outcm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
gp topp vss unit vss {probe}
gn topn vss unit vss {probe}
.ends model_tap

* the core is its own cell and carries its own capacitors
.subckt model_core sp sn inp inn topp topn clk unit vdd vss outcm probe=1
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
rp sp inp 1k
rn sn inn 1k
xdut inp inn topp topn ph vdd vss core
xoutp topp vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn topn vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
gp topp vss unit vss {probe}
gn topn vss unit vss {probe}
.ends model_core

* probe current in proportion to the switch, 10 uA at 4 um
xt0 sp sn i0p i0n t0p t0n clk unit vdd vss outcm model_tap w={tap0_width} side={tap0_side} probe={2.5u*tap0_width}
xt1 sp sn i1p i1n t1p t1n clk unit vdd vss outcm model_tap w={tap1_width} side={tap1_side} probe={2.5u*tap1_width}
xt2 sp sn i2p i2n t2p t2n clk unit vdd vss outcm model_tap w={tap2_width} side={tap2_side} probe={2.5u*tap2_width}
xt3 sp sn i3p i3n t3p t3n clk unit vdd vss outcm model_tap w={tap3_width} side={tap3_side} probe={2.5u*tap3_width}
xt4 sp sn i4p i4n t4p t4n clk unit vdd vss outcm model_tap w={tap4_width} side={tap4_side} probe={2.5u*tap4_width}
xt5 sp sn i5p i5n t5p t5n clk unit vdd vss outcm model_tap w={tap5_width} side={tap5_side} probe={2.5u*tap5_width}
xt6 sp sn i6p i6n t6p t6n clk unit vdd vss outcm model_tap w={tap6_width} side={tap6_side} probe={2.5u*tap6_width}
xt7 sp sn i7p i7n t7p t7n clk unit vdd vss outcm model_core probe=10u

.control
set num_threads=1
save v(i0p) v(i0n) v(t0p) v(t0n) v(i1p) v(i1n) v(t1p) v(t1n) v(i2p) v(i2n) v(t2p) v(t2n)
+ v(i3p) v(i3n) v(t3p) v(t3n) v(i4p) v(i4n) v(t4p) v(t4n) v(i5p) v(i5n) v(t5p) v(t5n)
+ v(i6p) v(i6n) v(t6p) v(t6n) v(i7p) v(i7n) v(t7p) v(t7n)
tran 50p @STOP@ 0 100p
if length(time) < 100
  echo "error: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata taps.dat v(i0p) v(i0n) v(t0p) v(t0n) v(i1p) v(i1n) v(t1p) v(t1n) v(i2p) v(i2n) v(t2p) v(t2n)
+ v(i3p) v(i3n) v(t3p) v(t3n) v(i4p) v(i4n) v(t4p) v(t4n) v(i5p) v(i5n) v(t5p) v(t5n)
+ v(i6p) v(i6n) v(t6p) v(t6n) v(i7p) v(i7n) v(t7p) v(t7n)
echo "fit run done"
.endc

.end
