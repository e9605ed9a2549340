phase_gen d_cosim smoke test

* 40 MHz clock with 100 ps edges, reset released at 60 ns, slot 1, frame sync low
vclk clk 0 pulse(0 1.8 0 100p 100p 12.4n 25n)
vrst rst_n 0 pwl(0 0 60n 0 60.1n 1.8)
vsync sync 0 0
vslot1 slot1 0 0
vslot0 slot0 0 1.8

* The input bridge has a single threshold at vdd/2 to keep every input known,
* because a 1 -> X -> 0 sequence is two falling edges to the generator.
aadc [sync slot1 slot0 rst_n clk] [sync_d slot1_d slot0_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* generator under icarus, path relative to the project root
agen [sync_d slot1_d slot0_d rst_n_d clk_d]
+ [ph15_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d
+  ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d] phase_gen
.model phase_gen d_cosim simulation="ivlng" sim_args=["build/rtl/phase_gen_cosim.vvp"] delay=10p

adac [ph15_d ph14_d ph13_d ph12_d ph11_d ph10_d ph9_d ph8_d
+     ph7_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d]
+    [ph15 ph14 ph13 ph12 ph11 ph10 ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ input_load=1e-15 t_rise=100p t_fall=100p

.control
set num_threads=1
tran 10p 1u

* phases seen and the first one to pulse
let seen = 0
let first = -1
let tfirst = 1
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran phmax max v(ph$i)
  if phmax > 0.9
    let seen = seen + 1
    meas tran trise when v(ph$i)=0.9 rise=1
    if trise < tfirst
      let tfirst = trise
      let first = $i
    end
  end
end

* ph0 period
let period_ns = 0
meas tran t0a when v(ph0)=0.9 rise=1
meas tran t0b when v(ph0)=0.9 rise=2
let period_ns = (t0b - t0a) * 1e9

* overlap
let total = v(ph0) + v(ph1) + v(ph2) + v(ph3) + v(ph4) + v(ph5) + v(ph6) + v(ph7)
+ + v(ph8) + v(ph9) + v(ph10) + v(ph11) + v(ph12) + v(ph13) + v(ph14) + v(ph15)
meas tran totmax max total
let overlap = 0
if totmax > 2.7
  let overlap = 1
end

echo phases_seen = $&seen
echo first_phase = $&first
echo ph0_period_ns = $&period_ns
echo overlap = $&overlap

* slot 1 loads ph12 and the token returns every 16 periods
if seen = 16 and first = 12 and abs(period_ns - 400) < 0.01 and overlap = 0
  echo PASS cosim_smoke: phases_seen 16 first_phase 12 ph0_period_ns 400 overlap 0
else
  echo FAIL cosim_smoke: expected phases_seen 16 first_phase 12 ph0_period_ns 400 overlap 0
end
quit
.endc
.end
