* tap 7 sampler with its capacitor pair

* the core as drawn: 280 fF of Cb, since the core schematic carries no wiring and half the
* taps' unit Cb gives it the boost of a wired tap; the taps' 2 um control hold and 0.4 um
* bottom-plate nor pull-up, so that its bottom plate opens with theirs in the channel (with
* the 1 um and 0.15 um drawn before, it opened 0.15 to 0.35 ns ahead of them)

.subckt core inp inn topp topn ph share vdd vss

* a 3.6 um late-copy load, against the taps' 1 um, keeps its top switch 300 ps behind its
* bottom plate at ff_hot with the short inverter pull-down; in every tap it widened the
* instants' spread
xsamp inp inn topp topn botp botn ph share vdd vss gatep gaten cbp cbn midp midn ctlp ctln
+ bodyp bodyn sampler w=4 cbunit=280 hl=2 bgl=0.4 dl=3.6

* c7 of 10.43 um (223.9 fF): with the 19.5 fF of the drawn top plate (10.5 fF of fringe to
* its own bottom plate, 9.0 fF to the rest) it holds the 243.2 fF of the tap table
xc7p topp botp sky130_fd_pr__cap_mim_m3_1 w=10.43 l=10.43
xc7n topn botn sky130_fd_pr__cap_mim_m3_1 w=10.43 l=10.43

.ends core
