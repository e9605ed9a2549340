* one channel: fifteen tap pairs, the charge-sharing network and the output load wiring
* switch widths, mim sides and estimated loads come from circuit/taps.sp, which the deck must
* include

.subckt channel inp inn outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss

* tap samplers, switch width in proportion to each tap capacitor
xtap0 inp inn t0p t0n b0p b0n ph0 share vdd vss g0p g0n c0p c0n m0p m0n
+ k0p k0n w0p w0n sampler w={tap0_width}
xtap1 inp inn t1p t1n b1p b1n ph1 share vdd vss g1p g1n c1p c1n m1p m1n
+ k1p k1n w1p w1n sampler w={tap1_width}
xtap2 inp inn t2p t2n b2p b2n ph2 share vdd vss g2p g2n c2p c2n m2p m2n
+ k2p k2n w2p w2n sampler w={tap2_width}
xtap3 inp inn t3p t3n b3p b3n ph3 share vdd vss g3p g3n c3p c3n m3p m3n
+ k3p k3n w3p w3n sampler w={tap3_width}
xtap4 inp inn t4p t4n b4p b4n ph4 share vdd vss g4p g4n c4p c4n m4p m4n
+ k4p k4n w4p w4n sampler w={tap4_width}
xtap5 inp inn t5p t5n b5p b5n ph5 share vdd vss g5p g5n c5p c5n m5p m5n
+ k5p k5n w5p w5n sampler w={tap5_width}
xtap6 inp inn t6p t6n b6p b6n ph6 share vdd vss g6p g6n c6p c6n m6p m6n
+ k6p k6n w6p w6n sampler w={tap6_width}
xtap7 inp inn t7p t7n ph7 share vdd vss core
xtap8 inp inn t8p t8n b8p b8n ph8 share vdd vss g8p g8n c8p c8n m8p m8n
+ k8p k8n w8p w8n sampler w={tap8_width}
xtap9 inp inn t9p t9n b9p b9n ph9 share vdd vss g9p g9n c9p c9n m9p m9n
+ k9p k9n w9p w9n sampler w={tap9_width}
xtap10 inp inn t10p t10n b10p b10n ph10 share vdd vss g10p g10n c10p c10n m10p m10n
+ k10p k10n w10p w10n sampler w={tap10_width}
xtap11 inp inn t11p t11n b11p b11n ph11 share vdd vss g11p g11n c11p c11n m11p m11n
+ k11p k11n w11p w11n sampler w={tap11_width}
xtap12 inp inn t12p t12n b12p b12n ph12 share vdd vss g12p g12n c12p c12n m12p m12n
+ k12p k12n w12p w12n sampler w={tap12_width}
xtap13 inp inn t13p t13n b13p b13n ph13 share vdd vss g13p g13n c13p c13n m13p m13n
+ k13p k13n w13p w13n sampler w={tap13_width}
xtap14 inp inn t14p t14n b14p b14n ph14 share vdd vss g14p g14n c14p c14n m14p m14n
+ k14p k14n w14p w14n sampler w={tap14_width}

* estimated well junctions of the taps' bootstraps; the drawn core carries its own
xwell0 w0p w0n c0p c0n vdd vss sampler_wells w={tap0_width}
xwell1 w1p w1n c1p c1n vdd vss sampler_wells w={tap1_width}
xwell2 w2p w2n c2p c2n vdd vss sampler_wells w={tap2_width}
xwell3 w3p w3n c3p c3n vdd vss sampler_wells w={tap3_width}
xwell4 w4p w4n c4p c4n vdd vss sampler_wells w={tap4_width}
xwell5 w5p w5n c5p c5n vdd vss sampler_wells w={tap5_width}
xwell6 w6p w6n c6p c6n vdd vss sampler_wells w={tap6_width}
xwell8 w8p w8n c8p c8n vdd vss sampler_wells w={tap8_width}
xwell9 w9p w9n c9p c9n vdd vss sampler_wells w={tap9_width}
xwell10 w10p w10n c10p c10n vdd vss sampler_wells w={tap10_width}
xwell11 w11p w11n c11p c11n vdd vss sampler_wells w={tap11_width}
xwell12 w12p w12n c12p c12n vdd vss sampler_wells w={tap12_width}
xwell13 w13p w13n c13p c13n vdd vss sampler_wells w={tap13_width}
xwell14 w14p w14n c14p c14n vdd vss sampler_wells w={tap14_width}

