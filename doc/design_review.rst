Design review
=============

The plan of the channel was reviewed before design work by reading and hand calculation,
without circuit simulation. A second reading of the plan and the specification added
R10 to R12. Each row gives the failing case, its severity, the fix and the test or run
that covers it. Figures quoted in the last column come from the runs named in the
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
     - ``stress`` bench at every corner (vmax_v, vmax_boosted_v, vmax_rail_v): 1.939 V
       at tt, 2.187 V at ff_hot, where the row is open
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
     - Icarus testbench ``tb_tokens``: every slot started with zero, two and sixteen
       tokens must hold exactly one within 16 periods. The full logic bench is not built
       yet.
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
     - power bench, not built yet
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
     - ``core`` bench with mismatch; model agreement, not built yet
   * - R10
     - The channel SFDR tone at 1.09375 MHz puts the taps' third harmonic in the
       stopband, where the filter takes 12 dB off it, so the row reads about 11 dB better
       than the in-band SFDR.
     - serious
     - The channel bench uses 468.75 kHz (3/16 of the frame rate). The second and third
       harmonics then land in the passband, in bins 6 and 7 of the 16-point record.
     - ``channel`` bench: 89.4 dB at tt, 56.2 dB at ss_cold, where the function row
       is open
   * - R11
     - The routed generator can delay some phases against others. With 150 ps on taps
       0, 4, 8 and 12 the attenuation drops to about 37 dB while every row passes,
       because the response bench takes ideal edges from the RTL.
     - serious
     - The flow bench must extract each phase's falling-edge delay at the slow and fast
       corners, fail when their spread exceeds 20 ps rms, and hand the delays to the
       response bench.
     - flow bench, not built yet (listed as pending)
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
