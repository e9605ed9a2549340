* tap 7 sampler with its capacitor pair

.subckt core inp inn topp topn ph vdd vss

xsamp inp inn topp topn ph vdd vss bodyp bodyn cbp cbn sampler w=4

* c7 = 225.3 fF, 10.45 um square: with the 18.9 fF of wiring on the drawn top plate it holds
* the 243.2 fF and the 1 fF of estimated wire that the other taps carry
xc7p topp vss sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45
xc7n topn vss sky130_fd_pr__cap_mim_m3_1 w=10.45 l=10.45

.ends core