* tap capacitors, top plate on the tap node, bottom plate on the tap's bottom-plate switch
xc0p t0p b0p sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc0n t0n b0n sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w={tap1_side} l={tap1_side}
xc2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w={tap2_side} l={tap2_side}
xc3p t3p b3p sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc3n t3n b3n sky130_fd_pr__cap_mim_m3_1 w={tap3_side} l={tap3_side}
xc4p t4p b4p sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc4n t4n b4n sky130_fd_pr__cap_mim_m3_1 w={tap4_side} l={tap4_side}
xc5p t5p b5p sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc5n t5n b5n sky130_fd_pr__cap_mim_m3_1 w={tap5_side} l={tap5_side}
xc6p t6p b6p sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc6n t6n b6n sky130_fd_pr__cap_mim_m3_1 w={tap6_side} l={tap6_side}
xc8p t8p b8p sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xc8n t8n b8n sky130_fd_pr__cap_mim_m3_1 w={tap8_side} l={tap8_side}
xc9p t9p b9p sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xc9n t9n b9n sky130_fd_pr__cap_mim_m3_1 w={tap9_side} l={tap9_side}
xc10p t10p b10p sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xc10n t10n b10n sky130_fd_pr__cap_mim_m3_1 w={tap10_side} l={tap10_side}
xc11p t11p b11p sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xc11n t11n b11n sky130_fd_pr__cap_mim_m3_1 w={tap11_side} l={tap11_side}
xc12p t12p b12p sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xc12n t12n b12n sky130_fd_pr__cap_mim_m3_1 w={tap12_side} l={tap12_side}
xc13p t13p b13p sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xc13n t13n b13n sky130_fd_pr__cap_mim_m3_1 w={tap13_side} l={tap13_side}
xc14p t14p b14p sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}
xc14n t14n b14n sky130_fd_pr__cap_mim_m3_1 w={tap14_side} l={tap14_side}

* estimated wiring and fringe of the schematic taps, from the drawn core
xload0 t0p t0n b0p b0n g0p g0n c0p c0n m0p m0n k0p k0n vss tap_loads
+ cap={tap0_cap} w={tap0_width}
xload1 t1p t1n b1p b1n g1p g1n c1p c1n m1p m1n k1p k1n vss tap_loads
+ cap={tap1_cap} w={tap1_width}
xload2 t2p t2n b2p b2n g2p g2n c2p c2n m2p m2n k2p k2n vss tap_loads
+ cap={tap2_cap} w={tap2_width}
xload3 t3p t3n b3p b3n g3p g3n c3p c3n m3p m3n k3p k3n vss tap_loads
+ cap={tap3_cap} w={tap3_width}
xload4 t4p t4n b4p b4n g4p g4n c4p c4n m4p m4n k4p k4n vss tap_loads
+ cap={tap4_cap} w={tap4_width}
xload5 t5p t5n b5p b5n g5p g5n c5p c5n m5p m5n k5p k5n vss tap_loads
+ cap={tap5_cap} w={tap5_width}
xload6 t6p t6n b6p b6n g6p g6n c6p c6n m6p m6n k6p k6n vss tap_loads
+ cap={tap6_cap} w={tap6_width}
xload8 t8p t8n b8p b8n g8p g8n c8p c8n m8p m8n k8p k8n vss tap_loads
+ cap={tap8_cap} w={tap8_width}
xload9 t9p t9n b9p b9n g9p g9n c9p c9n m9p m9n k9p k9n vss tap_loads
+ cap={tap9_cap} w={tap9_width}
xload10 t10p t10n b10p b10n g10p g10n c10p c10n m10p m10n k10p k10n vss tap_loads
+ cap={tap10_cap} w={tap10_width}
xload11 t11p t11n b11p b11n g11p g11n c11p c11n m11p m11n k11p k11n vss tap_loads
+ cap={tap11_cap} w={tap11_width}
xload12 t12p t12n b12p b12n g12p g12n c12p c12n m12p m12n k12p k12n vss tap_loads
+ cap={tap12_cap} w={tap12_width}
xload13 t13p t13n b13p b13n g13p g13n c13p c13n m13p m13n k13p k13n vss tap_loads
+ cap={tap13_cap} w={tap13_width}
xload14 t14p t14n b14p b14n g14p g14n c14p c14n m14p m14n k14p k14n vss tap_loads
+ cap={tap14_cap} w={tap14_width}

* tap 7: the drawn core's top plate, fringe and wiring together, by which its mim is trimmed
cw7p t7p vss {(core_fringe+core_wire)*1f}
cw7n t7n vss {(core_fringe+core_wire)*1f}

* output wiring
cwoutp outp vss 20f
cwoutn outn vss 20f

xshare t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n outp outn ph14 ph15
+ share vdd vss share

.ends channel
