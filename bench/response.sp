channel response: one input step per frame on each tap in turn, tap weights and sampling instants

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp
.include $ROOT/bench/fixture.sp

* the fixture's KLU had not finished the first 300 ns of this deck at tt after 20 minutes,
* where Sparse took 2 minutes on the same circuit, so this bench keeps the default solver
.option sparse

* ph0 of frame 0 rises 125 ns after the start: reset released at 60 ns, two synchronizer
* edges, then the ring loads on the falling edge at 112.5 ns
.param vcm=0.9 hstep=0.3 tstart=125n frame=400n

* tap k is stepped in frame k. Each step rises midway between the previous tap's phase and
* its own and falls midway between its own and the next, so both edges come 3 ns or more after
* the last top switch has opened (3.9 ns at tt, 3.1 ns at ss_cold). The stack of one-shot
* sources keeps every edge at 1 ns
.param lead=6.75n width=24n
vcm cm vss {vcm}
vs0 step s1 pulse(0 {hstep} {tstart+0*(frame+25n)-lead} 1n 1n {width} 1)
vs1 s1 s2 pulse(0 {hstep} {tstart+1*(frame+25n)-lead} 1n 1n {width} 1)
vs2 s2 s3 pulse(0 {hstep} {tstart+2*(frame+25n)-lead} 1n 1n {width} 1)
vs3 s3 s4 pulse(0 {hstep} {tstart+3*(frame+25n)-lead} 1n 1n {width} 1)
vs4 s4 s5 pulse(0 {hstep} {tstart+4*(frame+25n)-lead} 1n 1n {width} 1)
vs5 s5 s6 pulse(0 {hstep} {tstart+5*(frame+25n)-lead} 1n 1n {width} 1)
vs6 s6 s7 pulse(0 {hstep} {tstart+6*(frame+25n)-lead} 1n 1n {width} 1)
vs7 s7 s8 pulse(0 {hstep} {tstart+7*(frame+25n)-lead} 1n 1n {width} 1)
vs8 s8 s9 pulse(0 {hstep} {tstart+8*(frame+25n)-lead} 1n 1n {width} 1)
vs9 s9 s10 pulse(0 {hstep} {tstart+9*(frame+25n)-lead} 1n 1n {width} 1)
vs10 s10 s11 pulse(0 {hstep} {tstart+10*(frame+25n)-lead} 1n 1n {width} 1)
vs11 s11 s12 pulse(0 {hstep} {tstart+11*(frame+25n)-lead} 1n 1n {width} 1)
vs12 s12 s13 pulse(0 {hstep} {tstart+12*(frame+25n)-lead} 1n 1n {width} 1)
vs13 s13 s14 pulse(0 {hstep} {tstart+13*(frame+25n)-lead} 1n 1n {width} 1)
vs14 s14 vss pulse(0 {hstep} {tstart+14*(frame+25n)-lead} 1n 1n {width} 1)

* differential source, 1 kOhm per side
esp sp cm step vss 1
esn sn cm step vss -1
rsp sp inp 1k
rsn sn inn 1k

* time grid of the last frame: with trtol 7 the solver stepped up to its 1 ns tmax across an
* opening, and an instant read between two such points moved by up to 0.22 ns at ss_cold (run
* N read 85.6 ps rms on mismatch sample 1, run O 51.8 ps with a 20 ps grid). The grid's corners
* every 50 ps, from 12.8 to 16.3 ns into each 25 ns phase slot of the last frame, are
* breakpoints that hold every step there below 50 ps. After each breakpoint the solver
* restarts from a tenth of the gap to the next, so the grid's pitch sets its cost: read on the
* first frame at ss_cold, the 20 ps grid took 14,663 steps to 0.55 us and the 50 ps grid 6,756,
* and every opening of the two lay within 3 ps of each other
vgrid grid vss pwl(0p 0 50p 0.1 100p 0 150p 0.1 200p 0 250p 0.1 300p 0 350p 0.1 400p 0 450p 0.1 500p 0 550p 0.1 600p 0 650p 0.1 700p 0 750p 0.1 800p 0 850p 0.1 900p 0 950p 0.1 1000p 0 1050p 0.1 1100p 0 1150p 0.1 1200p 0 1250p 0.1 1300p 0 1350p 0.1 1400p 0 1450p 0.1 1500p 0 1550p 0.1 1600p 0 1650p 0.1 1700p 0 1750p 0.1 1800p 0 1850p 0.1 1900p 0 1950p 0.1 2000p 0 2050p 0.1 2100p 0 2150p 0.1 2200p 0 2250p 0.1 2300p 0 2350p 0.1 2400p 0 2450p 0.1 2500p 0 2550p 0.1 2600p 0 2650p 0.1 2700p 0 2750p 0.1 2800p 0 2850p 0.1 2900p 0 2950p 0.1 3000p 0 3050p 0.1 3100p 0 3150p 0.1 3200p 0 3250p 0.1 3300p 0 3350p 0.1 3400p 0 3450p 0.1 3500p 0 25n 0) td=6.1378u r=0
rgrid grid vss 1k

