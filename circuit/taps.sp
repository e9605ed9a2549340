* tap table: sampling and output switch width (um), square mim side (um) of each tap

* Taps 8 to 14 mirror taps 6 to 0, and the noise bench simulates taps 0 to 7 only, so keep
* the mirror lines. Tap 7 is the core: its mim in circuit/core.sp is trimmed by the drawn
* top-plate wiring, and tap7_side here stands for mim and wiring together.
.param tap0_width=0.42 tap0_side=2.95
.param tap1_width=0.74 tap1_side=4.58
.param tap2_width=1.33 tap2_side=6.21
.param tap3_width=2.04 tap3_side=7.72
.param tap4_width=2.76 tap4_side=9.02
.param tap5_width=3.41 tap5_side=10.03
.param tap6_width=3.84 tap6_side=10.66
.param tap7_width=4 tap7_side=10.88

* mirrored half
.param tap8_width={tap6_width} tap8_side={tap6_side}
.param tap9_width={tap5_width} tap9_side={tap5_side}
.param tap10_width={tap4_width} tap10_side={tap4_side}
.param tap11_width={tap3_width} tap11_side={tap3_side}
.param tap12_width={tap2_width} tap12_side={tap2_side}
.param tap13_width={tap1_width} tap13_side={tap1_side}
.param tap14_width={tap0_width} tap14_side={tap0_side}
