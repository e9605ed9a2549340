channel stress: largest terminal voltage of every transistor from discharged taps and outputs

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/channel.sp
.include $ROOT/circuit/share.sp
.include $ROOT/circuit/wells.sp
.include $ROOT/bench/fixture.sp

* full-scale tone for four frames, full-scale dc with a reversal, then a 1.5 Vppd overload;
* every change of segment has a 1 ns edge, at 1.725, 2.325 and 2.925 us. pwl() takes literal
* points only and extrapolates its last segment, so each table ends on a flat point at 1 s.
.param vcm=0.9 full=0.3 over=0.375 fin=1.09375e6
bsp sp vss v = {vcm} + {full}*sin(2*pi*{fin}*time)*pwl(time, 0, 1, 1.725u, 1, 1.726u, 0, 1, 0)
+ + {full}*pwl(time, 0, 0, 1.725u, 0, 1.726u, 1, 2.325u, 1, 2.326u, -1, 2.925u, -1, 2.926u, 0, 1, 0)
+ + {over}*sin(2*pi*{fin}*time)*pwl(time, 0, 0, 2.925u, 0, 2.926u, 1, 1, 1)
bsn sn vss v = {vcm} - {full}*sin(2*pi*{fin}*time)*pwl(time, 0, 1, 1.725u, 1, 1.726u, 0, 1, 0)
+ - {full}*pwl(time, 0, 0, 1.725u, 0, 1.726u, 1, 2.325u, 1, 2.326u, -1, 2.925u, -1, 2.926u, 0, 1, 0)
+ - {over}*sin(2*pi*{fin}*time)*pwl(time, 0, 0, 2.925u, 0, 2.926u, 1, 1, 1)
rsp sp inp 1k
rsn sn inn 1k

* discharged taps, bottom plates and outputs; without uic the rest of the circuit starts biased
.ic v(xdut.t0p)=0 v(xdut.t1p)=0 v(xdut.t2p)=0 v(xdut.t3p)=0 v(xdut.t4p)=0
.ic v(xdut.t5p)=0 v(xdut.t6p)=0 v(xdut.t7p)=0 v(xdut.t8p)=0 v(xdut.t9p)=0
.ic v(xdut.t10p)=0 v(xdut.t11p)=0 v(xdut.t12p)=0 v(xdut.t13p)=0 v(xdut.t14p)=0
.ic v(xdut.t0n)=0 v(xdut.t1n)=0 v(xdut.t2n)=0 v(xdut.t3n)=0 v(xdut.t4n)=0
.ic v(xdut.t5n)=0 v(xdut.t6n)=0 v(xdut.t7n)=0 v(xdut.t8n)=0 v(xdut.t9n)=0
.ic v(xdut.t10n)=0 v(xdut.t11n)=0 v(xdut.t12n)=0 v(xdut.t13n)=0 v(xdut.t14n)=0
.ic v(outp)=0 v(outn)=0
.ic v(xdut.b0p)=0 v(xdut.b1p)=0 v(xdut.b2p)=0 v(xdut.b3p)=0 v(xdut.b4p)=0 v(xdut.b5p)=0 v(xdut.b6p)=0 v(xdut.xtap7.botp)=0
.ic v(xdut.b8p)=0 v(xdut.b9p)=0 v(xdut.b10p)=0 v(xdut.b11p)=0 v(xdut.b12p)=0 v(xdut.b13p)=0 v(xdut.b14p)=0
.ic v(xdut.b0n)=0 v(xdut.b1n)=0 v(xdut.b2n)=0 v(xdut.b3n)=0 v(xdut.b4n)=0 v(xdut.b5n)=0 v(xdut.b6n)=0 v(xdut.xtap7.botn)=0
.ic v(xdut.b8n)=0 v(xdut.b9n)=0 v(xdut.b10n)=0 v(xdut.b11n)=0 v(xdut.b12n)=0 v(xdut.b13n)=0 v(xdut.b14n)=0

.control
set num_threads=1
.include $ROOT/build/stress/save.ctl
tran 50p 4.15u 0 1n
.include $ROOT/build/stress/probes.ctl
.endc

.end
