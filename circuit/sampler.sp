* differential tap sampler: one driver, two bootstraps, two switches, two off dummies

.subckt sampler inp inn topp topn ph vdd vss bodyp bodyn cbp cbn w=4

xdrv ph phi phib vdd vss driver k={w/4}

* one bootstrap per half, each in its own p-well tub
xbsp inp gatep bodyp cbp phi phib vdd vss bootstrap k={max(0.5,w/4)} cb={280*max(0.6,w/4)}
xbsn inn gaten bodyn cbn phi phib vdd vss bootstrap k={max(0.5,w/4)} cb={280*max(0.6,w/4)}

* sampling switches, width in proportion to the tap capacitor
xswp topp gatep inp bodyp sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xswn topn gaten inn bodyn sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

* off dummies from the opposite input cancel the hold feedthrough differentially
xdump topp vss inn vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xdumn topn vss inp vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}

.ends sampler
