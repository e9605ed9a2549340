* charge sharing: output switches of both sides and the output reset

.subckt share t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n outp outn ph14 ph15 share vdd vss

* phase drivers
xdrvs ph15 phis phibs vdd vss driver k=8.2
xdrvr ph14 phir phibr vdd vss driver k=1

* one output bootstrap per side, referenced to its output node; k=8.2 matches the summed switch
* width, so the output switches see the drive of a tap switch
xbsp outp gatep bodyp topp midp ctlp phis phibs vdd vss bootstrap k=8.2 cb=2300 cc=40
xbsn outn gaten bodyn topn midn ctln phis phibs vdd vss bootstrap k=8.2 cb=2300 cc=40
xwellp bodyp topp vdd vss bootstrap_wells k=8.2
xwelln bodyn topn vdd vss bootstrap_wells k=8.2

* output switches, positive side, sized with their taps in circuit/taps.sp
xo0p t0p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap0_width} l=0.15 ad={0.29*tap0_width} as={0.29*tap0_width} pd={2*tap0_width+0.58} ps={2*tap0_width+0.58}
xo1p t1p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap1_width} l=0.15 ad={0.29*tap1_width} as={0.29*tap1_width} pd={2*tap1_width+0.58} ps={2*tap1_width+0.58}
xo2p t2p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap2_width} l=0.15 ad={0.29*tap2_width} as={0.29*tap2_width} pd={2*tap2_width+0.58} ps={2*tap2_width+0.58}
xo3p t3p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap3_width} l=0.15 ad={0.29*tap3_width} as={0.29*tap3_width} pd={2*tap3_width+0.58} ps={2*tap3_width+0.58}
xo4p t4p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap4_width} l=0.15 ad={0.29*tap4_width} as={0.29*tap4_width} pd={2*tap4_width+0.58} ps={2*tap4_width+0.58}
xo5p t5p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap5_width} l=0.15 ad={0.29*tap5_width} as={0.29*tap5_width} pd={2*tap5_width+0.58} ps={2*tap5_width+0.58}
xo6p t6p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap6_width} l=0.15 ad={0.29*tap6_width} as={0.29*tap6_width} pd={2*tap6_width+0.58} ps={2*tap6_width+0.58}
xo7p t7p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap7_width} l=0.15 ad={0.29*tap7_width} as={0.29*tap7_width} pd={2*tap7_width+0.58} ps={2*tap7_width+0.58}
xo8p t8p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap8_width} l=0.15 ad={0.29*tap8_width} as={0.29*tap8_width} pd={2*tap8_width+0.58} ps={2*tap8_width+0.58}
xo9p t9p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap9_width} l=0.15 ad={0.29*tap9_width} as={0.29*tap9_width} pd={2*tap9_width+0.58} ps={2*tap9_width+0.58}
xo10p t10p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap10_width} l=0.15 ad={0.29*tap10_width} as={0.29*tap10_width} pd={2*tap10_width+0.58} ps={2*tap10_width+0.58}
xo11p t11p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap11_width} l=0.15 ad={0.29*tap11_width} as={0.29*tap11_width} pd={2*tap11_width+0.58} ps={2*tap11_width+0.58}
xo12p t12p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap12_width} l=0.15 ad={0.29*tap12_width} as={0.29*tap12_width} pd={2*tap12_width+0.58} ps={2*tap12_width+0.58}
xo13p t13p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap13_width} l=0.15 ad={0.29*tap13_width} as={0.29*tap13_width} pd={2*tap13_width+0.58} ps={2*tap13_width+0.58}
xo14p t14p gatep outp bodyp sky130_fd_pr__nfet_01v8 w={tap14_width} l=0.15 ad={0.29*tap14_width} as={0.29*tap14_width} pd={2*tap14_width+0.58} ps={2*tap14_width+0.58}

