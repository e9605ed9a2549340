* bootstrapped gate generator, Cb stacked on ref while phi is high

.subckt bootstrap ref gate body phi phib vdd vss k=1 cb=30 lp=1.5 chg=3

* local inverter: the gate pull-down follows phi, not phib, to set the sampling instant;
* sized like the driver's output stage so that every tap opens with the same delay
xoffp off phi vdd vdd sky130_fd_pr__pfet_01v8 w={max(0.84,1.6*k)} l=0.15 ad={0.29*max(0.84,1.6*k)} as={0.29*max(0.84,1.6*k)} pd={2*max(0.84,1.6*k)+0.58} ps={2*max(0.84,1.6*k)+0.58}
xoffn off phi vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.8*k)} l=0.15 ad={0.29*max(0.42,0.8*k)} as={0.29*max(0.42,0.8*k)} pd={2*max(0.42,0.8*k)+0.58} ps={2*max(0.42,0.8*k)+0.58}

* gate pull-down, cascoded by a vdd-gated device in its own p-well because gate reaches ref + a*vdd;
* the gate must be below ref + vth before the bottom plate moves, so this path stays fast
* (at 1*k the body followed the top plate down while the switch still conducted: HD3 -70 dBc)
xcas gate vdd mid mid sky130_fd_pr__nfet_01v8 w={max(0.42,2*k)} l=0.15 ad={0.29*max(0.42,2*k)} as={0.29*max(0.42,2*k)} pd={2*max(0.42,2*k)+0.58} ps={2*max(0.42,2*k)+0.58}
xdis mid off vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,2*k)} l=0.15 ad={0.29*max(0.42,2*k)} as={0.29*max(0.42,2*k)} pd={2*max(0.42,2*k)+0.58} ps={2*max(0.42,2*k)+0.58}

* bottom plate: to vss while off, to ref while on; it is also the switch body
* xbot follows phi with the gate pull-down, so the top plate falls with the gate at turn-off;
* at half the pull-down width it lags the gate, which must open the switch first;
* phib is no longer used inside, and the port stays for the driver interface
xbot body off vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,0.5*k)} l=0.15 ad={0.29*max(0.42,0.5*k)} as={0.29*max(0.42,0.5*k)} pd={2*max(0.42,0.5*k)+0.58} ps={2*max(0.42,0.5*k)+0.58}
xin body gate ref body sky130_fd_pr__nfet_01v8 w={max(0.42,1*k)} l=0.15 ad={0.29*max(0.42,1*k)} as={0.29*max(0.42,1*k)} pd={2*max(0.42,1*k)+0.58} ps={2*max(0.42,1*k)+0.58}

* top plate: charged to vdd while off, passed to the gate while on; xchg at 3*k keeps the
* top plate within 1.98 V of the falling gate at turn-off
xchg vdd gate top top sky130_fd_pr__pfet_01v8 w={max(0.42,chg*k)} l=0.15 ad={0.29*max(0.42,chg*k)} as={0.29*max(0.42,chg*k)} pd={2*max(0.42,chg*k)+0.58} ps={2*max(0.42,chg*k)+0.58}
xpass gate ctl src top sky130_fd_pr__pfet_01v8 w={max(0.42,1*k)} l=0.15 ad={0.29*max(0.42,1*k)} as={0.29*max(0.42,1*k)} pd={2*max(0.42,1*k)+0.58} ps={2*max(0.42,1*k)+0.58}

* xlim is always on, with Cb across its gate and source, and limits the gate current to a rise
* of about 1 V/ns; a long pass device instead dumps its channel charge into the gate at turn-on
xlim src body top top sky130_fd_pr__pfet_01v8 w={max(0.42,1*k)} l={lp} ad={0.29*max(0.42,1*k)} as={0.29*max(0.42,1*k)} pd={2*max(0.42,1*k)+0.58} ps={2*max(0.42,1*k)+0.58}

* pass gate control: vdd while off, the bottom plate while on
* xctlg keeps ctl on the bottom plate once it has risen above phi - vth
xctlp ctl phi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xctln ctl phi body body sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xctlg ctl gate body body sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cb, top plate first; its size comes from the measured boost (see the sampler)
xcb top body sky130_fd_pr__cap_mim_m3_1 w={sqrt(cb/2)-0.15} l={sqrt(cb/2)-0.15}

* wells: body and mid p-wells in a deep n-well on vdd, top n-well on its own; areas are
* estimates for one half's devices until the core is drawn
xwell1 body vdd well_pw_dnw area={12+6*k} perim={14+4*k}
xwell2 mid vdd well_pw_dnw area={6+2*k} perim={10+2*k}
xtub vss vdd well_sub_nw area={40+12*k} perim={26+6*k}
xnwell vss top well_sub_nw area={8+2*k} perim={12+2*k}

.ends bootstrap
