* tap table: switch width (um), tap capacitance (fF) and square mim side (um) of each tap

* Every schematic tap carries the drawn core's extracted figures scaled by Ci/C7: 10.5 fF of
* mim fringe from the tap node to its own bottom plate, 9.0 fF from the tap node to the rest,
* and 8.5 fF from the bottom plate to the substrate and vss. Each mim is trimmed so that mim,
* fringe and wiring make up Ci. Tap 7 is the core, whose schematic holds its mim alone (10.43
* um, 223.9 fF), so the channel puts the 19.5 fF of the drawn top plate on its tap node. The
* switch, dummy and output-switch junctions come with the devices and scale with the width,
* except at the 0.42 um floor of taps 0 and 14.
.param tap0_width=0.42 tap0_cap=19.2 tap0_side=2.82
.param tap1_width=0.74 tap1_cap=44.8 tap1_side=4.39
.param tap2_width=1.33 tap2_cap=80.8 tap2_side=5.945
.param tap3_width=2.04 tap3_cap=124.0 tap3_side=7.4
.param tap4_width=2.76 tap4_cap=168.0 tap4_side=8.64
.param tap5_width=3.41 tap5_cap=207.2 tap5_side=9.61
.param tap6_width=3.84 tap6_cap=233.6 tap6_side=10.215
.param tap7_width=4 tap7_cap=243.2 tap7_side=10.43

* mirrored half; the noise bench simulates taps 0 to 7 only
.param tap8_width={tap6_width} tap8_cap={tap6_cap} tap8_side={tap6_side}
.param tap9_width={tap5_width} tap9_cap={tap5_cap} tap9_side={tap5_side}
.param tap10_width={tap4_width} tap10_cap={tap4_cap} tap10_side={tap4_side}
.param tap11_width={tap3_width} tap11_cap={tap3_cap} tap11_side={tap3_side}
.param tap12_width={tap2_width} tap12_cap={tap2_cap} tap12_side={tap2_side}
.param tap13_width={tap1_width} tap13_cap={tap1_cap} tap13_side={tap1_side}
.param tap14_width={tap0_width} tap14_cap={tap0_cap} tap14_side={tap0_side}

* drawn core's extracted figures per half, fF
.param core_fringe=10.5 core_wire=9.0 core_bottom=8.5
.param core_gate=11.4 core_cb=11.5 core_mid=5.6 core_ctl=10.4

* estimated loads of one schematic tap pair: the tap nodes and bottom plates scale with the
* capacitor, the boosted nets with the bootstrap, as in circuit/sampler.sp
.subckt tap_loads topp topn botp botn gatep gaten cbp cbn midp midn ctlp ctln vss cap=243.2 w=4
cfp topp botp {core_fringe*cap/243.2*1f}
cfn topn botn {core_fringe*cap/243.2*1f}
cwp topp vss {core_wire*cap/243.2*1f}
cwn topn vss {core_wire*cap/243.2*1f}
cbotp botp vss {core_bottom*cap/243.2*1f}
cbotn botn vss {core_bottom*cap/243.2*1f}
cgp gatep vss {core_gate*max(0.5,w/4)*1f}
cgn gaten vss {core_gate*max(0.5,w/4)*1f}
ccp cbp vss {core_cb*max(0.5,w/4)*1f}
ccn cbn vss {core_cb*max(0.5,w/4)*1f}
cmp midp vss {core_mid*max(0.5,w/4)*1f}
cmn midn vss {core_mid*max(0.5,w/4)*1f}
ckp ctlp vss {core_ctl*max(0.5,w/4)*1f}
ckn ctln vss {core_ctl*max(0.5,w/4)*1f}
.ends tap_loads
