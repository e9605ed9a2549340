* differential tap sampler: one driver, two bootstraps, two switches, two off dummies

.subckt sampler inp inn topp topn ph vdd vss w=4

xdrv ph phi phib vdd vss driver k={w/4}

* one bootstrap per half, each in its own p-well tub; 30 fF of Cb per 4 um of switch gives a
* boost of 0.72 at 0.9 V in, and the 0.25 floor keeps the small taps above 0.6 against the
* fixed parasitics of their minimum-size devices
xbsp inp gatep bodyp phi phib vdd vss bootstrap k={w/4} cb={30*max(0.25,w/4)}
xbsn inn gaten bodyn phi phib vdd vss bootstrap k={w/4} cb={30*max(0.25,w/4)}

* sampling switches, width in proportion to the tap capacitor
xswp topp gatep inp bodyp sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xswn topn gaten inn bodyn sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* off dummies from the opposite input cancel the hold feedthrough differentially
xdump topp vss inn vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdumn topn vss inp vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

.ends sampler
