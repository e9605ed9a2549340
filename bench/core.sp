core sfdr: tap 7 sampler as a track and hold at 40 MS/s, read as the channel reads it

.param vcm=0.9 amp=0.3 fin=0.9375e6

* the solver's own harmonics read 77.7 dB of SFDR at the default tolerance and 81.8 dB at
* 1e-4, where 1e-5 reads 101.2 dB at tt
.option reltol=1e-5

* 1.2 Vppd tone through 1 kOhm per side
vsp sp vss sin({vcm} {amp} {fin} 0 0 0)
vsn sn vss sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 1k
rsn sn inn 1k

* 40 MHz sampling clock, 100 ps edges, into a kit buffer; the share pulse grounds the bottom
* plates 4 ns after the phase falls, once the top switch is open, as the sharing phase does
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
vshr sclk vss dc 0 pulse(0 {vdd} 16.5n 100p 100p 7.9n 25n)
xbufs sclk vss vss vdd vdd share sky130_fd_sc_hd__buf_2

vdd vdd vss dc {vdd}
vss vss 0 dc 0

xdut inp inn topp topn ph share vdd vss core

* each tap node sees the junction of an off output switch
voutcm outcm vss dc {vcm}
xoutp topp vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoutn topn vss outcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(topp) v(topn) v(inp) v(inn) v(share) v(vdd) v(xdut.gatep) v(xdut.gaten)
tran 50p 3.425u 0 100p
let vheld = v(topp) - v(topn)
let half = mean(v(vdd))/2

* gate drive over the lower of tap and input, where the bottom plates are grounded
let overdrivep = v(xdut.gatep) - v(topp)
let overdriven = v(xdut.gaten) - v(topn)

* 128 held samples after 8 settling periods, 6 ns after the plates are grounded
let index = 0
let worst = -10
while index < 128
  let when = 222.5e-9 + index*25e-9
  meas tran held find vheld at=$&when
  echo "sample $&index $&held"
  let from = when - 10e-9
  meas tran grounded when v(share)=$&half rise=1 from=$&from
  meas tran onp find overdrivep at=$&grounded
  meas tran onn find overdriven at=$&grounded
  if onp > worst
    let worst = onp
  end
  if onn > worst
    let worst = onn
  end
  let index = index + 1
end
echo "open_gate_v = $&worst"
.endc

.end
