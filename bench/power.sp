channel power: whole channel with the synthesized phase generator as kit cells, 468.75 kHz tone at 1.2 Vppd

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp
.include $ROOT/bench/phase_gen_cells.sp

* KLU takes the same time steps as the default solver in less than half the time here
.option klu

* supplies: the generator and its clock buffer have their own source, so the split can be read
vdd vdd vss dc {vdd}
vddgen vddgen vss dc {vdd}
vss vss 0 dc 0

* 40 MHz clock with 100 ps edges through a kit buffer, reset released at 60 ns, slot 0, frame sync low
vclk clk_in vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xclkbuf clk_in vss vss vddgen vddgen clk sky130_fd_sc_hd__buf_2
vrst rst_n vss dc 0 pwl(0 0 60n 0 60.1n {vdd})
vsync sync vss dc 0
vslot1 slot1 vss dc 0
vslot0 slot0 vss dc 0

xgen clk rst_n slot0 slot1 sync ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vddgen vss phase_gen

xdut inp inn outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss channel

* adc load: one kit mim of 1998.4 fF per side, 31.46 um square
xcadcp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46
xcadcn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46

.param vcm=0.9 amp=0.3 fin=468.75e3
vsp sp vss sin({vcm} {amp} {fin} 0 0 0)
vsn sn vss sin({vcm} {-amp} {fin} 0 0 0)
rsp sp inp 1k
rsn sn inn 1k

.control
set num_threads=1
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
save v(vdd) i(vdd) i(vddgen)
tran 50p 1.75u 0 1n
let half = mean(v(vdd))/2

* two frames after two settling frames; ph15 of frame 0 falls at 512.5 ns
meas tran first when v(ph15)=$&half fall=2
meas tran last when v(ph15)=$&half fall=4

* every phase must rise in its own slot, once per frame, for half a period
let errors = 0
foreach phase 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let expected = first + 12.5e-9 + 25e-9*$phase
  meas tran rise1 when v(ph$phase)=$&half rise=1 td=$&first
  meas tran fall1 when v(ph$phase)=$&half fall=1 td=$&first
  meas tran rise2 when v(ph$phase)=$&half rise=2 td=$&first
  if abs(rise1 - expected) > 3e-9
    let errors = errors + 1
  end
  if abs(fall1 - rise1 - 12.5e-9) > 1e-9
    let errors = errors + 1
  end
  if abs(rise2 - rise1 - 400e-9) > 1e-9
    let errors = errors + 1
  end
end
echo "phase_errors = $&errors"

* supply power over the two frames, signal source excluded
meas tran charge integ i(vdd) from=$&first to=$&last
meas tran gencharge integ i(vddgen) from=$&first to=$&last
let span = last - first
let channel_uw = -charge/span*mean(v(vdd))*1e6
let generator_uw = -gencharge/span*mean(v(vdd))*1e6
let total_uw = channel_uw + generator_uw
echo "channel_uw = $&channel_uw"
echo "generator_uw = $&generator_uw"

* a generator out of step gives no power figure
if errors = 0
  echo "total_uw = $&total_uw"
else
  echo "power: the phases are out of step, so no total is given"
end
.endc

.end
