* one channel: fifteen tap pairs, the charge-sharing network and the output load wiring
* switch widths and mim sides come from circuit/taps.sp, which the deck must include

.subckt channel inp inn outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss

* tap samplers, switch width in proportion to each tap capacitor
xtap0 inp inn t0p t0n ph0 vdd vss b0p b0n cb0p cb0n sampler w={tap0_width}
xtap1 inp inn t1p t1n ph1 vdd vss b1p b1n cb1p cb1n sampler w={tap1_width}
xtap2 inp inn t2p t2n ph2 vdd vss b2p b2n cb2p cb2n sampler w={tap2_width}
xtap3 inp inn t3p t3n ph3 vdd vss b3p b3n cb3p cb3n sampler w={tap3_width}
xtap4 inp inn t4p t4n ph4 vdd vss b4p b4n cb4p cb4n sampler w={tap4_width}
xtap5 inp inn t5p t5n ph5 vdd vss b5p b5n cb5p cb5n sampler w={tap5_width}
xtap6 inp inn t6p t6n ph6 vdd vss b6p b6n cb6p cb6n sampler w={tap6_width}
xtap7 inp inn t7p t7n ph7 vdd vss core
xtap8 inp inn t8p t8n ph8 vdd vss b8p b8n cb8p cb8n sampler w={tap8_width}
xtap9 inp inn t9p t9n ph9 vdd vss b9p b9n cb9p cb9n sampler w={tap9_width}
xtap10 inp inn t10p t10n ph10 vdd vss b10p b10n cb10p cb10n sampler w={tap10_width}
xtap11 inp inn t11p t11n ph11 vdd vss b11p b11n cb11p cb11n sampler w={tap11_width}
xtap12 inp inn t12p t12n ph12 vdd vss b12p b12n cb12p cb12n sampler w={tap12_width}
xtap13 inp inn t13p t13n ph13 vdd vss b13p b13n cb13p cb13n sampler w={tap13_width}
xtap14 inp inn t14p t14n ph14 vdd vss b14p b14n cb14p cb14n sampler w={tap14_width}

* estimated well junctions of the taps' bootstraps; the drawn core carries its own
xwell0 b0p b0n cb0p cb0n vdd vss sampler_wells w={tap0_width}
xwell1 b1p b1n cb1p cb1n vdd vss sampler_wells w={tap1_width}
xwell2 b2p b2n cb2p cb2n vdd vss sampler_wells w={tap2_width}
xwell3 b3p b3n cb3p cb3n vdd vss sampler_wells w={tap3_width}
xwell4 b4p b4n cb4p cb4n vdd vss sampler_wells w={tap4_width}
xwell5 b5p b5n cb5p cb5n vdd vss sampler_wells w={tap5_width}
xwell6 b6p b6n cb6p cb6n vdd vss sampler_wells w={tap6_width}
xwell8 b8p b8n cb8p cb8n vdd vss sampler_wells w={tap8_width}
xwell9 b9p b9n cb9p cb9n vdd vss sampler_wells w={tap9_width}
xwell10 b10p b10n cb10p cb10n vdd vss sampler_wells w={tap10_width}
xwell11 b11p b11n cb11p cb11n vdd vss sampler_wells w={tap11_width}
xwell12 b12p b12n cb12p cb12n vdd vss sampler_wells w={tap12_width}
xwell13 b13p b13n cb13p cb13n vdd vss sampler_wells w={tap13_width}
xwell14 b14p b14n cb14p cb14n vdd vss sampler_wells w={tap14_width}

* tap capacitors, top plate on the tap node
xc0p t0p vss sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc0n t0n vss sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc1p t1p vss sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc1n t1n vss sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc2p t2p vss sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc2n t2n vss sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc3p t3p vss sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc3n t3n vss sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc4p t4p vss sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc4n t4n vss sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc5p t5p vss sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc5n t5n vss sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc6p t6p vss sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc6n t6n vss sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc8p t8p vss sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xc8n t8n vss sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xc9p t9p vss sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xc9n t9n vss sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xc10p t10p vss sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xc10n t10n vss sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xc11p t11p vss sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xc11n t11n vss sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xc12p t12p vss sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xc12n t12n vss sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xc13p t13p vss sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xc13n t13n vss sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xc14p t14p vss sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}
xc14n t14n vss sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}

* estimated wire loads: 1 fF on each tap node, 20 fF on each output
cw0p t0p vss 1f
cw0n t0n vss 1f
cw1p t1p vss 1f
cw1n t1n vss 1f
cw2p t2p vss 1f
cw2n t2n vss 1f
cw3p t3p vss 1f
cw3n t3n vss 1f
cw4p t4p vss 1f
cw4n t4n vss 1f
cw5p t5p vss 1f
cw5n t5n vss 1f
cw6p t6p vss 1f
cw6n t6n vss 1f
cw8p t8p vss 1f
cw8n t8n vss 1f
cw9p t9p vss 1f
cw9n t9n vss 1f
cw10p t10p vss 1f
cw10n t10n vss 1f
cw11p t11p vss 1f
cw11n t11n vss 1f
cw12p t12p vss 1f
cw12n t12n vss 1f
cw13p t13p vss 1f
cw13n t13n vss 1f
cw14p t14p vss 1f
cw14n t14n vss 1f
* tap 7: the drawn core's extracted top-plate wiring, by which its mim is trimmed
cw7p t7p vss 18.9f
cw7n t7n vss 18.9f
cwoutp outp vss 20f
cwoutn outn vss 20f

xshare t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n outp outn ph14 ph15 vdd vss share

.ends channel
