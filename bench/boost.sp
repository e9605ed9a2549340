core bootstrap: boost at both ends of the overload range, gate rise rate

* dc inputs at the 1.5 Vppd limits, one per half, through 1 kOhm
vsp sp vss 1.275
vsn sn vss 0.525
rsp sp inp 1k
rsn sn inn 1k

vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
xbuf clk vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
vdd vdd vss dc {vdd}
vss vss 0 dc 0

xdut inp inn topp topn ph vdd vss core

.control
set num_threads=1
save v(xdut.xsamp.gatep) v(xdut.xsamp.gaten) v(inp) v(inn) v(vdd)
tran 10p 100n 0 20p
let supply = mean(v(vdd))

* settled gate 0.5 ns before the third phase ends
let drivep = v(xdut.xsamp.gatep) - v(inp)
let driven = v(xdut.xsamp.gaten) - v(inn)
meas tran highdrive find drivep at=62n
meas tran lowdrive find driven at=62n
let boost_high = highdrive/supply
let boost_low = lowdrive/supply
echo "boost_high = $&boost_high"
echo "boost_low = $&boost_low"

* rise from 1 V to 2 V of the high-input gate
meas tran lower when v(xdut.xsamp.gatep)=1.0 rise=3
meas tran upper when v(xdut.xsamp.gatep)=2.0 rise=3
let rise_v_per_ns = 1e-9/(upper - lower)
echo "rise_v_per_ns = $&rise_v_per_ns"
.endc

.end
