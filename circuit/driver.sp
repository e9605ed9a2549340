* phase driver: non-overlapping phi and phib from one logic phase

.subckt driver ph phi phib vdd vss k=1 dl=1

* late copy of the phase: two inverters, the first loaded by a gate capacitor
xd1p d1 ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1n d1 ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1c vss d1 vss vss sky130_fd_pr__nfet_01v8 w={dl} l=1 ad={0.29*dl} as={0.29*dl} pd={2*dl+0.58} ps={2*dl+0.58}
xd2p phx d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n phx d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input nor: a falls as the phase rises and rises only once the late copy has fallen too, so
* the bootstraps turn off after the bottom-plate switches, which see the phase itself
xinp1 as ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinp2 a phx as vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinn1 a ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinn2 a phx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nor on the phi side, gated by phib so phi rises only after phib has fallen; twice the
* minimum width, since half of it let phi rise 2 ns late across the drawn core's wiring
xn1p1 n1s a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1p2 n1 phib n1s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn1n1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1n2 n1 phib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi buffer: first stage as wide as the nor, output stage scaled with the tap's switch and
* never below the core's, which holds phib against the nor's fall through its gates
xb1p n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb1n n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb2p phi n1b vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.6,1.6*k)} l=0.15 ad={0.29*max(1.6,1.6*k)} as={0.29*max(1.6,1.6*k)} pd={2*max(1.6,1.6*k)+0.58} ps={2*max(1.6,1.6*k)+0.58}
xb2n phi n1b vss vss sky130_fd_pr__nfet_01v8 w={max(0.8,0.8*k)} l=0.15 ad={0.29*max(0.8,0.8*k)} as={0.29*max(0.8,0.8*k)} pd={2*max(0.8,0.8*k)+0.58} ps={2*max(0.8,0.8*k)+0.58}

* nor on the phib side, gated by phi, sized as the phi side
xn2p1 n2s ph vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2p2 n2 phi n2s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2n1 n2 ph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2n2 n2 phi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phib buffer, as strong as the phi buffer
xb3p n2b n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb3n n2b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb4p phib n2b vdd vdd sky130_fd_pr__pfet_01v8 w={max(1.6,1.6*k)} l=0.15 ad={0.29*max(1.6,1.6*k)} as={0.29*max(1.6,1.6*k)} pd={2*max(1.6,1.6*k)+0.58} ps={2*max(1.6,1.6*k)+0.58}
xb4n phib n2b vss vss sky130_fd_pr__nfet_01v8 w={max(0.8,0.8*k)} l=0.15 ad={0.29*max(0.8,0.8*k)} as={0.29*max(0.8,0.8*k)} pd={2*max(0.8,0.8*k)+0.58} ps={2*max(0.8,0.8*k)+0.58}

.ends driver
