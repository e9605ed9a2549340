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
The sample is frozen first at the tap capacitors' bottom plates: each bottom plate reaches
vss through its own NMOS, which opens at the phase's fall, and the bootstrapped switch on the
top plate opens some 0.5 to 1.5 ns later from a delayed copy of the phase. The bottom plates
are on vss again while the outputs share, and are released about 3.5 ns after phase 15 falls,
once the output switches have opened.
In phase 14 the reset switch shorts the two outputs, and in phase 15 the fifteen taps of
each side are connected to that side's output, where the ADC capacitor CADC (1998.4 fF) takes
part in the sharing. The differential output is then sum(Ci * Vin(ti)) / (CFIR + CADC + Cout),
a DC gain well below 0.5, since Cout, the capacitance that each output charges at every
sharing phase, is not small against CADC.

## Results

Figures come from the schematic (transistors, kit models, junction areas and estimated wire
loads) unless the source says extracted or model, with the phase generator running in Icarus
under ngspice. Each figure names its run, listed below the table. The datasheet
(`doc/datasheet.rst`) has the same table with the curves.

| row | figure | limit | corner | source | run |
|---|---|---|---|---|---|
| function_typical | channel SFDR 81.5 dB | at least 62 dB | tt | schematic | V |
| function | 81.5 dB (tt), 74.2 dB (ss_cold), 75.1 dB (ff_hot) | at least 60 dB | all | schematic | V |
| core_sfdr (channel) | 90.7 to 92.0 dB (tt), 102.5 to 104.9 dB (ss_cold), 91.0 to 91.4 dB (ff_hot), three mismatch samples, reltol 1e-5 | at least 62 dB | all | schematic | V |
| core_sfdr (drawn core) | 87.3 to 89.0 dB (tt), 92.5 to 112.7 dB (ff_hot), three mismatch samples, reltol 1e-5; no figure at ss_cold, where the top gate still stands 0.79 to 0.88 V above the tap when the plates are grounded; missed | at least 62 dB | all | extracted | V |
| core_sfdr_stretch | 98.4 dB at reltol 1e-5 | at least 70 dB (stretch) | tt | schematic | V |
| attenuation | 40.60 to 41.79 dB (tt), 38.99 to 42.04 dB (ss_cold), 40.23 to 41.09 dB (ff_hot), three mismatch samples, trtol 7, with the core schematic at tap 7. With the drawn core at tap 7 the row fails at ss_cold | at least 38 dB | all, 3 mismatch samples | schematic | V |
| bandwidth | -0.655% against 1.7217 MHz | within 5% | tt | schematic | V |
| noise | 57.1 uV (tt), 47.1 uV (ss_cold), 66.8 uV (ff_hot), a `.noise` estimate | at most 120 uV | all | schematic | V |
| stress | 2.1519 V (ff_hot), 2.0349 V (tt), 1.9475 V (ss_cold); missed | at most 1.98 V | all | schematic | V |
| power | 95.6 uW with the routed generator's cells and clock buffer; analog part 49.0 uW from the channel bench | at most 150 uW | tt | schematic, routed generator cells | V |
| imd3 | 84.2 dBc (tt), 78.8 dBc (ss_cold), 86.7 dBc (ff_hot) | at least 60 dBc | all | model | V |
| model_agreement | 2.82 dB (model 95.7 dB, core 92.8 dB) against the core schematic. The drawn core reads 87.3 to 89.0 dB at tt (run V), more than 3 dB below the model | at most 3 dB | tt | model against schematic | V |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | | Icarus | V |
| flow_setup, flow_hold, flow_route | 5.724 ns, 0.164 ns, 0 violations | at least 0, at least 0, 0 | ss and ff libraries, 5% derate | routed | V |
| boost rows (own) | core 0.828 to 0.913, tap 0 0.815 to 0.894; pass within 1.22 ns; 99.97% settled at mid-phase or better | 0.8 to 0.95, 2 ns, 1% | all | schematic | V |
| sampling_order (own) | 374 ps (tt), 527 ps (ss_cold), 313 ps (ff_hot) | at least 300 ps | all | schematic | V |
| instant_spread, instant_spread_max (own) | 25.22 to 26.54 and 56.19 to 67.97 ps (tt), 29.98 to 34.10 and 59.84 to 97.16 ps (ss_cold), 22.93 to 24.86 and 50.17 to 53.66 ps (ff_hot), three mismatch samples; rms missed at ss_cold | at most 30 and 100 ps | all, 3 mismatch samples | schematic | V |
| open_delay (own) | 0.835 to 0.951 ns (tt), 1.123 to 1.291 ns (ss_cold), 0.674 to 0.763 ns (ff_hot), three mismatch samples | at most 1.5 ns | all, 3 mismatch samples | schematic | V |
| output_cm (own, stretch) | 0.762 V (tt), 0.746 V (ss_cold), 0.781 V (ff_hot) | none | all | schematic | V |
| stress_boosted (own, stretch) | 2.1519 V (ff_hot), 2.0349 V (tt), 1.9475 V (ss_cold) | 1.93 V, the architecture's budget | all | schematic | V |

