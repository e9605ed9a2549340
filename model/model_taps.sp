model fit: one sampler of a tap size against stepped, ramped and pulsed inputs

.include @HEADER@
.include @NETLIST@
@INCLUDES@
.include stimulus.sp

* the core's held cubic term is about 1 uV at full scale
.option reltol=@RELTOL@

vdd vdd vss dc {vdd}
vss vss 0 dc 0
voutcm outcm vss dc 0.9

* 40 MHz clock and the share pulse, one kit buffer each per tap as in the core bench; the
* bottom plates are grounded 4 ns after the phase falls, once the top switch is open
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vshr sclk vss dc 0 pulse(0 {vdd} 16.5n 100p 100p 7.9n 25n)

* a schematic tap as the channel builds it, with the junctions of its off output switches
.subckt model_tap sp sn inp inn topp topn gatep gaten share clk sclk unit vdd vss outcm
+ w=1 side=1 cap=1 probe=1
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
xbufs sclk vss vss vdd vdd share sky130_fd_sc_hd__buf_2
rp sp inp 1k
rn sn inn 1k
xsamp inp inn topp topn botp botn ph share vdd vss gatep gaten cbp cbn midp midn ctlp ctln
+ bodyp bodyn sampler w={w}
xwells bodyp bodyn cbp cbn vdd vss sampler_wells w={w}
xcp topp botp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn topn botn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xload topp topn botp botn gatep gaten cbp cbn midp midn ctlp ctln vss tap_loads cap={cap} w={w}
xoutp topp vss outcm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xoutn topn vss outcm vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
gp topp vss unit vss {probe}
gn topn vss unit vss {probe}
.ends model_tap

* the core is its own cell and carries its own capacitors; its loads are those of the core bench
.subckt model_core sp sn inp inn topp topn share clk sclk unit vdd vss outcm probe=1
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
xbufs sclk vss vss vdd vdd share sky130_fd_sc_hd__buf_2
rp sp inp 1k
rn sn inn 1k
xdut inp inn topp topn ph share vdd vss core
xoutp topp vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn topn vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
gp topp vss unit vss {probe}
gn topn vss unit vss {probe}
.ends model_core

* one line a size; the bench keeps the line of the size it runs, and the probe current is in
* proportion to the switch, 10 uA at 4 um
xt0 sp sn i0p i0n t0p t0n g0p g0n s0 clk sclk unit vdd vss outcm model_tap w={tap0_width} side={tap0_side} cap={tap0_cap} probe={2.5u*tap0_width}
xt1 sp sn i1p i1n t1p t1n g1p g1n s1 clk sclk unit vdd vss outcm model_tap w={tap1_width} side={tap1_side} cap={tap1_cap} probe={2.5u*tap1_width}
xt2 sp sn i2p i2n t2p t2n g2p g2n s2 clk sclk unit vdd vss outcm model_tap w={tap2_width} side={tap2_side} cap={tap2_cap} probe={2.5u*tap2_width}
xt3 sp sn i3p i3n t3p t3n g3p g3n s3 clk sclk unit vdd vss outcm model_tap w={tap3_width} side={tap3_side} cap={tap3_cap} probe={2.5u*tap3_width}
xt4 sp sn i4p i4n t4p t4n g4p g4n s4 clk sclk unit vdd vss outcm model_tap w={tap4_width} side={tap4_side} cap={tap4_cap} probe={2.5u*tap4_width}
xt5 sp sn i5p i5n t5p t5n g5p g5n s5 clk sclk unit vdd vss outcm model_tap w={tap5_width} side={tap5_side} cap={tap5_cap} probe={2.5u*tap5_width}
xt6 sp sn i6p i6n t6p t6n g6p g6n s6 clk sclk unit vdd vss outcm model_tap w={tap6_width} side={tap6_side} cap={tap6_cap} probe={2.5u*tap6_width}
xt7 sp sn i7p i7n t7p t7n s7 clk sclk unit vdd vss outcm model_core probe=10u

.control
set num_threads=1
save @NODES@
tran 50p @STOP@ 0 100p
if length(time) < 100
  echo "error: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata @DATA@ @NODES@
echo "fit run done"
.endc

.end
