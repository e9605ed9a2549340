core sfdr: tap 7 sampler as a track and hold at 40 MS/s

.param vcm=0.9 amp=0.3 fin=0.9375e6

* 1.2 Vppd tone through 1 kOhm per side
vsp sp vss sin({vcm} {amp} {fin} 0 0 0)
vsn sn vss sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 1k
rsn sn inn 1k

* 40 MHz sampling clock, 100 ps edges, into a kit buffer
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2

vdd vdd vss dc {vdd}
vss vss 0 dc 0

xdut inp inn topp topn ph vdd vss core

* each tap node sees the junction of an off output switch
voutcm outcm vss dc {vcm}
xoutp topp vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn topn vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(topp) v(topn)
tran 50p 3.425u 0 100p
let vheld = v(topp) - v(topn)

* 128 held samples after 8 settling periods, 10 ns into each hold
let index = 0
while index < 128
  let when = 222.5e-9 + index*25e-9
  meas tran held find vheld at=$&when
  echo "sample $&index $&held"
  let index = index + 1
end
.endc

.end
