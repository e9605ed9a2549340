tap breakdown: every tap's held sample of a 468.75 kHz tone at 1.2 Vppd, whole channel

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp
.include $ROOT/bench/fixture.sp

* the tone is bin 3 of a 16-frame record, so each tap's own 16 samples are coherent
.param vcm=0.9 amp=0.3 fin=468.75e3
vsp sp vss sin({vcm} {amp} {fin} 0 0 0)
vsn sn vss sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 1k
rsn sn inn 1k

.control
set num_threads=1
save v(vdd) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
save v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14)
save v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n)
save v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.t5p) v(xdut.t5n)
save v(xdut.t6p) v(xdut.t6n) v(xdut.t7p) v(xdut.t7n) v(xdut.t8p) v(xdut.t8n)
save v(xdut.t9p) v(xdut.t9n) v(xdut.t10p) v(xdut.t10n) v(xdut.t11p) v(xdut.t11n)
save v(xdut.t12p) v(xdut.t12n) v(xdut.t13p) v(xdut.t13n) v(xdut.t14p) v(xdut.t14n)
tran 50p 7.4u 0 1n
let half = mean(v(vdd))/2

* two settling frames, then each tap's pair 1 ns after its own phase falls; phase i of
* frame 0 of the record falls at 937.5 ns + 25 ns * i, and a line for a phase found away from
* its slot carries the word slipped, which post_taps.py rejects
let tap = 0
while tap < 15
  set index = "$&tap"
  let vtap = v(xdut.t{$index}p) - v(xdut.t{$index}n)
  let frame = 0
  while frame < 16
    let edge = frame + 3
    meas tran opened when v(ph{$index})=$&half fall=$&edge
    let slip = abs(opened - 937.5e-9 - frame*400e-9 - tap*25e-9)
    let when = opened + 1e-9
    meas tran held find vtap at=$&when
    if slip < 2e-9
      echo "tap $index frame $&frame $&held"
    else
      echo "tap $index frame $&frame slipped $&opened"
    end
    let frame = frame + 1
  end
  let tap = tap + 1
end
.endc

.end
