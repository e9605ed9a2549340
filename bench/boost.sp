boost: gate drive of the core and the smallest tap at three inputs, turn-on time, settling and lag

.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp

* dc inputs through 1 kOhm; the second pair of each size tracks 0.9 V and a 0.6 V/ns fall
vhi hi vss 1.275
vlo lo vss 0.525
vmid md vss 0.9
vramp rp vss pwl(0 1.2 57n 1.2 58n 0.6)
rchp hi chp 1k
rchn lo chn 1k
rcmp md cmp 1k
rcmn rp cmn 1k
rshp hi shp 1k
rshn lo shn 1k
rsmp md smp 1k
rsmn rp smn 1k

vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
vdd vdd vss dc {vdd}
vss vss 0 dc 0

xcore1 chp chn tchp tchn ph vdd vss core
xcore2 cmp cmn tcmp tcmn ph vdd vss core
xtap1 shp shn tshp tshn ph vdd vss bhp bhn ahp ahn sampler w=0.42
xtap2 smp smn tsmp tsmn ph vdd vss bmp bmn amp amn sampler w=0.42
xc1p tshp vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xc1n tshn vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xc2p tsmp vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95
xc2n tsmn vss sky130_fd_pr__cap_mim_m3_1 w=2.95 l=2.95

.control
set num_threads=1
save v(ph) v(vdd) v(chp) v(chn) v(cmp) v(cmn) v(shp) v(shn) v(smp) v(smn)
save v(xcore1.xsamp.gatep) v(xcore1.xsamp.gaten) v(xcore2.xsamp.gatep) v(xcore2.xsamp.gaten)
save v(xtap1.gatep) v(xtap1.gaten) v(xtap2.gatep) v(xtap2.gaten)
tran 10p 64n 0 20p
let supply = mean(v(vdd))
let half = supply/2

* third phase: edge near 50 ns, mid-phase 6.25 ns later, settled 0.5 ns before the fall
meas tran edge when v(ph)=$&half rise=3
let middle = edge + 6.25e-9
let start = edge - 1e-9

let drive = v(xcore1.xsamp.gatep) - v(chp)
meas tran high find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let core_boost_high = high/supply
let core_settled_high = early/high
let core_pass_high_ns = (pass - edge)*1e9
let drive = v(xcore1.xsamp.gaten) - v(chn)
meas tran low find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let core_boost_low = low/supply
let core_settled_low = early/low
let core_pass_low_ns = (pass - edge)*1e9
let drive = v(xcore2.xsamp.gatep) - v(cmp)
meas tran mid find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let core_boost_mid = mid/supply
let core_settled_mid = early/mid
let core_pass_mid_ns = (pass - edge)*1e9
let drive = v(xcore2.xsamp.gaten) - v(cmn)
meas tran before find drive at=56.9n
meas tran peak max drive from=57n to=60n
let core_lag_mv = (peak - before)*1e3
let fall = -deriv(v(cmn))
meas tran slope max fall from=57n to=60n
let core_lag_ps = (peak - before)/slope*1e12
echo "core_boost_low = $&core_boost_low"
echo "core_boost_mid = $&core_boost_mid"
echo "core_boost_high = $&core_boost_high"
echo "core_pass_low_ns = $&core_pass_low_ns"
echo "core_pass_mid_ns = $&core_pass_mid_ns"
echo "core_pass_high_ns = $&core_pass_high_ns"
echo "core_settled_low = $&core_settled_low"
echo "core_settled_mid = $&core_settled_mid"
echo "core_settled_high = $&core_settled_high"
echo "core_lag_mv = $&core_lag_mv"
echo "core_lag_ps = $&core_lag_ps"

let drive = v(xtap1.gatep) - v(shp)
meas tran high find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let tap0_boost_high = high/supply
let tap0_settled_high = early/high
let tap0_pass_high_ns = (pass - edge)*1e9
let drive = v(xtap1.gaten) - v(shn)
meas tran low find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let tap0_boost_low = low/supply
let tap0_settled_low = early/low
let tap0_pass_low_ns = (pass - edge)*1e9
let drive = v(xtap2.gatep) - v(smp)
meas tran mid find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let tap0_boost_mid = mid/supply
let tap0_settled_mid = early/mid
let tap0_pass_mid_ns = (pass - edge)*1e9
let drive = v(xtap2.gaten) - v(smn)
meas tran before find drive at=56.9n
meas tran peak max drive from=57n to=60n
let tap0_lag_mv = (peak - before)*1e3
let fall = -deriv(v(smn))
meas tran slope max fall from=57n to=60n
let tap0_lag_ps = (peak - before)/slope*1e12
echo "tap0_boost_low = $&tap0_boost_low"
echo "tap0_boost_mid = $&tap0_boost_mid"
echo "tap0_boost_high = $&tap0_boost_high"
echo "tap0_pass_low_ns = $&tap0_pass_low_ns"
echo "tap0_pass_mid_ns = $&tap0_pass_mid_ns"
echo "tap0_pass_high_ns = $&tap0_pass_high_ns"
echo "tap0_settled_low = $&tap0_settled_low"
echo "tap0_settled_mid = $&tap0_settled_mid"
echo "tap0_settled_high = $&tap0_settled_high"
echo "tap0_lag_mv = $&tap0_lag_mv"
echo "tap0_lag_ps = $&tap0_lag_ps"
.endc

.end
