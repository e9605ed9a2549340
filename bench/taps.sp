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
save v(vdd) v(outp) v(outn) v(xdut.xshare.gatep) v(xdut.xshare.gaten)
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
save v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
save v(xdut.t0p) v(xdut.t0n) v(xdut.t1p) v(xdut.t1n) v(xdut.t2p) v(xdut.t2n)
save v(xdut.t3p) v(xdut.t3n) v(xdut.t4p) v(xdut.t4n) v(xdut.t5p) v(xdut.t5n)
save v(xdut.t6p) v(xdut.t6n) v(xdut.t7p) v(xdut.t7n) v(xdut.t8p) v(xdut.t8n)
save v(xdut.t9p) v(xdut.t9n) v(xdut.t10p) v(xdut.t10n) v(xdut.t11p) v(xdut.t11n)
save v(xdut.t12p) v(xdut.t12n) v(xdut.t13p) v(xdut.t13n) v(xdut.t14p) v(xdut.t14n)
save v(xdut.xtap0.bg) v(xdut.xtap1.bg) v(xdut.xtap2.bg) v(xdut.xtap3.bg) v(xdut.xtap4.bg)
save v(xdut.xtap5.bg) v(xdut.xtap6.bg) v(xdut.xtap7.xsamp.bg) v(xdut.xtap8.bg) v(xdut.xtap9.bg)
save v(xdut.xtap10.bg) v(xdut.xtap11.bg) v(xdut.xtap12.bg) v(xdut.xtap13.bg) v(xdut.xtap14.bg)
tran 50p 7.4u 0 1n
let half = mean(v(vdd))/2
let high = 0.9*mean(v(vdd))

* Each tap is read as phase 15 delivers it: after the phase that sampled it, once its bottom
* plate is grounded again (its bottom-plate gate 300 ps past 90% of vdd) and before the output
* switches conduct. A read where an output gate stands more than 0.3 V above the lower of the
* tap node and the output prints the word conducting, one for a phase found away from its slot
* prints slipped, and one whose phase 15 or bottom-plate edge was not found prints unread, since
* a failed measure keeps its old value; post_taps.py rejects all three. Phase i of frame 0 of
* the record falls at 937.5 ns + 25 ns * i.
let worst = -10
let tap = 0
while tap < 15
  set index = "$&tap"
  if tap = 7
    set bottom = "xdut.xtap7.xsamp.bg"
  else
    set bottom = "xdut.xtap{$index}.bg"
  end
  let vtap = v(xdut.t{$index}p) - v(xdut.t{$index}n)
  let drivep = v(xdut.xshare.gatep) - v(xdut.t{$index}p)
  let driven = v(xdut.xshare.gaten) - v(xdut.t{$index}n)
  let drivepo = v(xdut.xshare.gatep) - v(outp)
  let driveno = v(xdut.xshare.gaten) - v(outn)
  let frame = 0
  while frame < 16
    let edge = frame + 3
    meas tran opened when v(ph{$index})=$&half fall=$&edge
    let slip = abs(opened - 937.5e-9 - frame*400e-9 - tap*25e-9)
    meas tran shared when v(ph15)=$&half rise=1 from=$&opened
    meas tran grounded when v($bottom)=$&high rise=1 from=$&shared
    let when = grounded + 300e-12
    meas tran held find vtap at=$&when
    meas tran onp find drivep at=$&when
    meas tran onn find driven at=$&when
    meas tran onpo find drivepo at=$&when
    meas tran onno find driveno at=$&when
    let on = onp
    if onn > on
      let on = onn
    end
    if onpo > on
      let on = onpo
    end
    if onno > on
      let on = onno
    end
    if on > worst
      let worst = on
    end
    let order = 0
    if shared > opened
      if grounded > shared
        if grounded < shared + 2e-9
          let order = 1
        end
      end
    end
    if slip > 2e-9
      echo "tap $index frame $&frame slipped $&opened"
    else
      if order = 0
        echo "tap $index frame $&frame unread $&grounded"
      else
        if on > 0.3
          echo "tap $index frame $&frame conducting $&on"
        else
          echo "tap $index frame $&frame $&held"
        end
      end
    end
    let frame = frame + 1
  end
  let tap = tap + 1
end
echo "output gate over the lower of tap and output at the reads, worst $&worst V"
.endc

.end