The output common mode, which the ADC must accept, is 0.762 V at tt, 0.746 V at ss_cold and
0.781 V at ff_hot (run V). It sits below the 0.9 V input common mode because each output
bootstrap's bottom-plate net is charged from its output at every sharing phase. The outputs
step by 3.60 to 3.64 mV (tt), 5.71 to 5.75 mV (ss_cold) and 3.43 to 3.49 mV (ff_hot) as the
ph15 switches open (run V), in common mode; they stepped by 0.74 to 1.08 mV in run T, before
the short inverter pull-down and the slower share rise. The differential DC gain is
well below 0.5, since Cout, the capacitance that each output charges at every sharing
phase, is not small against CADC.

The drawn core (tap 7 sampler with its bottom-plate switches and their gate driver, its phase
driver and the C7 pair) covers 8638.7 um2 and carries 714.2 fF of extracted wiring
capacitance (run S; 8461.2 um2 and 702.0 fF before the taps' 2 um hold and 0.4 um pull-up
were drawn). Its layout passes DRC in KLayout and Magic with zero errors and matches
its schematic in LVS. Its C7 MIM is trimmed to 10.43 um a side, so that with the 19.5 fF of
its drawn top plate it holds C7. The channel's benches still simulate the core's schematic
with that plate as an estimated load, because the drawn core keeps 280 fF of Cb while the
wired taps need 560 fF (see `signoff/pending` and the design notes).

![core layout](doc/core_layout.png)

Runs:

- E: `signoff run signoff/core.toml` on 2026-12-23 with the first core layout: DRC, LVS and
  extraction pass, the planted MIM fault is caught by LVS, and core_sfdr is met on the
  extracted core at every corner with mismatch. The design review quotes figures from it.
- H: `.ci/run` on a clean clone with an empty HOME, 2026-12-23, on an earlier revision of
  the circuits (first core layout, untrimmed C7, no routed phase offsets). The design review
  quotes figures from it.
- I: `signoff sim signoff/channel.toml core --corner C` at tt, ss_cold and ff_hot, and
  `signoff sim signoff/channel.toml model --corner tt`, on the revision after H, with the
  first core layout and the earlier model fit. The design review quotes figures from it.
- J: `signoff run signoff/core.toml`, `signoff sim` of single benches (response with the
  routed phase offsets, model at every corner, boost on the extracted core, core at the
  crossings) and one run of the channel configuration with the extracted core as tap 7,
  stopped after its response, core and noise benches, on the working revisions of
  2026-12-23 (design notes).
- K: `.ci/run` on a clean clone with an empty HOME, 2026-12-23, on the revision before the
  documents were brought up to date. Tests passed, `signoff run` ended SIGNOFF OPEN for the
  channel (22 of 23 rows met, stress open, all four planted faults caught) and SIGNOFF PASS
  for the core (DRC, LVS, extraction, core_sfdr, the MIM fault caught by LVS). It took
  2425 s (40.4 minutes) on 8 cores, beside two other ngspice runs of the power deck.
- L: `.ci/run` again on a clean clone with an empty HOME, on the revision after K's documents
  and plots, with the same verdicts and figures, in 1841 s (30.7 minutes) on an idle machine.