* output switches, negative side, sized with their taps in circuit/taps.sp
xo0n t0n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap0_width} l=0.15 ad={0.29*tap0_width} as={0.29*tap0_width} pd={2*tap0_width+0.58} ps={2*tap0_width+0.58}
xo1n t1n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap1_width} l=0.15 ad={0.29*tap1_width} as={0.29*tap1_width} pd={2*tap1_width+0.58} ps={2*tap1_width+0.58}
xo2n t2n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap2_width} l=0.15 ad={0.29*tap2_width} as={0.29*tap2_width} pd={2*tap2_width+0.58} ps={2*tap2_width+0.58}
xo3n t3n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap3_width} l=0.15 ad={0.29*tap3_width} as={0.29*tap3_width} pd={2*tap3_width+0.58} ps={2*tap3_width+0.58}
xo4n t4n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap4_width} l=0.15 ad={0.29*tap4_width} as={0.29*tap4_width} pd={2*tap4_width+0.58} ps={2*tap4_width+0.58}
xo5n t5n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap5_width} l=0.15 ad={0.29*tap5_width} as={0.29*tap5_width} pd={2*tap5_width+0.58} ps={2*tap5_width+0.58}
xo6n t6n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap6_width} l=0.15 ad={0.29*tap6_width} as={0.29*tap6_width} pd={2*tap6_width+0.58} ps={2*tap6_width+0.58}
xo7n t7n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap7_width} l=0.15 ad={0.29*tap7_width} as={0.29*tap7_width} pd={2*tap7_width+0.58} ps={2*tap7_width+0.58}
xo8n t8n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap8_width} l=0.15 ad={0.29*tap8_width} as={0.29*tap8_width} pd={2*tap8_width+0.58} ps={2*tap8_width+0.58}
xo9n t9n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap9_width} l=0.15 ad={0.29*tap9_width} as={0.29*tap9_width} pd={2*tap9_width+0.58} ps={2*tap9_width+0.58}
xo10n t10n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap10_width} l=0.15 ad={0.29*tap10_width} as={0.29*tap10_width} pd={2*tap10_width+0.58} ps={2*tap10_width+0.58}
xo11n t11n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap11_width} l=0.15 ad={0.29*tap11_width} as={0.29*tap11_width} pd={2*tap11_width+0.58} ps={2*tap11_width+0.58}
xo12n t12n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap12_width} l=0.15 ad={0.29*tap12_width} as={0.29*tap12_width} pd={2*tap12_width+0.58} ps={2*tap12_width+0.58}
xo13n t13n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap13_width} l=0.15 ad={0.29*tap13_width} as={0.29*tap13_width} pd={2*tap13_width+0.58} ps={2*tap13_width+0.58}
xo14n t14n gaten outn bodyn sky130_fd_pr__nfet_01v8 w={tap14_width} l=0.15 ad={0.29*tap14_width} as={0.29*tap14_width} pd={2*tap14_width+0.58} ps={2*tap14_width+0.58}

* output reset, bootstrapped from outn because a plain switch has no drive at 0.9 V and 1.62 V
xbsr outn gater bodyr topr midr ctlr phir phibr vdd vss bootstrap k=1 cc=40
xwellr bodyr topr vdd vss bootstrap_wells k=1
xrst outp gater outn bodyr sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom-plate release: share follows ph15 up and falls some 4 ns after it, once the output
* switches have opened, so the bottom plates stay on vss until the outputs hold their charge
xsd1 phibs sdl vss sky130_fd_pr__res_high_po_0p35 l=40
xsdc vss sdl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi1p sdb sdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsi1n sdb sdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1p sns ph15 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn2p shb sdb sns vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsn1n shb ph15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2n shb sdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output stage drives the fourteen samplers' and the core's bottom-plate nor gates. Its
* pull-up is a quarter of the pull-down, since a fast rise coupled through each nor's series
* PMOS lifted the nor output 0.19 V above vdd
xsop share shb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xson share shb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends share
