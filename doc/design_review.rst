Design review
=============

The plan of the channel was reviewed before design work by reading and hand calculation,
without circuit simulation. A second reading of the plan and the specification added
R10 to R12. A review of the first build, with its waveforms, added R13 to R17, a review of
the changed bootstrap rules added R18 to R22, and a review of the drawn core and the corners
added R23 to R35, which led to bottom-plate sampling. Each row gives the failing case, its
severity, the fix and the test or run that covers it. Figures quoted in the last column come from the runs named in the
results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 25 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.98 V a switching CMOS stage overshoots its rail by 10 to 30 mV through its
       gate-drain capacitance. A 100 ps edge into the kit buffer puts about 2.01 V across
       its NMOS, so the stress row could fail on rail-to-rail devices alone.
     - serious
     - The stress bench prints the worst device and terminal pair, with separate maxima
       for boosted and rail-to-rail devices. The phase bridges drive the buffers with
       300 ps edges. A filtered local rail for the drivers is the next step if the rail
       maximum stays above 1.98 V.
     - ``stress`` bench at every corner (vmax_v, vmax_boosted_v, vmax_rail_v): rail
       devices 1.858 V at tt and 2.088 V at ff_hot (run H), where the row is open
   * - R2
     - With discharged taps at power-up, a fast gate rise puts the full boosted gate
       (about 2.7 V) over a 0 V drain. A larger boost, the hold pedestal or a 1.5 Vppd
       input push the gate-drain voltage past 1.98 V.
     - serious
     - An always-on PMOS, 1.5 um long, in series with the pass device limits the gate
       current, so the gate rises at about 1 V/ns at tt and the tap follows it. Cb is sized
       from the measured boost (0.66 to 0.76 over the input range at tt). The switch body
       is the bottom plate of Cb, which is pulled down with the gate at turn-off, so the
       gate never stands more than the Cb voltage above it.
     - ``stress`` bench from discharged taps and outputs: full-scale tone, full-scale
       DC reversal and 1.5 Vppd overload over ten frames; ``boost`` bench for the boost
       and rise rate at every corner
   * - R3
     - A reset release near a falling clock edge can leave the ring with no token or two
       tokens, and a plain ring never recovers.
     - serious
     - The release passes two falling-edge flip-flops. The first stage loads only when no
       other stage holds a token, so the ring returns to one token.
     - ``logic`` bench (logic_bench row): every slot started with zero, all two-token
       pairs and sixteen tokens must hold exactly one within 16 periods (worst seen 15);
       ``tb_tokens`` in ``make test-rtl``
   * - R4
     - ``.noise`` linearizes about an operating point in which Cb is open, so a boosted
       gate sits near vdd - Vth and the switch is off. The integrated noise then reads a
       few uV and passes falsely.
     - serious
     - Each noise state holds the gate-source voltage that a short transient at the same
       corner measures. Every conducting switch's Vgs is printed and the bench fails when
       one lies more than 0.1 V below its measured boost. Each state is also compared
       with the kT/C of its capacitors.
     - ``noise`` bench at every corner: 57.9 uV at tt, 67.2 uV at ff_hot
   * - R5
     - The CI estimate did not fit the 30-minute aim on a small machine. The response
       bench alone was a third of it.
     - serious on 2 cores
     - Whole-channel runs have no settling frames where none is needed (response) and a
       1 ns step limit. The CPU time of each bench is recorded.
     - CPU time per bench and CI wall time in the README
   * - R6
     - One deep n-well ring around both halves makes one body node and shorts inp to inn
       through the body switches.
     - minor
     - Each body potential gets its own p-well and tub.
     - core LVS and the layout fault, not built yet
   * - R7
     - The generator and clock tree need about 45 uW, not 30 uW, and a clock taken
       straight from the source hides about 7 uW.
     - minor
     - 45 uW is allocated to the generator and clock tree. The power bench drives the
       clock through a kit buffer on vdd.
     - ``power`` bench: 79.9 uW at tt, of which 43.1 uW for the generator, its clock tree
       and the clock buffer (run H)
   * - R8
     - The MIM edge term moves C0/C7 by 4.4% at the capacitor corners (-0.6 dB of
       attenuation) and the smaller capacitors raise the ff_hot noise to about 75 uV.
     - minor
     - Both entered in the budgets.
     - ``response`` bench at ss_cold and ff_hot, ``noise`` bench at ff_hot
   * - R9
     - The core SFDR allocation did not reach 70 dB.
     - minor
     - The held-charge error and the even part of the gate-fall timing are each held
       below -73 dB.
     - ``core`` bench with mismatch; ``model`` bench: agreement 1.63 dB at tt (run K)
   * - R10
     - The channel SFDR tone at 1.09375 MHz puts the taps' third harmonic in the
       stopband, where the filter takes 12 dB off it, so the row reads about 11 dB better
       than the in-band SFDR.
     - serious
     - The channel bench uses 468.75 kHz (3/16 of the frame rate). The second and third
       harmonics then land in the passband, in bins 6 and 7 of the 16-point record.
     - ``channel`` bench: 74.5 dB at tt, 80.5 dB at ss_cold, 73.5 dB at ff_hot (run H)
   * - R11
     - The routed generator can delay some phases against others. With 150 ps on taps
       0, 4, 8 and 12 the attenuation drops to about 37 dB while every row passes,
       because the response bench takes ideal edges from the RTL.
     - serious
     - The flow bench extracts each phase's falling-edge delay at the slow and fast
       corners and fails when their spread exceeds 20 ps rms. ``make phase-delays`` writes
       them, with each phase's offset from the corner's mean, into an include that the
       whole-channel fixture applies as a digital delay on each phase's fall.
     - ``flow`` bench: 14.0 ps rms at the slow corner and 7.0 ps at the fast one, with the
       clock tree built from clkbuf_4 cells. ``response`` bench with the offsets applied:
       attenuation 41.4 dB worst at tt and 40.6 dB at ss_cold (run J)
   * - R12
     - Four channels that each synchronize their own reset can start one period apart,
       and a ring that loses its token restarts at its first stage. Either keeps the
       wrong interleaving offset until the next reset.
     - serious
     - A frame-sync input reloads each ring with its slot's phase once per frame. A
       reset synchronizer shared by the four channels belongs to the four-channel top
       level, which is not built yet.
     - Icarus testbench ``tb_interleave``: four instances with a late release, a lost
       token and an extra token, back in step after one sync; shared synchronizer
       listed as pending
   * - R13
     - At ss_cold the mid-size taps distorted when they sampled (tap 3 HD3 -56.6 dBc), because a
       scaled-down bootstrap lost boost and speed against fixed parasitics.
     - serious
     - Every bootstrap has at least half the core's device scale and at least 168 fF of Cb.
       The rise is shaped by a poly resistor and bypassed once risen.
     - ``channel`` bench at every corner (run H): 74.5, 80.5 and 73.5 dB at tt, ss_cold and
       ff_hot; ``make tap-breakdown``: worst tap HD3 -68.3 dBc at ss_cold (design notes)
   * - R14
     - The boost of 0.75 left the pass PMOS with too little drive at ss_cold, and the boost
       fell with the input.
     - serious
     - Cb of 280 fF per 4 um of switch gives a boost of 0.85 to 0.91 that is flat over the
       input. The pass control swings between the plates, so the pass PMOS sees the full Cb
       voltage.
     - ``boost`` bench and its rows (run H): 0.835 to 0.918 for the core and the smallest
       tap, gate past the input within 1.15 ns and 99.85% settled at mid-phase or better.
       The drawn core reaches only 0.63 to 0.72 (design notes, Drawn core drive)
   * - R15
     - At ff_hot the outputs lost about 120 fC per frame when ph15 fell, and the output
       bootstrap's control dipped below ground.
     - serious
     - Two-step turn-off in every bootstrap: the gate returns into the bottom plate while the
       plate is still on the output, then plate and gate go to vss together.
     - ``channel`` bench prints output_cm_v and the steps at the ph15 edge: +0.4 to +0.6 mV
       (run H); the common mode is 0.745 V at tt, an open item
   * - R16
     - Driver first nodes undershoot ground at ff_hot and rail devices exceed 1.98 V.
     - serious
     - The driver's NOR gates and buffers are twice as wide, so the first node drives a
       larger load against the input inverter's Miller capacitance, and the phib buffer
       matches the phi buffer. The filtered local rail has not been tried.
     - ``stress`` bench: rail devices 2.088 V at ff_hot (run H), row open
   * - R17
     - The core schematic held ideal wire capacitors and non-kit well diodes, which LVS
       refuses.
     - serious
     - The core and its sampler carry no ideal element; the other taps get their well
       estimates from a separate subcircuit.
     - ``signoff/core.toml``: LVS match and zero DRC errors; the extracted body well
       carries 32.4 fF to vdd against 12.7 fF from the estimate (first layout, run E); the
       channel's benches still use the core schematic (design notes, Drawn core in the
       channel)
   * - R18
     - Pulling a gate at Vin + a*vdd to ground puts up to 3.16 V across the pass and charger
       devices.
     - serious
     - A MIM kick from the local inverter lifts the pass control, which cuts the pass PMOS and
       turns on the NMOS that returns the gate into the bottom plate. The control is then
       latched on the top plate, so it leaves the vdd rail while the top plate does.
     - ``stress`` bench at every corner; the boosted devices are not yet within 1.93 V
   * - R19
     - The gate pull-down cascode sees 2.7 V while the gate falls from 3.1 V.
     - serious
     - The cascode to vss conducts only in the second step, once the gate is on the plate.
     - ``stress`` bench, worst device printed
   * - R20
     - A series shaping element delays the settled gate behind a falling input.
     - serious
     - The shaping resistor has a PMOS bypass that a small inverter in the boosted domain
       closes once the gate stands about 0.8 V above the plate.
     - ``boost`` bench: lag 15 to 23 ps for the core behind a 0.6 V/ns fall (an
       earlier revision, not rerun for the record)
   * - R21
     - The output bootstraps sent their switches' gate charge to vss.
     - serious
     - The gate charge returns to the output in the first step. The bottom-plate net is still
       large at k = 8.2.
     - ``channel`` bench: output steps +0.4 to +0.6 mV, common mode 0.733 to 0.745 V (run H)
   * - R22
     - The body could return to vss while the switch still conducted.
     - minor
     - The plate leaves the reference only after a poly-resistor and MOS-capacitor delay on
       phib.
     - ``core`` bench: 63.3 dB worst over corners and mismatch on the schematic, 68.0 dB on
       the extracted core (run K)
   * - R23
     - With the extracted core as tap 7, attenuation read 35.3 to 36.2 dB at tt and 19.1 to
       20.8 dB at ss_cold against 38. The drawn core's gate fell 1.1 to 2.7 ns later than
       the schematic taps', and the sampling instant was that slow top-plate turn-off.
     - serious
     - Bottom-plate sampling. Each tap capacitor's bottom plate reaches vss through its own
       NMOS, which opens at the fall of the phase, and the top switch opens later from a
       delayed copy of the phase. The schematic taps carry the drawn core's extracted
       wiring on their boosted nets through sampler ports.
     - ``response`` bench: attenuation, instant_spread, instant_spread_max and open_delay
       rows (runs M, Q and S; instant_spread still open at ss_cold after three attempts,
       design notes); ``boost`` bench: sampling_order row. The channel still simulates the
       core schematic (``signoff/pending``, core_in_channel)
   * - R24
     - At ff, 1.98 V and -40 C the core read 52.4 to 62.1 dB (extracted, three mismatch
       samples) and 60.3 dB on the schematic, from the gate charge returned into the input
       before the switch opened.
     - serious
     - The bottom plates freeze the sample first, so the returned charge reaches the
       shared charge only in the ratio beta.
     - ``make crossings``: schematic core 90.7 to 98.3 dB at ff_cold with three mismatch
       samples at reltol 1e-5 (run M). The drawn core, still with 280 fF of Cb, reads 60.3
       to 72.8 dB there, so the case stays in ``signoff/pending``
   * - R25
     - The kick capacitor drags the local inverter's output outside the rails (2.263 V at
       ff_hot).
     - serious
     - The local inverter's pull-down is a short device, so neither its channel charge at
       turn-off nor the input's slope while tracking pulls the output outside the rails by
       more than 90 mV. Three changes of the kick path itself failed (design notes, Kick path
       during tracking).
     - ``stress`` bench at every corner, row open (``signoff/pending``)
   * - R26
     - phi and phib undershoot by about 0.11 V at ff_hot, and the generator's cells read up
       to 2.227 V across pins.
     - serious for the stress row
     - The drivers' output stages are never smaller than the core's, and the share buffer's
       pull-up is a quarter of its pull-down. The late copy of the phase still dips, and the
       filtered local rail has not been tried.
     - ``stress`` bench; ``signoff/pending`` (stress, generator_stress)
   * - R27
     - The drawn core's boost was 0.73 to 0.79 of vdd, from its boosted-net wiring.
     - serious
     - The schematic taps carry that wiring, scaled with their bootstrap, and their Cb is
       560 fF per 4 um of switch (280 fF left tap 0 at 0.764 at 1.275 V). The drawn core
       keeps 280 fF until it is redrawn against its own wiring.
     - ``boost`` bench: tap 0 boost 0.827 to 0.888 over inputs and corners (run M)
   * - R28
     - Distortion figures at the default tolerance measured the solver as much as the
       circuit.
     - serious
     - The core bench runs at reltol 1e-5 and the model bench at 1e-6 at tt, where the
       core's own solver floor lies near -101 dBc and below -116 dBc. The channel bench was
       checked against trtol 7; its check at reltol 1e-4 did not finish.
     - core bench at tt: 77.7, 81.8, 101.2 and 115.9 dB at reltol 1e-3 to 1e-6; channel
       bench figures in the design notes (Solver tolerance of the channel bench)
   * - R29
     - CI took 30.7 to 55.4 minutes, over half of it in the nine response runs.
     - minor
     - The response deck runs at trtol 7 on the Sparse solver (KLU stalled on it), with a
       50 ps breakpoint grid only where the openings are read and a 4 ns step limit
       elsewhere; the channel configuration takes five run slots more than the machine, so
       that channel and power runs start beside the response runs. The record is not
       shortened: it holds one frame per tap weight and one for the instants, and no shorter
       record was found that measures the same weights (design notes, CI over its time).
     - README's CI time (runs R and T)
   * - R30
     - imd3 is judged on a model with an ideal sharing path.
     - serious
     - Not in this revision: the model's sharing path comes next.
     - ``model`` bench
   * - R31
     - Tap-node loads scaled with the bootstrap put 49% on tap 0.
     - serious
     - Tap-node wiring and the MIM fringe scale with Ci/C7, boosted-net wiring with the
       bootstrap, and every MIM is trimmed by one rule, all in the tap table.
     - tap table test; ``response`` bench (run M)
   * - R32
     - The response steps began while a top switch still conducted, which read as a weight
       error.
     - serious
     - Steps rise and fall where every top switch is open, and the bench fails if a top gate
       stands above its input plus 0.5 V at a step edge. Each tap's tT - tB is printed.
     - ``response`` bench (run M)
   * - R33
     - The shared charge is the top node's, so the top node's own capacitance and the top
       switch's charge count in full.
     - serious
     - Ctp is listed per tap (design notes, Top node and bottom plate capacitance), beta
       weights each tap's top-switch opening in its effective instant, and the top switch
       opens within 1.5 ns of the bottom plate.
     - ``response`` bench: instant_spread, instant_spread_max, open_delay (run M)
   * - R34
     - The bottom-plate switches dip below vss when a tap node is pulled down.
     - serious
     - The bottom-plate switches and nodes are in the stress bench's set and its discharged
       start.
     - ``stress`` bench (run M)
   * - R35
     - The core bench and the model's fit decks read the top-plate sample.
     - serious
     - Both ground the bottom plates 4 ns after the phase falls, read the tap node 6 ns
       later, and fail if a top gate stands more than 0.3 V above its tap node when the
       plates are grounded.
     - ``core`` bench (open_gate_v about -0.46 V at every corner), ``model`` bench (run M)
   * - R36
     - Attenuation and model agreement used the core schematic at tap 7. The drawn core
       turns off late, fails attenuation at ss_cold and trails the model by over 3 dB.
     - serious
     - Redraw the core against its wiring.
     - pending list