- N: `.ci/run` on a clean clone with an empty HOME, started on revision df588c3 (before the
  model's tolerance off tt, the side-by-side configurations and the last documents); its
  response runs with mismatch are quoted in `signoff/pending`, and it had not ended when
  this revision was committed. The same revisions then ran in CI on landing for 6383 s and
  failed on two items that now stand in `signoff/pending` or are mended: the extracted core's
  core_sfdr at ss_cold and the Cb fault's model run at ss_cold (design notes).
- M: `signoff sim` of single benches on the working revisions of 2026-12-24 with bottom-plate
  sampling: channel at tt, response at tt and ss_cold, core, boost and model at every corner,
  noise at every corner, `make crossings`, `make tap-breakdown` at tt, and `signoff run
  signoff/core.toml` (design notes). Mismatch samples were run only where the row says so.
- O: `signoff sim` of single benches on the working revisions of 2026-12-24: the response
  bench with its 20 ps grid at ss_cold on two mismatch samples, turn-off decks of single
  samplers at tt, ss_cold and ff_hot, the boost bench at every corner, the core configuration's
  core bench with mismatch, and the model at ss_cold on a copy with the Cb fault (design
  notes). `.ci/run` was not run on this revision: a run started on a clean clone was stopped
  after a minute for lack of time in the session.

- P: `signoff sim` of copies of single benches on the working revisions of 2026-12-24
  (second session that day): the response deck's first microsecond at tt with other solver
  settings and clocks, its first frame at ss_cold with breakpoint grids of 20, 50 and 100 ps,
  and the boost bench with the core given the taps' bottom-plate pull-up (design notes, CI
  over its time and Second attempt on the sampling instants).
- Q: `make check` in the working folder (not a clean clone) on revision 27c6dfe, the taps'
  second attempt on the sampling instants with the response bench's 50 ps grid and its 1 ns
  step limit. The channel configuration ran with ten cores: its benches took 5499 s, ending
  SIGNOFF FAIL only on rows now in `signoff/pending`, on the open-delay row that it met and
  that has left the list, and on the n-well fault's patch, which no longer applied to the
  changed bootstrap and has been remade. The drawn core ended SIGNOFF OPEN.

- R: `.ci/run` on a clean clone with an empty HOME of revision 23feb69, 2026-12-24, on 8 cores
  with nothing else running: tests passed, SIGNOFF OPEN for the channel (spec 5848 s, faults
  543 s; only rows in `signoff/pending` open) and for the drawn core; 6446 s in all (107
  minutes, 730 CPU minutes). The response runs took 58 to 72 minutes each beside twelve
  others; the instant rows read 93.77 ps rms and 339.36 ps at ss_cold sample 1 with the 4 ns
  step limit, against 93.89 and 339.87 ps in run Q.
- S: on 2026-12-25, the core drawn with the taps' 2 um control hold and 0.4 um bottom-plate
  nor pull-up: `signoff run signoff/core.toml --only drc,lvs,pex`, `signoff sim` of single
  benches with mismatch (response, core and model at every corner, boost at every corner,
  the drawn core's core bench at every corner), the core bench on copies of the core cell at
  ss_cold, the n-well fault's core runs on a patched copy, `make tap-breakdown` at ss_cold
  and ff_hot on revision cf3950a, the channel bench at reltol 1e-4 at tt, and the response
  deck's first microsecond at tt on copies (design notes: Third attempt on the sampling
  instants, Per-tap breakdown with bottom-plate sampling, CI over its time, Channel bench
  tolerance).
