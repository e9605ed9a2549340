* differential tap sampler: one driver, two bootstraps, two switches, two off dummies and
* the two bottom-plate switches

.subckt sampler inp inn topp topn botp botn ph share vdd vss gatep gaten cbp cbn midp midn
+ ctlp ctln bodyp bodyn w=4 cbunit=560 hl=2 bgl=0.4 dl=1

xdrv ph phi phib vdd vss driver k={w/4} dl={dl}

* one bootstrap per half, each in its own p-well tub. 560 fF of Cb per 4 um of switch holds
* the boost above 0.8 against the wiring estimated on the boosted nets (280 fF left the
* smallest tap at 0.76 at 1.275 V)
xbsp inp gatep bodyp cbp midp ctlp phi phib vdd vss bootstrap k={max(0.5,w/4)} cb={cbunit*max(0.6,w/4)} hl={hl}
xbsn inn gaten bodyn cbn midn ctln phi phib vdd vss bootstrap k={max(0.5,w/4)} cb={cbunit*max(0.6,w/4)} hl={hl}

* sampling switches, width in proportion to the tap capacitor
xswp topp gatep inp bodyp sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xswn topn gaten inn bodyn sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* off dummies from the opposite input cancel the hold feedthrough differentially
xdump topp vss inn vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdumn topn vss inp vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* bottom-plate gate: on in the tap's phase and while the outputs share. The nor's series
* pull-up, bgl long (0.4 um), delays the opening by about 0.4 ns at ss_cold and 0.2 ns at
* ff_hot, so in the channel the top switch opens within 1.4 ns of the bottom plate at ss_cold
* and still 0.5 ns after it at ff_hot, with mismatch; the closing is on the short pull-downs
xbg1p bgs ph vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,1.6*w/4)} l={bgl} ad={0.29*max(0.84,1.6*w/4)} as={0.29*max(0.84,1.6*w/4)} pd={2*max(0.84,1.6*w/4)+0.58} ps={2*max(0.84,1.6*w/4)+0.58}
xbg2p bgb share bgs vdd sky130_fd_pr__pfet_01v8 w={max(0.84,1.6*w/4)} l={bgl} ad={0.29*max(0.84,1.6*w/4)} as={0.29*max(0.84,1.6*w/4)} pd={2*max(0.84,1.6*w/4)+0.58} ps={2*max(0.84,1.6*w/4)+0.58}
xbg1n bgb ph vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.4*w/4)} l=0.15 ad={0.29*max(0.42,0.4*w/4)} as={0.29*max(0.42,0.4*w/4)} pd={2*max(0.42,0.4*w/4)+0.58} ps={2*max(0.42,0.4*w/4)+0.58}
xbg2n bgb share vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.4*w/4)} l=0.15 ad={0.29*max(0.42,0.4*w/4)} as={0.29*max(0.42,0.4*w/4)} pd={2*max(0.42,0.4*w/4)+0.58} ps={2*max(0.42,0.4*w/4)+0.58}
xbgip bg bgb vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,2*w/4)} l=0.15 ad={0.29*max(0.84,2*w/4)} as={0.29*max(0.84,2*w/4)} pd={2*max(0.84,2*w/4)+0.58} ps={2*max(0.84,2*w/4)+0.58}
xbgin bg bgb vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,2*w/4)} l=0.15 ad={0.29*max(0.42,2*w/4)} as={0.29*max(0.42,2*w/4)} pd={2*max(0.42,2*w/4)+0.58} ps={2*max(0.42,2*w/4)+0.58}

* bottom-plate switches: 2.5 times the sampling switch keeps them under a third of its
* on-resistance at ss_cold, where the sampling switch has only the boost as drive
xbotp botp bg vss vss sky130_fd_pr__nfet_01v8 w={2.5*w} l=0.15 ad={0.29*2.5*w} as={0.29*2.5*w} pd={5*w+0.58} ps={5*w+0.58}
xbotn botn bg vss vss sky130_fd_pr__nfet_01v8 w={2.5*w} l=0.15 ad={0.29*2.5*w} as={0.29*2.5*w} pd={5*w+0.58} ps={5*w+0.58}

.ends sampler
