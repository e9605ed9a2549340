* one channel: fifteen tap pairs, the charge-sharing network and the output load wiring

.subckt channel inp inn outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss

* tap samplers, switch width in proportion to each tap capacitor
xtap0 inp inn t0p t0n ph0 vdd vss sampler w=0.42
xtap1 inp inn t1p t1n ph1 vdd vss sampler w=0.74
xtap2 inp inn t2p t2n ph2 vdd vss sampler w=1.33
xtap3 inp inn t3p t3n ph3 vdd vss sampler w=2.04
xtap4 inp inn t4p t4n ph4 vdd vss sampler w=2.76
xtap5 inp inn t5p t5n ph5 vdd vss sampler w=3.41
xtap6 inp inn t6p t6n ph6 vdd vss sampler w=3.84
xtap7 inp inn t7p t7n ph7 vdd vss core
xtap8 inp inn t8p t8n ph8 vdd vss sampler w=3.84
xtap9 inp inn t9p t9n ph9 vdd vss sampler w=3.41
xtap10 inp inn t10p t10n ph10 vdd vss sampler w=2.76
xtap11 inp inn t11p t11n ph11 vdd vss sampler w=2.04
xtap12 inp inn t12p t12n ph12 vdd vss sampler w=1.33
xtap13 inp inn t13p t13n ph13 vdd vss sampler w=0.74
xtap14 inp inn t14p t14n ph14 vdd vss sampler w=0.42

* tap capacitors, top plate on the tap node
xc0p t0p vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xc0n t0n vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xc1p t1p vss sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58
xc1n t1n vss sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58
xc2p t2p vss sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21
xc2n t2n vss sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21
xc3p t3p vss sky130_fd_pr__cap_mim_m3_1 w=7.72 l=7.72
xc3n t3n vss sky130_fd_pr__cap_mim_m3_1 w=7.72 l=7.72
xc4p t4p vss sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02
xc4n t4n vss sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02
xc5p t5p vss sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
xc5n t5n vss sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
xc6p t6p vss sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66
xc6n t6n vss sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66
xc8p t8p vss sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66
xc8n t8n vss sky130_fd_pr__cap_mim_m3_1 w=10.66 l=10.66
xc9p t9p vss sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
xc9n t9n vss sky130_fd_pr__cap_mim_m3_1 w=10.03 l=10.03
xc10p t10p vss sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02
xc10n t10n vss sky130_fd_pr__cap_mim_m3_1 w=9.02 l=9.02
xc11p t11p vss sky130_fd_pr__cap_mim_m3_1 w=7.72 l=7.72
xc11n t11n vss sky130_fd_pr__cap_mim_m3_1 w=7.72 l=7.72
xc12p t12p vss sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21
xc12n t12n vss sky130_fd_pr__cap_mim_m3_1 w=6.21 l=6.21
xc13p t13p vss sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58
xc13n t13n vss sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58
xc14p t14p vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xc14n t14n vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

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
cwoutp outp vss 20f
cwoutn outn vss 20f

xshare t0p t1p t2p t3p t4p t5p t6p t7p t8p t9p t10p t11p t12p t13p t14p t0n t1n t2n t3n t4n t5n t6n t7n t8n t9n t10n t11n t12n t13n t14n outp outn ph14 ph15 vdd vss share

.ends channel
