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

* time grid of the last frame: trtol 7 lets the solver step up to tmax (1 ns) across an
* opening, and an instant read between two such points moved by up to 0.22 ns at ss_cold (run
* N read 85.6 ps rms on mismatch sample 1, run O 51.8 ps with this grid). The grid's corners
* every 20 ps, from 12.8 to 16.3 ns into each 25 ns phase slot of the last frame, are
* breakpoints that hold every step there to 20 ps
vgrid grid vss pwl(0p 0 20p 0.1 40p 0 60p 0.1 80p 0 100p 0.1 120p 0 140p 0.1 160p 0 180p 0.1 200p 0 220p 0.1 240p 0 260p 0.1 280p 0 300p 0.1 320p 0 340p 0.1 360p 0 380p 0.1 400p 0 420p 0.1 440p 0 460p 0.1 480p 0 500p 0.1 520p 0 540p 0.1 560p 0 580p 0.1 600p 0 620p 0.1 640p 0 660p 0.1 680p 0 700p 0.1 720p 0 740p 0.1 760p 0 780p 0.1 800p 0 820p 0.1 840p 0 860p 0.1 880p 0 900p 0.1 920p 0 940p 0.1 960p 0 980p 0.1 1000p 0 1020p 0.1 1040p 0 1060p 0.1 1080p 0 1100p 0.1 1120p 0 1140p 0.1 1160p 0 1180p 0.1 1200p 0 1220p 0.1 1240p 0 1260p 0.1 1280p 0 1300p 0.1 1320p 0 1340p 0.1 1360p 0 1380p 0.1 1400p 0 1420p 0.1 1440p 0 1460p 0.1 1480p 0 1500p 0.1 1520p 0 1540p 0.1 1560p 0 1580p 0.1 1600p 0 1620p 0.1 1640p 0 1660p 0.1 1680p 0 1700p 0.1 1720p 0 1740p 0.1 1760p 0 1780p 0.1 1800p 0 1820p 0.1 1840p 0 1860p 0.1 1880p 0 1900p 0.1 1920p 0 1940p 0.1 1960p 0 1980p 0.1 2000p 0 2020p 0.1 2040p 0 2060p 0.1 2080p 0 2100p 0.1 2120p 0 2140p 0.1 2160p 0 2180p 0.1 2200p 0 2220p 0.1 2240p 0 2260p 0.1 2280p 0 2300p 0.1 2320p 0 2340p 0.1 2360p 0 2380p 0.1 2400p 0 2420p 0.1 2440p 0 2460p 0.1 2480p 0 2500p 0.1 2520p 0 2540p 0.1 2560p 0 2580p 0.1 2600p 0 2620p 0.1 2640p 0 2660p 0.1 2680p 0 2700p 0.1 2720p 0 2740p 0.1 2760p 0 2780p 0.1 2800p 0 2820p 0.1 2840p 0 2860p 0.1 2880p 0 2900p 0.1 2920p 0 2940p 0.1 2960p 0 2980p 0.1 3000p 0 3020p 0.1 3040p 0 3060p 0.1 3080p 0 3100p 0.1 3120p 0 3140p 0.1 3160p 0 3180p 0.1 3200p 0 3220p 0.1 3240p 0 3260p 0.1 3280p 0 3300p 0.1 3320p 0 3340p 0.1 3360p 0 3380p 0.1 3400p 0 3420p 0.1 3440p 0 3460p 0.1 3480p 0 3500p 0.1 25n 0) td=6.1378u r=0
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
tran 50p 6.6u 0 1n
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
