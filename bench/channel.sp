channel sfdr: whole channel with its phase generator, 468.75 kHz tone at 1.2 Vppd

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp
.include $ROOT/bench/fixture.sp

* 3/16 of the frame rate puts the second and third harmonics in band, in bins 6 and 7
.param vcm=0.9 amp=0.3 fin=468.75e3
vsp sp vss sin({vcm} {amp} {fin} 0 0 0)
vsn sn vss sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 1k
rsn sn inn 1k

.control
set num_threads=1
save v(outp) v(outn) v(ph15) v(vdd) i(vdd)
* trtol stays at the 1 that the generator's XSPICE devices force: at 7 the shared charge
* carried solver distortion, 62.1 dB of SFDR against 80.4 dB
tran 50p 7.4u 0 1n
let vout = v(outp) - v(outn)
let half = mean(v(vdd))/2
let vcm = (v(outp) + v(outn))/2
let cmsum = 0
let pstep = 0
let nstep = 0

* two settling frames, then one output sample 50 ns after each sharing phase; ph15 of
* frame 0 falls at 512.5 ns, so the last sample lands at 7.36 us
let frame = 0
while frame < 16
  let edge = frame + 3
  meas tran shared when v(ph15)=$&half fall=$&edge
  let when = shared + 50e-9
  meas tran held find vout at=$&when
  echo "sample $&frame $&held"
  meas tran common find vcm at=$&when
  let before = shared - 1e-9
  let after = shared + 5e-9
  meas tran pbefore find v(outp) at=$&before
  meas tran pafter find v(outp) at=$&after
  meas tran nbefore find v(outn) at=$&before
  meas tran nafter find v(outn) at=$&after
  let cmsum = cmsum + common
  let pstep = pstep + pafter - pbefore
  let nstep = nstep + nafter - nbefore
  let frame = frame + 1
end

* output common mode, and the step of each output as its switches open at the end of ph15
let output_cm_v = cmsum/16
let outp_step_mv = pstep/16*1e3
let outn_step_mv = nstep/16*1e3
echo "output_cm_v = $&output_cm_v"
echo "outp_step_mv = $&outp_step_mv"
echo "outn_step_mv = $&outn_step_mv"

* channel supply power over the sixteen frames, interface buffers excluded
meas tran first when v(ph15)=$&half fall=2
meas tran last when v(ph15)=$&half fall=18
meas tran charge integ i(vdd) from=$&first to=$&last
let power_uw = -charge/(last - first)*mean(v(vdd))*1e6
echo "power_uw = $&power_uw"
.endc

.end
