channel response: one input step per frame on each tap in turn, tap weights and sampling instants

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp
.include $ROOT/bench/fixture.sp

* ph0 of frame 0 rises 125 ns after the start: reset released at 60 ns, two synchronizer
* edges, then the ring loads on the falling edge at 112.5 ns
.param vcm=0.9 hstep=0.3 tstart=125n frame=400n

* a pulse per frame, timed around the tracking phase of tap k in frame k; the stack of
* one-shot sources keeps every edge at 1 ns
vcm cm vss {vcm}
vs0 step s1 pulse(0 {hstep} {tstart+0*(frame+25n)-10n} 1n 1n 28n 1)
vs1 s1 s2 pulse(0 {hstep} {tstart+1*(frame+25n)-10n} 1n 1n 28n 1)
vs2 s2 s3 pulse(0 {hstep} {tstart+2*(frame+25n)-10n} 1n 1n 28n 1)
vs3 s3 s4 pulse(0 {hstep} {tstart+3*(frame+25n)-10n} 1n 1n 28n 1)
vs4 s4 s5 pulse(0 {hstep} {tstart+4*(frame+25n)-10n} 1n 1n 28n 1)
vs5 s5 s6 pulse(0 {hstep} {tstart+5*(frame+25n)-10n} 1n 1n 28n 1)
vs6 s6 s7 pulse(0 {hstep} {tstart+6*(frame+25n)-10n} 1n 1n 28n 1)
vs7 s7 s8 pulse(0 {hstep} {tstart+7*(frame+25n)-10n} 1n 1n 28n 1)
vs8 s8 s9 pulse(0 {hstep} {tstart+8*(frame+25n)-10n} 1n 1n 28n 1)
vs9 s9 s10 pulse(0 {hstep} {tstart+9*(frame+25n)-10n} 1n 1n 28n 1)
vs10 s10 s11 pulse(0 {hstep} {tstart+10*(frame+25n)-10n} 1n 1n 28n 1)
vs11 s11 s12 pulse(0 {hstep} {tstart+11*(frame+25n)-10n} 1n 1n 28n 1)
vs12 s12 s13 pulse(0 {hstep} {tstart+12*(frame+25n)-10n} 1n 1n 28n 1)
vs13 s13 s14 pulse(0 {hstep} {tstart+13*(frame+25n)-10n} 1n 1n 28n 1)
vs14 s14 vss pulse(0 {hstep} {tstart+14*(frame+25n)-10n} 1n 1n 28n 1)

* differential source, 1 kOhm per side
esp sp cm step vss 1
esn sn cm step vss -1
rsp sp inp 1k
rsn sn inn 1k

.control
set num_threads=1
save v(outp) v(outn) v(ph0) v(ph15) v(vdd) v(inp)
save v(xdut.xtap0.gatep) v(xdut.xtap1.gatep) v(xdut.xtap2.gatep) v(xdut.xtap3.gatep)
save v(xdut.xtap4.gatep) v(xdut.xtap5.gatep) v(xdut.xtap6.gatep) v(xdut.xtap7.xsamp.gatep)
save v(xdut.xtap8.gatep) v(xdut.xtap9.gatep) v(xdut.xtap10.gatep) v(xdut.xtap11.gatep)
save v(xdut.xtap12.gatep) v(xdut.xtap13.gatep) v(xdut.xtap14.gatep)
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

* sampling instants in the last frame, where every tap holds the common mode; the switch
* opens as its gate falls through vcm plus about one threshold
  let last = 125e-9 + 15*400e-9
  let level = 0.9 + 0.45
  meas tran opened when v(xdut.xtap0.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 0 $&instant"
  meas tran opened when v(xdut.xtap1.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 1 $&instant"
  meas tran opened when v(xdut.xtap2.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 2 $&instant"
  meas tran opened when v(xdut.xtap3.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 3 $&instant"
  meas tran opened when v(xdut.xtap4.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 4 $&instant"
  meas tran opened when v(xdut.xtap5.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 5 $&instant"
  meas tran opened when v(xdut.xtap6.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 6 $&instant"
  meas tran opened when v(xdut.xtap7.xsamp.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 7 $&instant"
  meas tran opened when v(xdut.xtap8.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 8 $&instant"
  meas tran opened when v(xdut.xtap9.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 9 $&instant"
  meas tran opened when v(xdut.xtap10.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 10 $&instant"
  meas tran opened when v(xdut.xtap11.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 11 $&instant"
  meas tran opened when v(xdut.xtap12.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 12 $&instant"
  meas tran opened when v(xdut.xtap13.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 13 $&instant"
  meas tran opened when v(xdut.xtap14.gatep)=$&level fall=1 from=$&last
  let instant = opened - last
  echo "tap 14 $&instant"
else
  echo "response: first phase at $&firstphase s, not 125 ns"
end
.endc

.end
