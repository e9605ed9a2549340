boost: gate drive of the core and the smallest tap at three inputs, turn-on time, settling, lag
* and sampling order

.include $ROOT/circuit/taps.sp
.include $ROOT/circuit/sampler.sp
.include $ROOT/circuit/bootstrap.sp
.include $ROOT/circuit/driver.sp
.include $ROOT/circuit/wells.sp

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

* phase and share as in the core bench: the plates are grounded 4 ns after each phase
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
vshr sclk vss dc 0 pulse(0 {vdd} 16.5n 100p 100p 7.9n 25n)
xbufs sclk vss vss vdd vdd share sky130_fd_sc_hd__buf_2
vdd vdd vss dc {vdd}
vss vss 0 dc 0

xcore1 chp chn tchp tchn ph share vdd vss core
xcore2 cmp cmn tcmp tcmn ph share vdd vss core

* tap 0 as the channel builds it: wells, mim pair and estimated loads
xtap1 shp shn tshp tshn bshp bshn ph share vdd vss ghp ghn ahp ahn mhp mhn khp khn whp whn
+ sampler w={tap0_width}
xwell1 whp whn ahp ahn vdd vss sampler_wells w={tap0_width}
xload1 tshp tshn bshp bshn ghp ghn ahp ahn mhp mhn khp khn vss tap_loads cap={tap0_cap} w={tap0_width}
xc1p tshp bshp sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc1n tshn bshn sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xtap2 smp smn tsmp tsmn bsmp bsmn ph share vdd vss gmp gmn amp amn mmp mmn kmp kmn wmp wmn
+ sampler w={tap0_width}
xwell2 wmp wmn amp amn vdd vss sampler_wells w={tap0_width}
xload2 tsmp tsmn bsmp bsmn gmp gmn amp amn mmp mmn kmp kmn vss tap_loads cap={tap0_cap} w={tap0_width}
xc2p tsmp bsmp sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}
xc2n tsmn bsmn sky130_fd_pr__cap_mim_m3_1 w={tap0_side} l={tap0_side}

.control
set num_threads=1
save v(ph) v(vdd) v(chp) v(chn) v(cmp) v(cmn) v(shp) v(shn) v(smp) v(smn)
save v(xcore1.gatep) v(xcore1.gaten) v(xcore2.gatep) v(xcore2.gaten) v(xcore1.xsamp.bg) v(xtap1.bg)
save v(ghp) v(ghn) v(gmp) v(gmn)
tran 10p 66n 0 20p
let supply = mean(v(vdd))
let half = supply/2

* third phase: edge near 50 ns, mid-phase 6.25 ns later, settled 0.5 ns before the fall
meas tran edge when v(ph)=$&half rise=3
let middle = edge + 6.25e-9
let start = edge - 1e-9

let drive = v(xcore1.gatep) - v(chp)
meas tran high find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let core_boost_high = high/supply
let core_settled_high = early/high
let core_pass_high_ns = (pass - edge)*1e9
let drive = v(xcore1.gaten) - v(chn)
meas tran low find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let core_boost_low = low/supply
let core_settled_low = early/low
let core_pass_low_ns = (pass - edge)*1e9
let drive = v(xcore2.gatep) - v(cmp)
meas tran mid find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let core_boost_mid = mid/supply
let core_settled_mid = early/mid
let core_pass_mid_ns = (pass - edge)*1e9
let drive = v(xcore2.gaten) - v(cmn)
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

let drive = v(ghp) - v(shp)
meas tran high find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let tap0_boost_high = high/supply
let tap0_settled_high = early/high
let tap0_pass_high_ns = (pass - edge)*1e9
let drive = v(ghn) - v(shn)
meas tran low find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let tap0_boost_low = low/supply
let tap0_settled_low = early/low
let tap0_pass_low_ns = (pass - edge)*1e9
let drive = v(gmp) - v(smp)
meas tran mid find drive at=62n
meas tran early find drive at=$&middle
meas tran pass when drive=0 rise=1 from=$&start
let tap0_boost_mid = mid/supply
let tap0_settled_mid = early/mid
let tap0_pass_mid_ns = (pass - edge)*1e9
let drive = v(gmn) - v(smn)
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
* sampling order at the third phase's fall: the bottom-plate gate through 0.4 V, below every
* corner's threshold, against the top gate through the input plus 0.8 V, above it
meas tran fallen when v(ph)=$&half fall=3
let start = fallen - 1e-9
meas tran bottom when v(xcore1.xsamp.bg)=0.4 fall=1 from=$&start
let drive = v(xcore1.gatep) - v(chp)
meas tran top when drive=0.8 fall=1 from=$&start
let core_order_high_ps = (top - bottom)*1e12
let drive = v(xcore1.gaten) - v(chn)
meas tran top when drive=0.8 fall=1 from=$&start
let core_order_low_ps = (top - bottom)*1e12
meas tran bottom when v(xtap1.bg)=0.4 fall=1 from=$&start
let drive = v(ghp) - v(shp)
meas tran top when drive=0.8 fall=1 from=$&start
let tap0_order_high_ps = (top - bottom)*1e12
let drive = v(ghn) - v(shn)
meas tran top when drive=0.8 fall=1 from=$&start
let tap0_order_low_ps = (top - bottom)*1e12
let order_ps = min(min(core_order_high_ps, core_order_low_ps), min(tap0_order_high_ps, tap0_order_low_ps))
echo "core_order_high_ps = $&core_order_high_ps"
echo "core_order_low_ps = $&core_order_low_ps"
echo "tap0_order_high_ps = $&tap0_order_high_ps"
echo "tap0_order_low_ps = $&tap0_order_low_ps"
echo "order_ps = $&order_ps"
.endc

.end
