# FIR sampler channel

One channel of a passive charge-sharing FIR anti-aliasing sampler for the receive baseband
of a low-power radio, at transistor level on SKY130. The channel samples a differential
input on fifteen tap capacitor pairs in turn, one per period of the 40 MHz clock, and then
shares their charge with the ADC's capacitor. That gives one filtered sample per 400 ns
frame with a 15-tap response (-3 dB at 1.72 MHz, about 43 dB of rejection from 9 to 11 MHz).
Four channels, offset by four clock periods, feed a 10 MS/s SAR ADC. Every sampling switch
is an NMOS switch bootstrapped from the 1.8 V core supply, so no boosted rail or
thick-oxide device is needed. The filter principle and its coefficient set, scaled here by
eight, come from P. Harpe, "A Compact 10b SAR ADC with Unit-Length Capacitors and a Passive
FIR Filter", Section III.

```
                 1 kOhm
 source p/n ----/\/\---+----------------+-----------------------------+
                       |                |                             |
                 +-----v------+   +-----v------+           +-----v------+
                 | sampler 0  |   | sampler 1  |   . . .   | sampler 14 |   tap 7 is the core
                 | C0 pair    |   | C1 pair    |           | C14 pair   |
                 +-----+------+   +-----+------+           +-----+------+
                       | t0p/t0n        | t1p/t1n                | t14p/t14n
                 +-----v----------------v------------------------v------+
                 |  share: 15 output switches per side, reset switch    |
                 +-------------------------+----------------------------+
                                           | outp/outn
                                           +----||---- CADC per side (ADC)
 clk, rst_n, slot, sync --> phase_gen --> ph0 .. ph15 (ph0..ph14 to the samplers, ph14/ph15 to share)
```

In phase i (0 to 14) tap i tracks the input and holds it at the falling edge of its phase.
In phase 14 the reset switch shorts the two outputs, and in phase 15 the fifteen taps of
each side are connected to that side's output, where the ADC capacitor CADC (1998.4 fF) takes
part in the sharing. The differential output is then sum(Ci * Vin(ti)) / (CFIR + CADC + Cout),
a DC gain just under 0.5.

## Results

Figures from the schematic (transistors, kit models, junction areas and estimated wire
loads), with the phase generator running in Icarus under ngspice. No block is drawn yet, and
the model and the power bench are not built. Each figure names its run, which is listed
below the table.

| row | figure | limit | corner | source | run |
|---|---|---|---|---|---|
| function_typical | channel SFDR 89.4 dB | at least 62 dB | tt | schematic | A |
| function | channel SFDR 56.2 dB (ss_cold), 69.1 dB (ff_hot) | at least 60 dB | all | schematic | A, missed at ss_cold |
| core_sfdr | core SFDR 77.8 dB worst (ss_cold, mismatch sample 1), 81.6 dB worst at tt | at least 62 dB | all, 3 mismatch samples | schematic | A |
| core_sfdr_stretch | core SFDR 96.1 dB | at least 70 dB (stretch) | tt | schematic | A |
| attenuation | 41.8 dB worst (tt, sample 1), 43.3 dB at ss_cold, 42.4 dB at ff_hot | at least 38 dB | all, 3 mismatch samples | schematic | A |
| bandwidth | -0.30% against 1.7217 MHz | within 5% | tt | schematic | A |
| noise | 57.9 uV (tt), 48.2 uV (ss_cold), 67.2 uV (ff_hot), a `.noise` estimate | at most 120 uV | all | schematic | A |
| stress | 1.939 V (tt), 1.772 V (ss_cold), 2.187 V (ff_hot) | at most 1.98 V | all | schematic | A, missed at ff_hot |
| power | analog supply alone 11.9 uW (channel bench); the power bench is not built | at most 150 uW | tt | schematic | A |
| imd3, model_agreement | model not built | | | | |
| logic_bench, logic_reset, flow_* | not built as signoff benches | | | | |

Runs:

- A: `signoff run signoff/channel.toml` on 2026-12-23, 18.6 minutes of wall time on 8 cores
  (127 CPU minutes). Its mean time per run, one ngspice thread each: channel 9.6 minutes,
  response 8.0, stress 5.9, noise 0.3 and core 0.2.
