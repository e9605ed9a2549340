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
loads) unless the source says extracted, with the phase generator running in Icarus under
ngspice. The model and the power bench are not built. Each figure names its run, listed below
the table.

| row | figure | limit | corner | source | run |
|---|---|---|---|---|---|
| function_typical | channel SFDR 66.5 dB | at least 62 dB | tt | schematic | C |
| function | channel SFDR 66.5 dB (tt), 69.4 dB (ss_cold), 74.8 dB (ff_hot) | at least 60 dB | all | schematic | C |
| core_sfdr | 64.5 dB worst (ff_hot, mismatch sample 3) | at least 62 dB | all, 3 mismatch samples | schematic | C |
| core_sfdr (drawn core) | 55.7 dB worst (tt, sample 2), missed | at least 62 dB | all, 3 mismatch samples | extracted | E |
| core_sfdr_stretch | 76.4 dB | at least 70 dB (stretch) | tt | schematic | C |
| attenuation | 41.2 dB worst (ff_hot, sample 3) | at least 38 dB | all, 3 mismatch samples | schematic | C |
| bandwidth | -0.29% against 1.7217 MHz | within 5% | tt | schematic | C |
| noise | 57.2 uV (tt), 47.2 uV (ss_cold), 66.7 uV (ff_hot), a `.noise` estimate | at most 120 uV | all | schematic | C |
| stress | 2.111 V (tt), 1.944 V (ss_cold), 2.275 V (ff_hot), missed | at most 1.98 V | all | schematic | C |
| power | analog supply alone 34.0 uW (channel bench); the power bench is not built | at most 150 uW | tt | schematic | C |
| imd3, model_agreement | model not built | | | | |
| logic_bench, logic_reset, flow_* | not built as signoff benches | | | | |

The output common mode, which the ADC must accept, is 0.745 V at tt, 0.733 V at ss_cold and
0.759 V at ff_hot (run C). It sits below the 0.9 V input common mode because each output
bootstrap's bottom-plate net is charged from its output at every sharing phase. The
differential DC gain is just under 0.5.

The drawn core (tap 7 sampler, its driver and the C7 pair) covers 8852 um2 and carries
623 fF of extracted wiring capacitance (run E). Its layout passes DRC in KLayout and Magic
with zero errors and matches its schematic in LVS.

![core layout](doc/core_layout.png)

Runs:

- C: `signoff run signoff/channel.toml` on 2026-12-23 with the circuits of this revision.
- D: `signoff sim signoff/channel.toml boost --corner CORNER` at tt, ss_cold and ff_hot on
  2026-12-23. The boost of the core and the smallest tap lies between 0.886 and 0.892 at tt,
  0.909 and 0.915 at ss_cold and 0.835 and 0.853 at ff_hot, flat over inputs of 0.525, 0.9 and
  1.275 V. At ss_cold the gate passes the input 1.21 ns after the phase edge and is within
  0.1% of its final drive by mid-phase. The core's settled gate lags a 0.6 V/ns fall by
  15 to 22 ps.
- E: `signoff run signoff/core.toml` on 2026-12-23: DRC, LVS and extraction pass, the
  planted layout fault is caught by LVS, and core_sfdr on the extracted core is missed.

`make channel` runs the whole channel at tt and prints nothing until the run ends, about
10 minutes later. `make tap-breakdown` and `make crossings` run benches that CI does not run,
from `bench/extra.toml`.

Rows that are not met, and parts that are not built yet, stand in `signoff/pending` with
their figures and reasons. CI prints that list.

## Blocks

| block | file | ports |
|---|---|---|
| phase generator | `rtl/phase_gen.sv` | clk, rst_n, slot[1:0], sync, ph[15:0] |
| d_cosim wrapper | `rtl/phase_gen_cosim.sv` | in[4:0] = {sync, slot, rst_n, clk}, out[15:0] = ph |
| driver | `circuit/driver.sp` | ph, phi, phib, vdd, vss |
| bootstrap | `circuit/bootstrap.sp` | ref, gate, body, top, phi, phib, vdd, vss |
| sampler | `circuit/sampler.sp` | inp, inn, topp, topn, ph, vdd, vss, bodyp, bodyn, cbp, cbn |
| core | `circuit/core.sp` | inp, inn, topp, topn, ph, vdd, vss |
| share | `circuit/share.sp` | t0p .. t14p, t0n .. t14n, outp, outn, ph14, ph15, vdd, vss |
| channel | `circuit/channel.sp` | inp, inn, outp, outn, ph0 .. ph15, vdd, vss |
| well junctions | `circuit/wells.sp` | isolated p-well and deep n-well diodes |
| tap table | `circuit/taps.sp` | switch width and MIM side of every tap |
| core layout | `layout/core.tcl` | Magic script, written to build/layout/core.gds by `make layout` |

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

On this machine (8 cores) `.ci/run` on a clean clone with an empty HOME took 24.1 minutes of
wall time on 2026-12-23 (1443 s). It ends with SIGNOFF OPEN for both configurations, because
the rows in `signoff/pending` are not met or not built, and prints that list.

## Documents

- `doc/design_review.rst`: review findings with their fixes and the runs that cover them.
- `doc/notes.rst`: design failures met on the way, with cause and fix.