.control
set num_threads=1
save v(outp) v(outn) v(ph0) v(ph15) v(vdd) v(inp) v(inn) v(step)
save v(xdut.g0p) v(xdut.g1p) v(xdut.g2p) v(xdut.g3p) v(xdut.g4p) v(xdut.g5p) v(xdut.g6p)
save v(xdut.xtap7.gatep) v(xdut.g8p) v(xdut.g9p) v(xdut.g10p) v(xdut.g11p) v(xdut.g12p)
save v(xdut.g13p) v(xdut.g14p)
save v(xdut.g0n) v(xdut.g1n) v(xdut.g2n) v(xdut.g3n) v(xdut.g4n) v(xdut.g5n) v(xdut.g6n)
save v(xdut.xtap7.gaten) v(xdut.g8n) v(xdut.g9n) v(xdut.g10n) v(xdut.g11n) v(xdut.g12n)
save v(xdut.g13n) v(xdut.g14n)
save v(xdut.xtap0.bg) v(xdut.xtap1.bg) v(xdut.xtap2.bg) v(xdut.xtap3.bg) v(xdut.xtap4.bg)
save v(xdut.xtap5.bg) v(xdut.xtap6.bg) v(xdut.xtap7.xsamp.bg) v(xdut.xtap8.bg) v(xdut.xtap9.bg)
save v(xdut.xtap10.bg) v(xdut.xtap11.bg) v(xdut.xtap12.bg) v(xdut.xtap13.bg) v(xdut.xtap14.bg)
* trtol 7 in place of the 1 that the generator's XSPICE devices force halves the run time; at
* tt without mismatch it read 41.99 dB of attenuation where trtol 1 read 42.59 dB
set xtrtol=7
* a step limit of 4 ns in place of 1 ns took 11% fewer steps over the first microsecond at tt
* and moved frame 1's output by 0.01% (3.9272 against 3.9276 mV, run P); the openings are read
* on the grid
tran 50p 6.6u 0 4n
let vout = v(outp) - v(outn)
let half = mean(v(vdd))/2

* the step pulses assume the generator's first phase at 125 ns; a late start prints no frames
meas tran firstphase when v(ph0)=$&half rise=1
let late = abs(firstphase - 125e-9)
if late < 2e-9

* one output per frame, 50 ns after its sharing phase
  let index = 0
  while index < 16
    let edge = index + 1
    meas tran shared when v(ph15)=$&half fall=$&edge
    let when = shared + 50e-9
    meas tran held find vout at=$&when
    echo "frame $&index $&held"
    let index = index + 1
  end

* each top gate's highest excursion over its own side's input within 1 ns of a step edge
  let middle = vecmax(v(step))/2
  let edges = 0 * time
  let index = 1
  while index < 16
    meas tran rising when v(step)=$&middle rise=$&index
    meas tran falling when v(step)=$&middle fall=$&index
    let edges = edges + (abs(time - rising) le 1n) + (abs(time - falling) le 1n)
    let index = index + 1
  end
  let tap = 0
  foreach gate g0p g1p g2p g3p g4p g5p g6p xtap7.gatep g8p g9p g10p g11p g12p g13p g14p
    let above = edges * (v(xdut.$gate) - v(inp)) - (1 - edges) * 100
    meas tran worst max above
    echo "stepgate $&tap p $&worst"
    let tap = tap + 1
  end
  let tap = 0
  foreach gate g0n g1n g2n g3n g4n g5n g6n xtap7.gaten g8n g9n g10n g11n g12n g13n g14n
    let above = edges * (v(xdut.$gate) - v(inn)) - (1 - edges) * 100
    meas tran worst max above
    echo "stepgate $&tap n $&worst"
    let tap = tap + 1
  end

* openings in the last frame, where every tap holds the common mode: the bottom plate where
* its gate falls through 0.5 V, the top switch where its gate falls through the input plus
* 0.5 V, each searched from the middle of the tap's phase
  let last = 125e-9 + 15*400e-9
  let opened = 0
  let tap = 0
  foreach gate xtap0.bg xtap1.bg xtap2.bg xtap3.bg xtap4.bg xtap5.bg xtap6.bg xtap7.xsamp.bg xtap8.bg xtap9.bg xtap10.bg xtap11.bg xtap12.bg xtap13.bg xtap14.bg
    let from = last + tap*25e-9 + 6e-9
    unlet opened
    meas tran opened when v(xdut.$gate)=0.5 fall=1 from=$&from
    let instant = opened - last
    echo "bottom $&tap $&instant"
    let tap = tap + 1
  end
  let tap = 0
  foreach gate g0p g1p g2p g3p g4p g5p g6p xtap7.gatep g8p g9p g10p g11p g12p g13p g14p
    let from = last + tap*25e-9 + 6e-9
    let above = v(xdut.$gate) - v(inp)
    unlet opened
    meas tran opened when above=0.5 fall=1 from=$&from
    let instant = opened - last
    echo "top $&tap $&instant"
    let tap = tap + 1
  end
else
  echo "response: first phase at $&firstphase s, not 125 ns"
end
.endc

.end
