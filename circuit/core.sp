* tap 7 sampler with its capacitor pair

.subckt core inp inn topp topn ph vdd vss

xsamp inp inn topp topn ph vdd vss sampler w=4

* c7 = 243.2 fF, 10.88 um square
xc7p topp vss sky130_fd_pr__cap_mim_m3_1 w=10.88 l=10.88
xc7n topn vss sky130_fd_pr__cap_mim_m3_1 w=10.88 l=10.88

* estimated wire load of each tap node
cwirep topp vss 1f
cwiren topn vss 1f

.ends core