- B: `signoff sim signoff/channel.toml boost --corner CORNER` at tt, ss_cold and ff_hot on
  2026-12-23. The core bootstrap's boost at the 0.525 V and 1.275 V inputs is 0.756 and 0.657
  at tt, 0.767 and 0.534 at ss_cold, and 0.694 and 0.574 at ff_hot. Its gate rises at
  0.97 V/ns at tt, 0.30 V/ns at ss_cold and 1.04 V/ns at ff_hot.

Rows that are not met, and parts that are not built yet, stand in `signoff/pending` with
their figures and reasons. CI prints that list.

## Blocks

| block | file | ports |
|---|---|---|
| phase generator | `rtl/phase_gen.sv` | clk, rst_n, slot[1:0], sync, ph[15:0] |
| d_cosim wrapper | `rtl/phase_gen_cosim.sv` | in[4:0] = {sync, slot, rst_n, clk}, out[15:0] = ph |
| driver | `circuit/driver.sp` | ph, phi, phib, vdd, vss |
| bootstrap | `circuit/bootstrap.sp` | ref, gate, body, phi, phib, vdd, vss |
| sampler | `circuit/sampler.sp` | inp, inn, topp, topn, ph, vdd, vss |
| core | `circuit/core.sp` | inp, inn, topp, topn, ph, vdd, vss |
| share | `circuit/share.sp` | t0p .. t14p, t0n .. t14n, outp, outn, ph14, ph15, vdd, vss |
| channel | `circuit/channel.sp` | inp, inn, outp, outn, ph0 .. ph15, vdd, vss |
| well junctions | `circuit/wells.sp` | isolated p-well and deep n-well diodes |

The phase generator is a self-correcting one-hot ring that advances on the falling clock
edge. Each phase is its ring stage gated with the high half of the clock. The reset release
is synchronized by two falling-edge flip-flops, and `slot` picks the first phase after
reset (slot s starts at phase (16 - 4s) mod 16). A high `sync` on a falling edge reloads the
ring with its slot's phase, which keeps four channels in step.

## Benches

| bench | deck | figures |
|---|---|---|
| core | `bench/core.sp` | sfdr_db: tap 7 as a track and hold at 40 MS/s, 0.9375 MHz at 1.2 Vppd, 128 samples |
| channel | `bench/channel.sp` | sfdr_db: 16 decimated outputs of a 468.75 kHz tone at 1.2 Vppd after two settling frames; power_uw: analog supply |
| stress | `bench/stress.sp` | vmax_v, vmax_boosted_v, vmax_rail_v and the worst device, from discharged taps and outputs through full-scale, reversal and 1.5 Vppd overload inputs |
| response | `bench/response.sp` | atten_db, bw_error_pct: one step per frame on each tap in turn, weights and measured sampling instants |
| noise | `bench/noise.sp` | vn_uvrms: `.noise` in each tracking, reset and sharing state, with the gates held at the boost measured by a transient |

Every whole-channel bench drives the channel from the generator through dac bridges with
300 ps edges and kit buffers (`sky130_fd_sc_hd__buf_2`) simulated as transistors. Inputs come
through 1 kOhm per side and each output is loaded by a kit MIM capacitor equal to CADC. The
measurements (`bench/measure.py` and the `post_*.py` scripts) have their own tests in
`tests/test_measure.py`. The noise figure is a `.noise` estimate of the sampled kT/C, since
ngspice devices are silent in transient.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, as well as
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, GNU make and Python 3 with NumPy and
pytest. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.

Run the whole channel at the typical corner and print its figures:

    make channel

Run the tests, then `signoff run` on every configuration in `signoff/` (`.ci/run` installs
what this needs and calls it):

    make check

On this machine (8 cores) `.ci/run` on a clean clone with an empty HOME took 23.1 and 23.7
minutes of wall time in two runs on 2026-12-23, about 163 CPU minutes each. It ends with
SIGNOFF OPEN, because the rows in `signoff/pending` are not met or not built, and prints that
list.

## Documents

- `doc/design_review.rst`: review findings with their fixes and the runs that cover them.
- `doc/notes.rst`: design failures met on the way, with cause and fix.