- T: `.ci/run` on a clean clone with an empty HOME of revision 900f0e8, 2026-12-25, on 8
  cores with nothing else running: tests passed, SIGNOFF OPEN for the channel (spec 6176 s,
  faults 653 s; only rows in `signoff/pending` open; four of five faults caught, the n-well
  fault a listed miss) and for the drawn core (DRC, LVS and extraction pass, the MIM fault
  caught, core_sfdr open at ss_cold); 6885 s in all. The figures of every single-bench run
  of S that it repeats (response, core, model and boost benches, the drawn core's core bench) came out the same.
- U: on 2026-12-25 (later session), `signoff sim` of single benches on the working revisions
  with the short inverter pull-down: stress at ff_hot, response with mismatch at every
  corner, boost at every corner, model at tt, the drawn core's core bench at tt and ss_cold,
  the n-well fault's core runs on a patched copy at every corner, copies of the boost bench
  with every transistor's stress probed, waveforms of the stress deck, and `make
  generator-stress` on revision 1e0cb20 (design notes: Kick path during tracking, Generator
  cells with routed wiring).
- V: `.ci/run` on a clean clone with an empty HOME of revision 9e91856, 2026-12-25, on 8
  cores with nothing else running: tests passed, SIGNOFF OPEN
  for the channel (only rows in `signoff/pending` open; four of five faults caught, the n-well
  fault a listed miss) and for the drawn core (DRC, LVS and extraction pass, the MIM fault
  caught, core_sfdr open at ss_cold); 2470 s in all. Its response, boost, model and drawn-core
  figures repeat those of the same benches in U.

`make channel` runs the whole channel at tt and prints nothing until the run ends, about
46 minutes later on this machine beside four other simulations. `make tap-breakdown`, `make crossings`, `make
model-sweep`, `make generator-stress` and `make plots` run benches and scripts that CI does not run; their results are
in the design notes.

Rows that are not met, and parts that are not built yet, stand in `signoff/pending` with
their figures and reasons. CI prints that list.

## Blocks

| block | file | ports |
|---|---|---|
| phase generator | `rtl/phase_gen.sv` | clk, rst_n, slot[1:0], sync, ph[15:0] |
| d_cosim wrapper | `rtl/phase_gen_cosim.sv` | in[4:0] = {sync, slot, rst_n, clk}, out[15:0] = ph |
| driver | `circuit/driver.sp` | ph, phi, phib, vdd, vss |
| bootstrap | `circuit/bootstrap.sp` | ref, gate, body, top, mid, ctl, phi, phib, vdd, vss |
| sampler | `circuit/sampler.sp` | inp, inn, topp, topn, botp, botn, ph, share, vdd, vss, and the boosted nets gatep, gaten, cbp, cbn, midp, midn, ctlp, ctln, bodyp, bodyn |
| core | `circuit/core.sp` | inp, inn, topp, topn, ph, share, vdd, vss |
| share | `circuit/share.sp` | t0p .. t14p, t0n .. t14n, outp, outn, ph14, ph15, share, vdd, vss |
| channel | `circuit/channel.sp` | inp, inn, outp, outn, ph0 .. ph15, vdd, vss |
| well junctions | `circuit/wells.sp` | isolated p-well and deep n-well diodes |
| tap table | `circuit/taps.sp` | switch width, capacitance and MIM side of every tap, and the estimated loads of a schematic tap |
| core layout | `layout/core.tcl` | Magic script, written to build/layout/core.gds by `make layout` |
| channel model | `model/channel_model.sv` | ph[15:0], real vinp, vinn, voutp, voutn; parameter file from the model bench |
| model fit | `model/` | the model bench, its fit, its block deck and testbench, and the amplitude sweep |
| generator flow | `flow/` | ORFS configuration, constraints, timing script and the flow bench of the phase generator (sky130hd) |

The phase generator is a self-correcting one-hot ring that advances on the falling clock
edge. Each phase is its ring stage gated with the high half of the clock. The reset release
is synchronized by two falling-edge flip-flops, and `slot` picks the first phase after
reset (slot s starts at phase (16 - 4s) mod 16). A high `sync` on a falling edge reloads the
ring with its slot's phase, which keeps four channels in step.

## Benches

The decks and their post scripts are in `bench/`, the model's fit and testbench in `model/`,
the logic testbenches beside the other RTL tests in `tests/rtl/`, and the flow bench in `flow/`.

| bench | deck | figures |
|---|---|---|
| core | `bench/core.sp` | sfdr_db: tap 7 as a track and hold at 40 MS/s, 0.9375 MHz at 1.2 Vppd, 128 samples |
| channel | `bench/channel.sp` | sfdr_db: 16 decimated outputs of a 468.75 kHz tone at 1.2 Vppd after two settling frames; power_uw: analog supply |
| stress | `bench/stress.sp` | vmax_v, vmax_boosted_v, vmax_rail_v and the worst device, from discharged taps and outputs through full-scale, reversal and 1.5 Vppd overload inputs |
| response | `bench/response.sp` | atten_db, bw_error_pct: one step per frame on each tap in turn, weights and measured sampling instants |
| noise | `bench/noise.sp` | vn_uvrms: `.noise` in each tracking, reset and sharing state, with the gates held at the boost measured by a transient |
| boost | `bench/boost.sp` | boost, pass time and settled fraction of the core's and the smallest tap's gate at 0.525, 0.9 and 1.275 V, and the lag behind a falling input |
| power | `bench/power.sp` | total_uw: the whole channel with the routed generator's kit cells (`bench/phase_gen_cells.sp`, written by `make phase-cells`) and a kit clock buffer, two frames |
| model | `model/model.py` | fits the model's parameters from block runs at the corner, then imd3_dbc, sfdr_single_db, sfdr_core_db and sfdr_agreement_db |
| logic | `tests/rtl/logic.sh` | failures of the self-checking generator and model testbench, unknown_outputs after reset (Icarus) |
| flow | `flow/flow.py` | the stock ORFS flow of the generator, then setup_slack_ns, hold_slack_ns, route_violations, the clock-gate margins and the phase-fall spread at the slow and fast corners |

Every whole-channel bench drives the channel from the generator through dac bridges with
300 ps edges and kit buffers (`sky130_fd_sc_hd__buf_2`) simulated as transistors. Each phase
falls late against the others by its offset in the routed generator (`bench/phase_delays.inc`,
written by `make phase-delays`), the slow set below 1.7 V, the fast set above 1.9 V and
their mean at tt. Inputs come
through 1 kOhm per side and each output is loaded by a kit MIM capacitor equal to CADC. The
measurements (`bench/measure.py` and the `post_*.py` scripts) have their own tests in
`tests/test_measure.py`. The noise figure is a `.noise` estimate of the sampled kT/C, since
ngspice devices are silent in transient.

## Tools and commands

The project needs `signoff`, the sign-off command installed on this machine, as well as
ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, GNU make and Python 3 with NumPy and pytest.
KLayout draws the layout picture, and Matplotlib (installed by `make plots` into its own
environment) draws the datasheet's curves. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off.

Run the whole channel at the typical corner and print its figures:

    make channel

Run the tests, then `signoff run` on every configuration in `signoff/` (`.ci/run` installs
what this needs and calls it):

    make check

`make check` runs the channel's and the drawn core's configurations side by side. CI's
limit is 7200 s; the landing after run R took 6664 s. In run T (`.ci/run` on a clean clone,
8 cores, nothing else running) the whole run took 6885 s: the channel configuration's
benches 6176 s and its faults 653 s, with the drawn core's configuration (1897 s of benches on
two slots) beside it. The ten response runs (trtol 7) took 67 to 72 minutes each, and the
three slots beside them carried the noise and model runs, then the power run and the tt and
ss_cold channel runs (57 to 60 minutes each); the ff_hot channel run found a slot only
when the first response run ended, at 67 minutes, and ended at 103, after the three stress
runs (27 to 29 minutes, from 67 to 71). The machine's own work is about 650 core minutes,
over half of it in the response runs, so the aim of 30 minutes is far off. Since run T the
channel configuration takes six slots more than the machine has cores and the drawn core one,
so that a fourth lane starts the ff_hot channel run beside the response runs; that change has
been through run V (`.ci/run` on a clean clone of 9e91856, 8 cores, nothing else
running), which took 2470 s in all: the channel configuration's benches 2106 s and its
faults 334 s. Its response runs took about 25 minutes each, as the single-bench response
runs of run U did with the short inverter pull-down; why they are so much shorter than in
run T has not been separated. Each whole-channel run holds 1.2 to 1.9 GB, so about
fifteen at once is what this machine's 23 GB carries, and shortening the response record
without measuring less was not found (design notes, CI over its time).
CI ends with SIGNOFF OPEN when only the rows in `signoff/pending` fail, and prints that list.

## Documents

- `doc/design_review.rst`: review findings with their fixes and the runs that cover them.
- `doc/datasheet.rst`: pins, operating conditions, every row with its figure, power, area
  and the main curves.
- `doc/notes.rst`: design failures met on the way, with cause and fix.
