* whole-channel fixture

* KLU takes the same time steps as the default solver in less than half the time here
.option klu

* supplies: the interface buffers have their own source, so the channel's current is read alone
vdd vdd vss dc {vdd}
vddif vddif vss dc {vdd}
vss vss 0 dc 0

* 40 MHz clock with 100 ps edges, reset released at 60 ns, slot 0, frame sync low
vclk clk vss dc 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vrst rst_n vss dc 0 pwl(0 0 60n 0 60.1n {vdd})
vsync sync vss dc 0
vslot1 slot1 vss dc 0
vslot0 slot0 vss dc 0

* generator under icarus: in = {sync, slot, rst_n, clk}, out = ph15..ph0
aadc [sync slot1 slot0 rst_n clk] [sync_d slot1_d slot0_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
agen [sync_d slot1_d slot0_d rst_n_d clk_d] [ph15_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d] phase_gen
.model phase_gen d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_gen_cosim.vvp"] delay=10p

* each phase falls as late against the others as in the routed generator
.include $ROOT/bench/phase_delays.inc

* bridge edges of 300 ps keep the buffers' miller overshoot small
adac [ph15_s ph14_s ph13_s ph12_s ph11_s ph10_s ph9_s ph8_s ph7_s ph6_s ph5_s ph4_s ph3_s ph2_s ph1_s ph0_s] [ph15_a ph14_a ph13_a ph12_a ph11_a ph10_a ph9_a ph8_a ph7_a ph6_a ph5_a ph4_a ph3_a ph2_a ph1_a ph0_a] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=300p t_fall=300p

* kit buffers as transistors drive the phase inputs
xbuf0 ph0_a vss vss vddif vddif ph0 sky130_fd_sc_hd__buf_2
xbuf1 ph1_a vss vss vddif vddif ph1 sky130_fd_sc_hd__buf_2
xbuf2 ph2_a vss vss vddif vddif ph2 sky130_fd_sc_hd__buf_2
xbuf3 ph3_a vss vss vddif vddif ph3 sky130_fd_sc_hd__buf_2
xbuf4 ph4_a vss vss vddif vddif ph4 sky130_fd_sc_hd__buf_2
xbuf5 ph5_a vss vss vddif vddif ph5 sky130_fd_sc_hd__buf_2
xbuf6 ph6_a vss vss vddif vddif ph6 sky130_fd_sc_hd__buf_2
xbuf7 ph7_a vss vss vddif vddif ph7 sky130_fd_sc_hd__buf_2
xbuf8 ph8_a vss vss vddif vddif ph8 sky130_fd_sc_hd__buf_2
xbuf9 ph9_a vss vss vddif vddif ph9 sky130_fd_sc_hd__buf_2
xbuf10 ph10_a vss vss vddif vddif ph10 sky130_fd_sc_hd__buf_2
xbuf11 ph11_a vss vss vddif vddif ph11 sky130_fd_sc_hd__buf_2
xbuf12 ph12_a vss vss vddif vddif ph12 sky130_fd_sc_hd__buf_2
xbuf13 ph13_a vss vss vddif vddif ph13 sky130_fd_sc_hd__buf_2
xbuf14 ph14_a vss vss vddif vddif ph14 sky130_fd_sc_hd__buf_2
xbuf15 ph15_a vss vss vddif vddif ph15 sky130_fd_sc_hd__buf_2

xdut inp inn outp outn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 vdd vss channel

* adc load: one kit mim of 1998.4 fF per side, 31.46 um square
xcadcp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46
xcadcn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.46 l=31.46
