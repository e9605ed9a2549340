* bootstrapped gate generator, Cb stacked on ref while phi is high

* cc = 50 fF: a larger kick helps ff_hot and overshoots the control at ss_cold, a smaller one
* is divided down by the drawn control wiring (swept 40 to 100 fF with the layout)
.subckt bootstrap ref gate body top mid ctl phi phib vdd vss k=1 cb=280 cc=50 lr=20 hl=1

* local inverter: the turn-off kick follows phi, not phib. The pull-down is short, because a
* 2 um one dumped its channel charge on the output as phi fell (-0.28 V at ff_hot) and let
* the input's slope through the kick pull the output below vss while the switch tracks
xoffp off phi vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,1.6*k)} l=0.15 ad={0.29*max(0.84,1.6*k)} as={0.29*max(0.84,1.6*k)} pd={2*max(0.84,1.6*k)+0.58} ps={2*max(0.84,1.6*k)+0.58}
xoffn off phi vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.8*k)} l=0.15 ad={0.29*max(0.42,0.8*k)} as={0.29*max(0.42,0.8*k)} pd={2*max(0.42,0.8*k)+0.58} ps={2*max(0.42,0.8*k)+0.58}

* Cb and its chargers
xcb top body sky130_fd_pr__cap_mim_m3_1 w={sqrt(cb/2)-0.15} l={sqrt(cb/2)-0.15}
xchg vdd gate top top sky130_fd_pr__pfet_01v8_hvt w={max(0.42,0.42*k)} l=0.15 ad={0.29*max(0.42,0.42*k)} as={0.29*max(0.42,0.42*k)} pd={2*max(0.42,0.42*k)+0.58} ps={2*max(0.42,0.42*k)+0.58}
xin body gate ref body sky130_fd_pr__nfet_01v8_lvt w={max(0.42,3*k)} l=0.15 ad={0.29*max(0.42,3*k)} as={0.29*max(0.42,3*k)} pd={2*max(0.42,3*k)+0.58} ps={2*max(0.42,3*k)+0.58}
xbot body late low vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*k)} l=0.15 ad={0.29*max(0.42,0.5*k)} as={0.29*max(0.42,0.5*k)} pd={2*max(0.42,0.5*k)+0.58} ps={2*max(0.42,0.5*k)+0.58}
xbotb low phib vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*k)} l=0.15 ad={0.29*max(0.42,0.5*k)} as={0.29*max(0.42,0.5*k)} pd={2*max(0.42,0.5*k)+0.58} ps={2*max(0.42,0.5*k)+0.58}
* xchg is high-threshold so it stays off until the gate is down on the plate; xin is a 3 um
* low-threshold device so the plate stays on ref while the gate charge returns through it;
* 280 fF of Cb per unit scale holds the boost between 0.83 and 0.92 over inputs and corners

* bottom-plate release delay: the plate leaves ref only once the gate has reached it
xdelay phib late vss sky130_fd_pr__res_high_po_0p35 l=20
xdelayc vss late vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate drive: pass device, then the rise-shaping resistor and its bypass in parallel
xpass mid ctl top top sky130_fd_pr__pfet_01v8 w={max(0.42,2*k)} l=0.15 ad={0.29*max(0.42,2*k)} as={0.29*max(0.42,2*k)} pd={2*max(0.42,2*k)+0.58} ps={2*max(0.42,2*k)+0.58}
xshape mid gate vss sky130_fd_pr__res_high_po_0p35 l={lr}
xbyp gate ctlb mid top sky130_fd_pr__pfet_01v8 w={max(0.42,2*k)} l=0.15 ad={0.29*max(0.42,2*k)} as={0.29*max(0.42,2*k)} pd={2*max(0.42,2*k)+0.58} ps={2*max(0.42,2*k)+0.58}
* weak return, so the gate falls no faster than xin can carry its charge
xret gate ctl body body sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*k)} l=0.3 ad={0.29*max(0.42,0.5*k)} as={0.29*max(0.42,0.5*k)} pd={2*max(0.42,0.5*k)+0.58} ps={2*max(0.42,0.5*k)+0.58}

* gate release to vss with the bottom plate; it also holds the latch off through power-up.
* The cascode conducts only once the gate has come down to the plate.
xgcas gate vdd gmid body sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*k)} l=0.15 ad={0.29*max(0.42,0.5*k)} as={0.29*max(0.42,0.5*k)} pd={2*max(0.42,0.5*k)+0.58} ps={2*max(0.42,0.5*k)+0.58}
xgdis gmid late low vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*k)} l=0.15 ad={0.29*max(0.42,0.5*k)} as={0.29*max(0.42,0.5*k)} pd={2*max(0.42,0.5*k)+0.58} ps={2*max(0.42,0.5*k)+0.58}

* bypass control: low once the gate stands about 0.8 V above the bottom plate
xbp ctlb gate top top sky130_fd_pr__pfet_01v8 w={max(0.42,0.42*k)} l=0.15 ad={0.29*max(0.42,0.42*k)} as={0.29*max(0.42,0.42*k)} pd={2*max(0.42,0.42*k)+0.58} ps={2*max(0.42,0.42*k)+0.58}
xbn ctlb gate body body sky130_fd_pr__nfet_01v8 w={max(0.42,0.42*k)} l=0.5 ad={0.29*max(0.42,0.42*k)} as={0.29*max(0.42,0.42*k)} pd={2*max(0.42,0.42*k)+0.58} ps={2*max(0.42,0.42*k)+0.58}

* pass control: latched by the gate, set at turn-on through a cascode, kicked up at turn-off;
* the hold device's length hl sets how hard it resists the kick: 2 um in the taps, whose
* control carries about 10 fF of wiring, shortens the cold turn-off by 0.1 to 0.2 ns
xctlu ctl gate top top sky130_fd_pr__pfet_01v8 w={max(0.42,0.42*k)} l=0.15 ad={0.29*max(0.42,0.42*k)} as={0.29*max(0.42,0.42*k)} pd={2*max(0.42,0.42*k)+0.58} ps={2*max(0.42,0.42*k)+0.58}
xctlg ctl gate body body sky130_fd_pr__nfet_01v8 w={max(0.42,0.42*k)} l={hl} ad={0.29*max(0.42,0.42*k)} as={0.29*max(0.42,0.42*k)} pd={2*max(0.42,0.42*k)+0.58} ps={2*max(0.42,0.42*k)+0.58}

xcs ctl vdd set body sky130_fd_pr__nfet_01v8 w={max(0.42,2*k)} l=0.15 ad={0.29*max(0.42,2*k)} as={0.29*max(0.42,2*k)} pd={2*max(0.42,2*k)+0.58} ps={2*max(0.42,2*k)+0.58}
xctln set phi body body sky130_fd_pr__nfet_01v8 w={max(0.42,2*k)} l=0.15 ad={0.29*max(0.42,2*k)} as={0.29*max(0.42,2*k)} pd={2*max(0.42,2*k)+0.58} ps={2*max(0.42,2*k)+0.58}
xcc ctl off sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc*max(1,k)/2)-0.15} l={sqrt(cc*max(1,k)/2)-0.15}

.ends bootstrap
