* cells for the stress probe check

.subckt boost_switch in out gate sub
xm1 out gate in sub sky130_fd_pr__nfet_01v8 w=1 l=0.15
c1 out sub 10f
.ends boost_switch

.subckt stage in out clk boost vdd
xsw in mid boost 0 boost_switch
xinv clk 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_1
xm2 out clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt
+ w = 1 l = 0.15 ; pull-up against r1
r1 out 0 20k
c1 mid 0 5f
c2 clkb 0 5f
.ends
