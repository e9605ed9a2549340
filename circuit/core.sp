* tap 7 sampler with its capacitor pair

.subckt core inp inn topp topn ph vdd vss

xsamp inp inn topp topn ph vdd vss bodyp bodyn cbp cbn sampler w=4

* c7 = 243.2 fF, 10.88 um square
xc7p topp vss sky130_fd_pr__cap_mim_m3_1 w=10.88 l=10.88
xc7n topn vss sky130_fd_pr__cap_mim_m3_1 w=10.88 l=10.88

.ends core
