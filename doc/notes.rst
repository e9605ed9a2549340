Design notes
============

Failures met while the channel was designed, with their cause and fix. Each was seen in a
simulation at the typical corner unless the note names another.

Well diodes abort the transient
-------------------------------

The kit's ``pw2dn`` and ``ps2dn`` diode cards stopped every transient that contained them
with "timestep too small". Their series resistance is 9e-10 Ohm divided by the area, which
leaves a near-singular node. ``circuit/wells.sp`` carries two diode subcircuits with the
kit's junction parameters, corner variables included, and without the series resistance and
breakdown. Their capacitance at -1 V equals the kit cards' (38.98 fF and 31.07 fF for an area
of 100 um2 and a perimeter of 40 um).

Gate rise of 7.5 V/ns
---------------------

The first bootstrap passed Cb to the gate through a minimum-length PMOS, and the gate rose at
7.5 V/ns. That defeats the slow rise that keeps the gate-drain voltage of a switch over a
discharged tap within 1.98 V. A long pass PMOS (1 to 1.5 um) slowed the rise but dumped its
channel charge into the gate node at turn-on. The gate dipped 0.11 V below ground, so the top
plate stood 1.91 V above it at tt. The pass PMOS is short again, and a second PMOS in series,
1.5 um long and always on with Cb across its gate and source, limits the current. The gate
now rises at 1.2 V/ns at tt, 0.45 V/ns at ss_cold and 1.4 V/ns at ff_hot (core-sized
bootstrap, DC input), and dips 25 mV at turn-on.

Stress at turn-off and the gate fall
------------------------------------

At turn-off the gate fell to ground in about 100 ps while the top plate still stood at the
input plus the Cb voltage. The top-plate PMOS then saw 2.08 V from gate to source at tt. A
three times wider top-plate charger brought it to 1.91 V. Halving the gate pull-down brought
it lower but let the bottom plate, which is the switch body, follow the top plate down while
the switch still conducted. The core's HD3 rose from -96 dBc to -70 dBc. The pull-down is back
at full strength, and the bottom plate is now pulled to ground by phi rather than phib, in
step with the gate. The turn-off peak is gone and the worst pair is top plate to gate at
turn-on, which sits at vdd plus the 25 mV dip.

Boost above 0.75
----------------

With Cb of 80 fF per 4 um of switch the boost was 0.77 with the input at 1.2 V and 0.81 at
0.6 V. The boost falls as the input rises, because part of the gate and top-plate parasitic
is referred to ground and must be charged to the absolute gate voltage. Cb is now 30 fF per 4 um. At
the core with 0.9 V in, the boost is 0.72 at tt. With the short pass device it is 0.67 at
1.275 V and 0.78 at 0.525 V at tt, and 0.78 at 0.525 V at ss_cold, so the lowest inputs
still exceed the plan's 0.75. A smaller Cb (24 fF) reached 0.755 there but left the gate
unsettled at the end of the phase at ss_cold. The output and reset bootstraps drive other
loads. Their Cb was set from the boost measured by the noise bench (0.75 at 0.9 V with 140 fF and
21 fF).

Pass gate control lagging at low temperature
--------------------------------------------

At ss_cold the node that turns the pass PMOS on stopped 0.1 V above the bottom plate. Its
pull-down had phi (vdd) on its gate and lost drive as the bottom plate rose to the input. A
second NMOS gated by the boosted gate now holds that node on the bottom plate.

Channel SFDR at ss_cold
-----------------------

The channel bench reads 56.2 dB at ss_cold (run A of the README), with the decimated output's
HD3 at -56 dBc, against 89.4 dB at tt. At 1.62 V and -40 C the first charge share from Cb
leaves the gate of a high input below the input plus one threshold, so the bottom-plate
switch starts in weak inversion and the gate rises at 0.30 V/ns. The boost bench then gives
0.87 V of gate drive at 1.275 V in. Two attempts were made and reverted:

1. A 1 um current limiter left the core's rise at 0.31 V/ns at ss_cold, so the limiter is
   not what slows the start. The same attempt doubled the minimum Cb of the small taps, which
   raised their gate drive at 0.9 V in from 0.88 to 0.95 V to 1.04 to 1.14 V (noise bench at
   ss_cold). The channel bench was not rerun with it.
2. A PMOS from the input to the bottom plate, gated by the pass-gate control, was meant to lift
   the bottom plate at high inputs. It lowered the boost at 1.275 V to 0.41 at tt.

The row stays open for the corner work that follows.

Noise analysis without outputs
------------------------------

``.noise`` in the noise bench first aborted with "no data saved". The ``save`` lines that the
transient part needs also applied to the noise analysis. ``delete all`` after the operating
point clears them. The input source of ``.noise`` also needs an AC value.

Floating outputs in the boost transient
---------------------------------------

The share and reset boosts measured in the noise bench came out 0.83 and 0.82. The output
nodes had no DC path, started near 0 V, and the boost is larger at a low reference. The
bench now ties each output to the common mode through 1 GOhm, as a reset would leave it.

Whole-channel run time
----------------------

With a 100 ps step limit the whole channel took about 150 s of CPU per microsecond, about
18 minutes per channel run. The step limit is now 1 ns, which was 1.75 times faster on a
400 ns run, and a channel run takes 8.2 CPU minutes. Most time goes into the device model
evaluation at the many switching edges of every period. Device bypass (``.option bypass=1``)
saved another 38% but moved the held samples by up to 46 uV and the channel SFDR from 92.3 to
88.9 dB, so it is not used.

ngspice limits met in the benches
---------------------------------

``meas ... find v(a,b)`` is not accepted; the difference is formed with ``let`` first. The
``pwl()`` function of a B source takes literal points only. It also extrapolates its last
segment, so the first stress run drove the input to 475 V and read 52 V on the dummies; each
table now ends on a flat point at 1 s. ``foreach`` did not expand ``$tap`` inside a node name
(``v(xdut.xtap$tap.gatep)``), so the response bench's tap instants are written out one by one.
A ``meas`` bound written as ``from=first`` takes the word, not the vector, and gave zero
charge; bounds are written ``from=$&first``.

Channel bench too short
-----------------------

The first channel run stopped at 7.3 us, before the sixteenth sample. ph15 of frame 0 falls at
512.5 ns, so the last sample lands at 7.36 us, and the run now ends at 7.4 us.

Bootstrap rework for the cold, low-supply end
---------------------------------------------

The first bootstrap limited the gate rise with an always-on 1.5 um PMOS and reached only
0.87 V of gate drive at 1.275 V in at ss_cold (boost 0.53). Its rate fell threefold from
ff_hot to ss_cold. The rework keeps Cb stacked on the reference but changes four things.

1. The rise is shaped by a high-resistance poly resistor (``res_high_po``, 20 um long) in series
   with the pass PMOS, and a bypass PMOS in parallel with the resistor closes once the gate
   stands about 0.8 V above the bottom plate. A small inverter in the boosted domain, with the
   gate as input, drives the bypass.
2. The pass control is latched by the gate itself and is set low at turn-on through a
   cascode, because the control later rises to the top plate and a plain NMOS gated by phi
   would then hold up to 3.2 V across its gate and drain.
3. Turn-off is started by a MIM kick from the local inverter into the pass control. The
   control rises by about three quarters of vdd, cuts the pass device and turns on the NMOS
   that returns the gate into the bottom plate. The latch then holds the control on the top
   plate.
4. The bottom plate leaves the reference only after a poly-resistor and MOS-capacitor delay on
   phib, in series with phib's own pull-down.

Cb is 240 fF per 4 um of switch with a floor of 144 fF, and every tap's bootstrap device
scale is at least half the core's, because the fixed parasitics of minimum devices do not scale.

Kick too weak to flip the latch
-------------------------------

With a 20 fF kick capacitor the control rose only 0.9 V above the bottom plate at ss_cold, and
a hold NMOS pulled it back before the return NMOS had pulled the gate down. The switch stayed
on through the off phase, and the bottom-plate pull-down dragged the input to 1.13 V. The kick
capacitor is now 40 fF times the bootstrap scale, never less than 40 fF, and the hold NMOS is
1 um long. Scaling the kick capacitor with the device scale at first took the small taps
down to 20 fF and repeated the failure for the 0.525 V input at tt, so the floor stays.

Bottom plate driven above the input at turn-off
-----------------------------------------------

Returning the gate charge into the bottom plate first raised the plate 0.3 to 0.4 V above
the input, because the plate's only path to the input is the NMOS gated by the falling gate.
The forward-biased switch body kept the switch on, and the core read 48 to 55 dB at tt. The
return NMOS is now 0.42 um by 0.3 um, so the gate falls at a rate the input NMOS can carry,
and the input NMOS is a 3 um low-threshold device that stays on until the gate is within
about 0.4 V of the plate. The core rose to 65 dB at tt.

Top-plate charger pulling the plate down early
----------------------------------------------

The top-plate charger is gated by the switch gate, so it turned on as soon as the gate had
fallen one PMOS threshold below the top plate. It then discharged the top plate into vdd
while the switch still conducted, and the bottom plate followed it down. The charger is now
a high-threshold PMOS.

Control stuck below the bottom plate at high inputs
---------------------------------------------------

Without a hold device the pass control follows the bottom plate only as far as the set
cascode allows, vdd less one threshold. Above about 1.1 V in, the kick then started from a
lower level and the turn-off changed character, which showed as HD5 of -63 dB in the core at
tt. A weak hold NMOS gated by the gate keeps the control on the bottom plate over the whole
input range.

Body release too early
----------------------

The bottom plate followed phib, which rises about 150 ps after phi falls, and at tt and ff_hot
it left the input while the gate was still 0.4 V above it. A weak phib buffer delayed the
edge but lifted phib to 2.29 V at ff_hot through its own Miller capacitance, so the driver is
unchanged and the delay sits in the bootstrap (20 um of poly with a 2 um by 2 um MOS
capacitor, about 0.5 ns at tt). The core's nominal SFDR rose from 62 dB to 76 dB at tt.

Share block without output drive
--------------------------------

At k = 8.2 the share bootstraps first kept the fixed-size kick capacitor and set cascode of the
tap bootstraps. The pass control, with 16 um of pass PMOS on it, was not kicked far enough,
the output bootstraps stayed on and the outputs were pulled to ground. Every device that
drives the pass control or the bypass now scales with the bootstrap.

Pass control below ground at turn-on
------------------------------------

The turn-off kick capacitor also kicks the pass control down when the local inverter's
output falls at turn-on. In the share bootstraps the control reached about -0.45 V, and the set
cascode read 2.43 V from gate to drain at ff_hot (stress bench). The local inverter's NMOS is now
2 um long, so its output falls slowly and the set path keeps the control on the bottom plate.
That moved the worst device to the inverter itself: in the output reset bootstrap its output
is pulled below ground through the kick capacitor, and its PMOS reads 2.2749 V (ff_hot) and
2.1106 V (tt) from drain to source. The rail devices reach 2.0665 V at ff_hot. Two attempts on
the boosted side are recorded above and here (the weak phib buffer and the slow inverter
fall). The filtered local rail of the rail-device steps has not been tried yet, so the stress
row stays open.

Drawn core in the channel
-------------------------

With the core cell's layout key in the channel configuration, one CI run (run G of the
README) simulated the first drawn core as tap 7 in every bench. Its top-plate node carried
about 30 fF of extracted wiring (16 fF to vss, 5 fF to its own body, 5 fF to the inputs),
which added 12% to C7 where the other taps carry about 1 fF of estimated wire. The response
bench read tap 7's weight as 0.1344 against 0.1217 and its sampling instant 1.9 ns late, and
attenuation fell to 32.0 dB at tt and to 19.5 to 32.7 dB with mismatch, against 38. The
channel's benches went back to the core schematic while the layout was redrawn.

The second layout shortens the wiring of the boosted nets. The shaping resistor stands
beside the bootstrap rows with its ends on the gate and mid tracks, the gate risers are short
slots that line up in the two boosted rows, the gate and mid tracks run on metal 3, the
switches sit at the axis end of their rows next to the top-plate riser, and the C7 pair lies
on the axis between the bootstrap rows, still inside its dummy ring. Extracted figures of one
half (signoff run of the core configuration):

=========  ===========  ===========
net        first (fF)   second (fF)
=========  ===========  ===========
gate       33.7         11.4
mid        16.4         5.5
Cb top     25.1         24.2
top plate  31.5         18.8
=========  ===========  ===========

Of the top plate's 18.8 fF, 11.4 fF belong to the MIM cell itself (10.3 fF from its top plate
to its own bottom plate) and 1.4 fF to the transistor cells, so about 6 fF is routing. Of the
Cb top plate's 24.2 fF, 12.7 fF lie across Cb and add to it. The C7 MIM is trimmed from 10.88
to 10.45 um a side (225.3 fF), so that with its extracted wiring it holds the 243.2 fF of C7
plus the 1 fF that the other taps carry as estimated wire. The layout covers 6594.9 um2 with
586.2 fF of wiring (was 8860.8 um2 and 627.7 fF), and the extracted core reads 68.0, 68.9 and
69.5 dB worst at tt, ss_cold and ff_hot (run J).

One run of the channel configuration with the extracted core as tap 7 (run J, stopped after
the response, core and noise benches) read attenuation 35.3 to 36.2 dB at tt, 19.1 to 20.8 dB
at ss_cold and 37.0 to 37.2 dB at ff_hot over the mismatch samples, against 38. Tap 7's weight
was right at tt (0.1225), but its gate crossed 1.35 V 1.5 ns (tt), 1.1 ns (ff_hot) and 2.7 ns
(ss_cold) later than the schematic taps around it, so it still conducted when the next
frame's step began, 2.5 ns after its phase fell, and frame 8 read 0.117 to 0.185 against
0.107. The drawn core's turn-off is slower than the schematic taps', which carry no internal
wiring, and the schematic taps cannot be given the drawn core's internal wire loads without
changing the cell that LVS compares. The channel configuration therefore simulates the core
schematic, and tap 7 carries the drawn top plate's 18.9 fF as an estimated wire beside its
trimmed MIM, so its capacitance is that of the drawn core. With it the schematic core reads
83.2, 70.8 and 63.3 dB worst at tt, ss_cold and ff_hot (signoff sim, run J).

The drawn core's gate drive is also below the boost rows: 0.73 to 0.79 of vdd against 0.8,
and the gate passes a 1.275 V input 1.7 ns (ff_hot), 2.3 ns (tt) and 3.5 ns (ss_cold) after
the phase edge against 2 ns (boost bench on the extracted core, run J). A larger Cb in the
core alone was tried with the same layout. At 320 fF the boost rose by about 0.015 and core
SFDR fell to 59.8 dB at ss_cold, and at 360 fF the boost rose by about 0.03 and core SFDR read
61.8 dB at ss_cold, while the pass time did not move, so Cb stays at 280 fF. The drawn core's
drive figures stand in ``signoff/pending`` under the core's place in the channel.

Planted boosted-well fault with the drawn core
----------------------------------------------

A patch of the bootstrap schematic does not reach an extracted core, so with the drawn core
in the channel the n-well fault left core SFDR at 69.5 dB. The fault now also draws the
well tap of the core's boosted PMOS row to vdd, and the schematic side ties the same five
PMOS wells to vdd, so the faulted layout still passes DRC and LVS. On the extracted core it
lowers core SFDR to 61.5 dB at tt and 61.9 dB at ss_cold (worst of three samples), against 62,
and tap 0's boost at 1.275 V to 0.655. On the schematic core it reads 59.3 dB at tt (signoff
sim on faulted copies, run J).

Third attempt on the boosted side
---------------------------------

With the kick capacitor at 50 fF in the taps, every tap's local inverter PMOS reads 2.17 to
2.21 V and the output reset bootstrap's 2.2714 V at ff_hot (stress bench, drawn core
extracted). The waveforms of the boost bench at ff_hot show the inverter output dipping to
-0.12 V as phi falls, before the PMOS has turned on, and following the pass control through
the kick capacitor while the 2 um NMOS holds it only weakly. The third attempt gave the NMOS a
quarter of the gate area at the same strength (0.42/1 um), which cuts the Miller charge from
phi. The stress figure fell to 2.1352 V at ff_hot, still above 1.98 V, and the extracted core
lost 11 dB in one mismatch sample at tt (59.2 dB against 62, second harmonic), so the change
was taken back. The off node needs a driver that holds it within the rails while the pass
control moves by more than vdd. That is a change of the kick path, not of a size, and it stays
open with the stress row.

Core at the crossings
---------------------

The crossings were run once with the drawn core extracted (``make crossings``, no mismatch
samples). Core SFDR: ss_hot 78.3 dB, ff_cold 50.6 dB, ff_hot at 1.62 V 71.6 dB, ss_cold with
the MIM and resistors low 70.8 dB, ff_hot with them high 78.6 dB. The schematic reads 60.4 dB
at ff_cold. The boost bench shows the extracted core's drive at 0.62 to 0.71 of vdd at every
crossing (pass time up to 4.4 ns at ss_cold with the passives low), and the smallest tap's at
0.84 to 0.90.

The ff_cold case fails on the third harmonic (-50.6 dBc). At turn-off the kick turns the
return device hard on, and the gate returns its charge into the bottom plate while the input
device still connects the plate to the input. The input node jumps by about 70 mV through its
1 kOhm source, and because the gate takes about 1 ns to fall through the sampling threshold,
the tap node samples part of that disturbance. The charge depends on the gate's overdrive, so
the error is odd in the input. At the fast, cold corner the return is quickest and the
disturbance largest. The case stays in ``signoff/pending``. A return path that only opens once
the switch is off, or a gate that falls through the threshold before the charge reaches the
input, is the repair to try.

With the second layout the extracted core reads 66.4 dB at ff_cold without mismatch, but 52.4
to 62.1 dB over the three mismatch samples, and the schematic core with its trimmed MIM reads
60.3 dB (signoff sim of the core configuration with the temperature set to -40 C, and of the
crossing configuration, run J).

With bottom-plate sampling and the core bench at reltol 1e-5, the schematic core reads 90.7 to
98.3 dB at ff_cold over three mismatch samples, and the drawn core with its bottom-plate
switches and 280 fF of Cb reads 72.8, 70.8 and 60.3 dB there (a run of the core configuration
with the ff_cold corner added, run M). Without mismatch, at reltol 1e-4, the schematic core
reads 90.9 dB at ss_hot, 71.3 dB at ff_cold, 84.4 dB at ff_hot and 1.62 V, 88.6 dB at
ss_cold with the passives low and 89.6 dB at ff_hot with them high, and the sampling order
margin is at least 418 ps at every crossing, with the boost between 0.83 and 0.90 (``make
crossings``, run M). The drawn core's case stays in ``signoff/pending`` until it is redrawn
against its own wiring; the schematic case is a row of the crossing configuration.

Output common mode
------------------

The channel's output common mode settles at 0.745 V at tt, 0.733 V at ss_cold and 0.759 V at
ff_hot (run C of the README), not at the input's 0.9 V. The output bootstraps now return their
switches' gate charge to the output, and the outputs step up by 3 to 5 mV when ph15 falls. The
remaining loss is the bottom-plate net of each output bootstrap (body well, the 24.6 um input
NMOS and the set devices), which is charged from the output at every sharing phase and
discharged to ground afterwards. That net is still large at k = 8.2.

Extracted core below the core SFDR limit
----------------------------------------

The drawn core passes DRC and LVS, but its extracted netlist reads 55.7 dB worst at tt against
62 (tt 60.2, 55.7 and 60.3 dB, ss_cold 68.5, 64.8 and 68.7 dB, ff_hot 59.0, 63.7 and 57.1 dB over
the three mismatch samples). Scaling the extracted capacitance on the pass control showed the
cause: at 25% of it the core reads 62.7 dB, at none 70.6 dB. Wire capacitance on that node
divides the kick, so the control rises less far above the bottom plate and the gate return
depends more on the input. The first layout attempt brought the node from about 25 fF to about
9 fF with a short private wire. The kick capacitor was then swept in schematic and layout
together (signoff run of the core configuration, worst of three mismatch samples):

=========  ========  ========  ========
Cc (fF)    tt        ss_cold   ff_hot
=========  ========  ========  ========
40         55.7      64.8      57.1
50         73.4      64.9      69.7
60         70.9      63.3      74.4
70         70.6      61.7      76.2
80         71.0      62.2      78.7
100        68.6      60.4      84.9
=========  ========  ========  ========

A larger kick helps the fast corner and hurts the cold one, where the control overshoots and
the gate return slows. Cc = 50 fF is the best compromise, and 120 fF no longer fits beside the
pass devices (metal-4 spacing). The output bootstraps keep 40 fF, because their control nets
are not drawn and their reset bootstrap sets the stress figure.

Drawn core drive
----------------

With the drawn core in the channel's benches, the boost bench showed what the core SFDR bench
did not. The extracted core's gate reaches only 0.63 to 0.72 of vdd above the input, against
0.83 to 0.92 for the schematic, and at ss_cold it passes a 1.275 V input 6.5 ns after the phase
edge, so it is not settled at mid-phase. Two causes were found in the waveforms. The phase
driver's phib buffer (0.42 um NMOS) took 1 ns to discharge its 33 fF of wiring and the release
delay, and phi waits for phib, so phi rose 2 ns after the phase. The driver's gates are now
twice as wide and the phib buffer matches the phi buffer, which brings phi within 0.3 ns and
the pass time at tt from 3.8 to 2.9 ns. With it the extracted core reads 62.4, 65.6 and 66.0 dB worst at tt, ss_cold and ff_hot (the sweep above used the old driver). The second cause is the wiring on the boosted nets
(gate 34 fF, resistor node 16 fF, top plate 25 fF of which 13 fF lie across Cb). When the gate
charges, the top plate shares about 60 fF of charge with it, so at high inputs the gate barely
exceeds the input by the input device's threshold and the bottom plate follows slowly. A 360 fF
Cb in the core lifted the drive but lowered core_sfdr to 61.1 dB at tt, so Cb stayed at
280 fF, and the gate and resistor wiring were shortened in the second layout (Drawn core in
the channel).


Isolation cells in the synthesized generator
--------------------------------------------

Mapped with abc against the typical Liberty alone, the generator took twelve
sky130_fd_sc_hd__lpflow_isobufsrc_1 cells, which are isolation cells for power domains. The
synthesis for the power bench now excludes the lpflow and probe cells, as the flow's platform
does.

Phase fall read from the ring input
-----------------------------------

The late falling arrival at each phase output followed the ring flip-flop, which falls about
0.8 ns after the clock at the slow corner, and not the clock input through the phase gate that
ends the phase. The flow bench now disables the ring input's arc of every phase gate before it
reads the falling delays, so each delay is the clock path alone.

Clock tree power
----------------

The flow's default clock tree of clkbuf_16 cells was estimated by OpenSTA at 106 uW of clock
power at typical, against 45 uW budgeted for the generator and its tree. The tree is now built
from clkbuf_4 cells (44 uW of clock power, 73 uW for the generator). The rms spread of the
phase fall delays rose from 7.7 ps to 14.0 ps at the slow corner, within the 20 ps limit.

Generator cells at ff_hot
-------------------------

In the power deck at ff_hot, 1124 of the generator's 1171 transistors exceed 1.98 V. Across
cell pins the worst is 2.256 V, on the unloaded output of the clock tree's dummy load
inverter. Internal nodes reach up to 5.89 V across a flip-flop's devices, because the kit's
cell netlists give no diffusion areas and the deck's step limit is 1 ns. A floating series
node of an or4_1 jumped from 1.26 V to -2.39 V in one time step at the first ring edge. The
same run puts 3.19 V on the series node of the tap 14 driver's NOR.

Most of this is the integrator. The deck runs the trapezoidal rule at the default tolerances,
and the cells' nodes carry about 1 fF, so the charge tolerance never shortens the step, each
100 ps edge is crossed in one or two steps, and the rule swings on alternate steps. A 100 ps
step limit alone changed nothing (4.34 V). With reltol 1e-4 and chgtol 1e-16 the median step
falls to a few picoseconds, the trapezoidal and Gear runs agree within 1 mV, and the figures
become 2.405 V worst (a delay cell's inner node kicked to -0.43 V at the reset-pipe edges),
2.227 V across cell pins (an o21ai output held by a weak PMOS stack, coupled by its
neighbour's rising output) and 2.092 V in the tap 14 driver (phi and phib undershooting by
0.11 V). These are overlap-capacitance kicks on nodes that the kit's cell netlists leave
without diffusion, wiring or junction capacitance, and 1150 of the 1171 transistors of the
generator and clock buffer still exceed 1.98 V by tens of millivolts. A run of the routed
generator's extracted netlist would show how much of that remains. The total power at ff_hot
is 118.3 uW in the converged run. These runs were made once outside CI on copies of the power
deck at ff_hot, and the item stays in ``signoff/pending``.

Generator cells with routed wiring
----------------------------------

``make generator-stress`` runs the power deck once at ff_hot on the routed generator, with each
of its 109 nets carrying the flow's extracted capacitance lumped to vss (252.8 fF in all, 62 fF
of it on clock nets; wire resistance left out), at reltol 1e-4 and chgtol 1e-16 as above.
``make generator-stress-report`` reads the run. The run of this session (run U, circuit as
committed before the short inverter pull-down and the drivers' larger output stages, 59 min of
transient and 11 min of probes) simulated the whole 1.75 us and reads:

==================================  ===========  =================================================
figure                              value (V)    worst device
==================================  ===========  =================================================
across cell pins                    2.1924       an o21ai_0 output rising 0.21 V above vdd
inner node, generator worst         2.4020       a dlygate4sd3_1 inner node near -0.42 V
clock buffer                        2.0391       clkbuf output against vss
drivers                             2.0859       phib about 0.11 V below vss (tap 1)
==================================  ===========  =================================================

1144 of the 1171 generator and clock-buffer transistors still exceed 1.98 V, against 1150 on
the bare cells, and the figures moved by 3 to 35 mV. The wiring capacitance is small against
the cells' own, so the kicks stay; the cells would need the filtered local rail or a slower
clock edge, and the kit's cells are used as they are. The deck's total power at ff_hot is
154.2 uW (generator 68.4 uW).

Routed phase offsets in the channel benches
-------------------------------------------

The phases reach the channel from the RTL generator through bridges, so every phase fell at
the same instant after the clock, and the response bench could not show the routed
generator's spread. ``make phase-delays`` now writes, beside the routed fall delays, each
phase's offset from the mean of its corner and one XSPICE buffer a phase that delays its fall
by 100 ps plus that offset. The fixture picks the slow set below 1.7 V, the fast set above
1.9 V and their mean at tt, because the flow times only its slow and fast libraries. The reset
and sharing phases fall latest (36 and 23 ps at the slow corner), and the tap phases lie
within 20 ps of the mean. With the offsets the response bench reads attenuation 41.70 dB at tt
(41.41 dB worst of three mismatch samples) and 41.44 dB at ss_cold (40.65 dB worst), against
38 (run J). The same bench without the offsets was not rerun, so their cost alone is not
measured.

Unknowns in the reset test
--------------------------

In Icarus 13, ``$isunknown`` returns 1 for a bit of an unpacked-array word picked by variable
indices (``$isunknown(ph[u][i])``), even when the bit is 0 or 1. The first reset test counted
4224 unknown outputs on known phases. The test now copies the word and compares each bit with
0 and 1.

Forced ring states in Icarus
----------------------------

Icarus refuses to force ``dut.ring`` from a variable local to an automatic task. The logic
bench deposits its token patterns through a static variable of the testbench instead.

Per-tap distortion with the final circuit
-----------------------------------------

``make tap-breakdown`` was run once at each corner with the drawn core extracted as tap 7 and
the other taps on the schematic (no mismatch). Each tap's own 16-frame record gives:

=========  ================  ================
corner     worst HD2 (dBc)   worst HD3 (dBc)
=========  ================  ================
tt         -108.5 (tap 14)   -79.1 (tap 8)
ss_cold    -88.4 (tap 13)    -68.3 (tap 5)
ff_hot     -90.4 (tap 14)    -76.8 (tap 3)
=========  ================  ================

At ss_cold the mid-size taps 4 to 6 and 8 to 10 read -68 to -75 dBc of HD3 (tap 3 -75.6 dBc),
against -56.6 dBc for tap 3 before the bootstrap rework. Tap 7, the extracted core, reads
-77.7 dBc at ss_cold.

Core SFDR limited by the solver
-------------------------------

At ngspice's default reltol of 1e-3 the core bench's held samples carry about -74 dBc of
third harmonic that is solver error: the same deck gives -93.9 dBc at 1e-4, -93.6 dBc at 1e-5
and -95.1 dBc at 1e-6 (schematic, tt, no mismatch), and the -74 dBc repeats at a third of the
input frequency. The model bench runs its decks at reltol 1e-5. A reltol of 1e-4 in the core
bench itself was tried in run H, but it overrode the model bench's setting (the later option
wins), and the model bench's core run then showed a floor of spread spurs at -80 dBc and a
model agreement of 14.2 dB at tt, so it was taken out again. The core bench keeps the default
tolerance, which keeps CI within its time, and its figures therefore include that solver
error and read low. On the extracted core with mismatch at reltol 1e-4 the worst figure was
set by the second harmonic of the mismatched halves (tt sample 1: HD2 -62.0 dBc beside an
offset of 8 mV).

Held-value fit of the model
---------------------------

A monotonic DC sweep gave a held cubic term about four times smaller than the core shows, so
the fit predicted about -105 dBc of HD3 where the core gave -93 dBc. A staircase of the same
sine values, in order or shuffled, reproduced -93 dBc, because a slow state of the sampler
follows a monotonic sweep. The fit deck now applies its DC levels in sine order about the
common mode, after a triangle that fits the sampling delay. Separate p and n fits on an
asymmetric stimulus had also put a false HD2 of -99 dBc into the model (the core reads
-122 dBc), so the stimulus is mirror-symmetric for the two halves.

Model sampling delay
--------------------

In the first model the sampling delay came out twice too large, because it took the input
slope over a part step when the testbench input changed at the falling edge. The delay now
uses the tap's last full step, and the testbench supplies each value half a step early.

Unboosted switch in the model fit
---------------------------------

With Cb's bottom plate on vss (the cb_bottom_plate fault) the switch gate stays at vdd, so at
ss_cold the switch does not conduct at the upper DC levels. The fit measured an on-resistance
as the probe current's drop across the switch, which came out negative there, and the model
bench stopped before it printed imd3 (run H). The model now carries the switch as a
conductance, found from the charge balance of the tap node while the probe draws its current
(the current less C times the rate of the drop, over the drop), which is 1/Ron for a settled
switch and zero for one that does not conduct, and the model holds a tap wherever the fitted
conductance is not positive. Ramp samples at such levels are left out of the delay fit. On the
unchanged circuit the bench reads the same figures as before (imd3 95.2, 77.6 and 86.9 dBc,
agreement 0.82 dB at tt), and with the fault it reads imd3 11.8 dBc at ss_cold (signoff sim,
channel configuration, model bench).

Model records outside CI
------------------------

``make model-sweep`` fits the model at tt and runs four interleaved channels of it with a
0.9 MHz tone, 500 outputs each. Channel SFDR against amplitude (run J):

==============  =========
input (Vppd)    SFDR (dB)
==============  =========
0.1             143.6
0.2             131.6
0.4             119.5
0.6             112.5
0.8             107.5
1.0             103.6
1.2             100.5
1.5             96.6
==============  =========

The SFDR falls by about 6 dB for each doubling of the amplitude, as a held cubic term gives.
At 1.2 Vppd the model reads 100.5 dB where the transistor-level channel bench reads 75.9 dB
at tt with its 468.75 kHz tone (run K), because the model carries each tap's tracking and held-value nonlinearity but
treats the output switches, the reset and the sharing as ideal. The model's figures are
therefore those of the sampling taps alone.

String parameters in Icarus
---------------------------

Icarus 13 cannot bind a ``parameter string`` from a parent's parameter ("Unable to bind
variable"), so the model's parameter-file name is an untyped parameter.

Sampling instant on the top plate
---------------------------------

With top-plate sampling each tap's instant was the bootstrap's slow turn-off, whose rate
followed the wiring on the boosted nets: with the extracted core as tap 7 its gate fell 1.1 to
2.7 ns after the schematic taps' and attenuation fell to 19.1 dB at ss_cold (run J). Every tap
now freezes its sample at its bottom plates. Each bottom plate reaches vss through its own
NMOS, driven by a NOR of the phase and ``share`` and an inverter, so it opens at the fall of
the phase. The driver's input is now a NOR of the phase and a copy delayed by two loaded
inverters, so the bootstraps start to turn off only after the bottom plates have opened. The
share block releases ``share`` through a poly resistor and MOS capacitor about 3.5 ns after
phase 15 falls, when the output switches have been off for 2.6 ns at tt (channel bench
waveform, output gate below the output plus 0.5 V 0.87 ns after the fall).

Bottom-plate switch size
------------------------

The bottom-plate switch must have at most a third of the sampling switch's on-resistance at
ss_cold. With the boost at 0.83 of vdd and 1.275 V in, the 4 um sampling switch reads 254 Ohm
at ss_cold (233 Ohm at tt, 221 Ohm at ff_hot), from an operating point at 10 mV across it. A
bottom-plate switch of 8 um with its gate at vdd reads 93.5 Ohm (0.37 of it), and one of 10 um
reads 74.6 Ohm (0.29). The switch is 2.5 times the sampling switch in every tap.

Top node and bottom plate capacitance
-------------------------------------

A charge step into the isolated nodes of a sampler at tt, with every switch off and a 0.9 V
input, reads the device capacitance of the top node (sampling-switch and dummy drains and an
off output switch) as 8.25 fF at 4 um, 4.16 fF at 2 um and 0.93 fF at 0.42 um, about 2.05 fF
per um of switch width. The bottom-plate switch's drain adds 15.6 fF at 10 um, because it sits
at zero bias. With the drawn core's wiring scaled by Ci/C7 (9.0 fF on the top node and 8.5 fF
on the bottom plate at C7, besides the 10.5 fF of fringe that lies across the MIM), the top
node's own capacitance Ctp and the bottom plate's Cbp are:

====== ========= ======== ========= =====
tap    Ci (fF)   Ctp (fF) Cbp (fF)  beta
====== ========= ======== ========= =====
0, 14  19.2      1.6      2.3       0.175
1, 13  44.8      3.2      4.5       0.151
2, 12  80.8      5.7      8.0       0.150
3, 11  124.0     8.8      12.3      0.150
4, 10  168.0     11.9     16.6      0.150
5, 9   207.2     14.7     20.5      0.150
6, 8   233.6     16.5     23.1      0.150
7      243.2     27.8     15.6      0.157
====== ========= ======== ========= =====

beta is (Ctp + Ci Cbp/(Ci + Cbp))/(Ci + Ctp), the part of the shared charge that is taken
when the top switch opens. Tap 7 is the core schematic, which holds no wiring of its own, so
the channel puts the whole 19.5 fF of the drawn top plate on its tap node, and its bottom
plate carries the switch junction alone.

Boost of the wired taps
-----------------------

With the drawn core's boosted-net wiring on every schematic tap (gate 11.4 fF, Cb top plate
11.5 fF, rise-shaping node 5.6 fF and pass control 10.4 fF per unit of bootstrap scale), tap 0
with 280 fF of Cb per unit read a boost of 0.764 at 1.275 V and 0.815 at 0.525 V at tt, and a
lag of 117 mV behind the falling input. At 420 fF per unit it read 0.788 at 1.275 V at
ff_hot, and at 560 fF 0.827 to 0.888 over inputs and corners, so the taps now carry 560 fF per
4 um of switch (boost bench, signoff sim). The larger Cb had hurt the cold corner only through
the top-plate turn-off, which no longer sets the instant. The core schematic carries no wiring
and keeps the drawn 280 fF, which gives it a boost of 0.85 to 0.92.

The lag of tap 0 behind a 0.6 V/ns fall stays at 80 to 115 mV, from the estimated well and
bottom-plate capacitance on its body, which the small LVT input device charges late. Its
gate-source voltage then peaks near 1.80 V at ff_hot, inside the 1.93 V budget.

Stronger gate return
--------------------

With the instant on the bottom plates, the weak return of the gate into the bottom plate
(0.5 um, 0.3 um long, per unit of scale) was tried at 1 um and minimum length. The sampling
order margin fell from 556 to 410 ps at tt and from 460 to 328 ps at ff_hot, the core's SFDR
at ss_cold fell from 86.4 to 75.1 dB, and tap 0's top switch opened only 0.1 ns sooner at
ss_cold, so the return stays weak. The kick capacitor was not changed.

Solver tolerance of the core and model benches
----------------------------------------------

The core bench at tt, schematic, without mismatch, reads 77.7 dB at reltol 1e-3, 81.8 dB at
1e-4, 101.2 dB at 1e-5 and 115.9 dB at 1e-6, so the held samples carry solver harmonics near
-78, -82, -101 and below -116 dBc. The core bench runs at 1e-5, where a figure below about
81 dB is the circuit's own and one above it is a lower bound. The model bench fits and runs
the core at 1e-6 at tt, because at 1e-5 its single-tap SFDR and the core's differed by 8.6 dB
there, both set by the solver. At ss_cold and ff_hot, where only imd3 is judged, it runs at
1e-5: imd3 read 91.9 dBc at ss_cold at both tolerances and 101.4 against 103.1 dBc at ff_hot.

Whole-channel run time
----------------------

On this machine a whole-channel deck took about 250 to 330 s per microsecond of transient with
five other simulations beside it, three times the rate that the earlier runs read, and the
channel bench ran out of its 40 minutes. With KLU in place of the default solver, 0.4 us of
the channel before the bottom-plate change took the same 1754 accepted steps in 50 s of
transient analysis instead of 115 s. The
generator's XSPICE devices make ngspice lower trtol to 1, and ``set xtrtol=7`` keeps the
analog default, which cut the steps of 0.6 us from 3076 accepted and 802 rejected to 1822 and
192. Neither setting suits every deck, so each deck keeps what its own figures allow:

=========  ==========  ======  ========================================================
deck       solver      trtol   reason
=========  ==========  ======  ========================================================
channel    KLU         1       at trtol 7 the SFDR read 62.1 dB against 80.4 dB
response   default     7       KLU had not finished 0.3 us after 7.6 minutes where the
                               default solver took 2; trtol 7 read 41.99 dB of
                               attenuation against 42.59 dB in half the time (28 against
                               58 minutes at tt)
stress     KLU         1       at trtol 7 a driver NOR of tap 0 read 3.60 V from drain to
                               gate at ff_hot, a ringing of the integrator; trtol 1 reads
                               2.26 V (28 minutes)
power      KLU         1       trtol 7 was not tried on the power deck
=========  ==========  ======  ========================================================

The whole-channel benches have a limit of 90 minutes.

Effective sampling instants
---------------------------

The response bench reads each tap's bottom-plate opening tB (its gate through 0.5 V) and top
opening tT (the gate through the input plus 0.5 V) in the last frame and weights them into
the effective instant tB + beta (tT - tB). Without mismatch (signoff sim, run M):

==============================  =========  =========  =========
figure                          tt         ss_cold    limit
==============================  =========  =========  =========
attenuation (dB)                42.59      41.57      38
bandwidth error (%)             +0.065     -0.273     5
instant spread, rms (ps)        23.6       43.9       30
instant spread, largest (ps)    62.4       131.5      100
longest tT - tB (ns)            1.21       1.83       1.5
==============================  =========  =========  =========

At tt the schematic taps open their top switches 0.92 to 1.21 ns after their bottom plates and
the core schematic in 0.67 ns; at ss_cold the taps take 1.65 to 1.83 ns and the core 0.91 ns.
Tap 7 therefore samples 62 ps (tt) and 131 ps (ss_cold) early against the mean, and taps 0 and
14, whose 0.42 um width floor raises beta to 0.181, sample late. The schematic taps carry the
drawn core's boosted-net wiring and 560 fF of Cb per unit, the core schematic neither, and the
turn-off that follows them is slower; which of the two sets it has not been isolated. The
three rows stay open after this first attempt. A stronger gate return did not shorten tap 0's
opening (Stronger gate return).

Channel bench tolerance
-----------------------

At tt the channel bench read 80.4 dB of SFDR at the default tolerance with trtol at the 1
that the generator's XSPICE devices force (46 minutes beside four other runs). With
``set xtrtol=7`` it read 62.1 dB, its output common mode moved from 0.746 to 0.761 V and the
output step at the end of phase 15 from 0.69 to 2.79 mV, so that setting is not used for the
channel bench. The check at reltol 1e-4 ran past 60 minutes twice on this machine and gave no
figure. Run S let it run to its end (a copy of the deck with ``option reltol=1e-4``, signoff
sim at tt on revision cf3950a, 110 minutes beside up to ten other runs): 85.6 dB of SFDR, where
the default tolerance read 82.2 dB on the same circuit (run Q, whose revision differs only in
comments). The output common mode read 0.743 V and the analog power 51.0 uW, against 0.743 V
and 51.6 uW at the default tolerance. The difference puts the
default tolerance's own error about 10 dB below the distortion it reads, not the 20 dB that a
distortion figure needs, and whether reltol 1e-4 is itself 20 dB clear was not checked (no
run at 1e-5). The function row is met at both, but its figure at the default tolerance
carries that error; the tighter run takes longer than the whole-channel benches' 90 minutes,
so CI keeps the default, and the item stands in ``signoff/pending`` (channel_tolerance).

Per-tap breakdown with bottom-plate sampling
--------------------------------------------

``make tap-breakdown`` at tt reads each tap in phase 15, 300 ps after its bottom-plate gate
passes 90% of vdd and before the output switches conduct. The worst HD2 was -101.0 dBc (tap 1)
and the worst HD3 -69.9 dBc (tap 11), with HD3 between -70 and -101 dBc over the taps
(77 minutes). The deck runs at the default tolerance, whose solver error lies near -74 dBc, so
its HD3 column does not rank the taps. The model's fit, at reltol 1e-6, gives the schematic
taps a cubic held-value term of -6e-4 to -2.3e-3 against +5.8e-5 on the core; with the
boosted-net wiring estimate taken off a 4 um tap the term fell from -2.8e-3 to -1.0e-3.

``make tap-breakdown TAP_CORNERS=ss_cold,ff_hot`` (run S, revision cf3950a, so tap 7 is the
core with its 1 um hold and 0.15 um pull-up of that revision; two runs at once beside up to nine
others, 58 and 60 minutes) read, at the same default tolerance:

=====  ===================  ===================
tap    ss_cold HD2 / HD3    ff_hot HD2 / HD3
=====  ===================  ===================
0      -94.9 / -84.3        -133.4 / -75.7
1      -106.7 / -80.3       -119.5 / -76.3
2      -93.9 / -75.5        -128.0 / -75.9
3      -110.7 / -75.9       -123.2 / -106.2
4      -117.5 / -86.7       -114.5 / -79.1
5      -123.4 / -87.7       -112.8 / -82.4
6      -120.2 / -78.9       -122.2 / -81.8
7      -113.7 / -91.3       -133.5 / -82.3
8      -123.6 / -78.5       -123.7 / -84.9
9      -123.8 / -91.6       -121.0 / -81.8
10     -87.9 / -81.0        -110.3 / -81.0
11     -112.8 / -90.5       -133.5 / -82.1
12     -116.8 / -77.7       -134.9 / -81.4
13     -102.6 / -81.4       -119.3 / -74.7
14     -108.9 / -81.9       -109.1 / -95.1
=====  ===================  ===================

The worst HD3 is -75.5 dBc (tap 2) at ss_cold and -74.7 dBc (tap 13) at ff_hot, again at the
solver's own floor, so the column bounds the taps' distortion from above and does not rank
them. The mid-size taps' -56.6 dBc at ss_cold of the first build is gone at every corner.

Noise states with floating bottom plates
----------------------------------------

In the tracking state the output of a ``.noise`` run on the top node alone carried a fast
mode of both plates and read 2.3 times (tap 0) and 1.7 times (tap 7) too high. The bench now
takes v(top) less the held fraction of v(bottom), which is the charge that phase 15 delivers.
The noise reads 57.1, 47.2 and 66.8 uV at tt, ss_cold and ff_hot (run M).

Instants read between solver steps
----------------------------------

At ss_cold with mismatch the response bench of run N read the bottom-plate openings of taps 0,
10 and 11 (sample 1) and 4, 10 and 11 (sample 2) all near 13.52 ns into their slots, 0.2 ns
after the others, while the phase generator's routed offsets differ by 20 ps at most. With
trtol 7 the solver may step up to the 1 ns tmax across an opening, and an instant read between
two such points takes the error of the linear interpolation. The bench now holds a grid of
breakpoints every 20 ps from 12.8 to 16.3 ns into each phase slot of the last frame, where it
reads the instants; that grid's cost was first put at about 2,250 time points and proved to be
about 13,600 steps (CI over its time), so it is now 50 ps. On the same
two samples at ss_cold (run O, signoff sim, schematic) every bottom-plate opening fell
between 13.30 and 13.39 ns, and the figures became:

==============================  ==============  ==============  =========
figure, ss_cold, mismatch       run N, no grid  run O, grid     limit
==============================  ==============  ==============  =========
instant spread, rms (ps)        82.4 to 88.3    50.9 to 51.8    30
instant spread, largest (ps)    171.2 to 182.8  136.3 to 155.9  100
longest tT - tB (ns)            1.916 to 1.979  2.059 to 2.331  1.5
attenuation (dB)                39.79 (s. 1)    39.73 to 39.77  38
==============================  ==============  ==============  =========

What remains is real: tap 7 (the core schematic, no boosted-net wiring, 280 fF of Cb) opens
its top switch 0.92 ns after its bottom plate where the wired taps take 1.3 to 2.3 ns, so it
samples 136 to 156 ps early, and mismatch moves single taps' tT - tB by up to 0.5 ns.

Second attempt on the sampling instants
---------------------------------------

A turn-off deck (two samplers of 4 um and two of tap 0's 0.42 um, each with the wells, the
tap-table loads and its mim pair, inputs 1.275 and 0.525 V, 10 ps steps; signoff sim, run O)
split the wired taps' slow opening at ss_cold. tT - tB at 0.9 V for a 4 um sampler with 560 fF
of Cb per unit:

==========================================  ===========
estimated loads on the sampler              tT - tB (ns)
==========================================  ===========
none                                        0.97
gate, Cb top and shaping node only          1.15
control wiring (10.4 fF) only               1.60
all                                         1.67
all, Cb 280 fF per unit                     1.41
core schematic (none, 280 fF)               0.96
==========================================  ===========

The control wiring divides the 50 fF kick, so the control rises to within a threshold of the
Cb top plate more slowly and the pass device and the return fight longer. Three changes, each
at ss_cold and ff_hot on the same deck (tT - tB at 1.275 / 0.525 V; order is the top gate
through the input plus 0.8 V after the bottom-plate gate through 0.5 V):

=============================================  ==============  ===========  ============
change on the wired 4 um sampler               ss_cold (ns)    ff_hot order  ctl - body,
                                                               (ns)          ff_hot (V)
=============================================  ==============  ===========  ============
none (kick 50 fF, hold 1 um)                   1.57 / 1.81     0.80 / 0.92  1.958
kick 90 fF                                     1.29 / 1.35     0.66 / 0.71  2.060
kick 120 fF                                    1.26 / 1.29     0.64 / 0.68  2.111
hold device 2 um                               1.46 / 1.58     0.79 / 0.86  1.958
hold 2 um, bottom-plate nor pull-up 0.5 um     0.95 / 1.07     0.51 / 0.58  1.961
same, tap 0 (0.42 um)                          0.87 / 0.93     0.40 / 0.44  2.003
=============================================  ==============  ===========  ============

A larger kick pushes the control further past the Cb plate at ff_hot (2.06 V and more across
the return device), so it was not taken. The longer hold device lets the kick win sooner, and a
longer series pull-up in the bottom-plate nor opens the bottom plate later without touching the
closing edge, by 0.5 ns at ss_cold and 0.27 ns at ff_hot, which moves the open delay where the
order has room: 0.4 ns is left at ff_hot on tap 0 against 300 ps.

The channel now carries the 2 um hold and the 0.4 um pull-up in its fourteen schematic taps.
Tap 7 stays the core cell, with the drawn 1 um hold and 0.15 um pull-up, because the channel
is to simulate the drawn core (an earlier cut built tap 7 as a sampler, and was not taken).
The response bench with mismatch (run Q, `make check`, schematic):

=============================  ===============  ===============  ===============  =======
figure                         tt               ss_cold          ff_hot           limit
=============================  ===============  ===============  ===============  =======
longest tT - tB (ns)           0.917 to 1.029   1.215 to 1.379   0.746 to 0.834   1.5
instant spread, rms (ps)       56.7 to 58.2     91.0 to 93.9     42.2 to 43.8     30
instant spread, largest (ps)   196.7 to 200.3   324.0 to 339.9   138.1 to 140.2   100
same, without tap 7: rms (ps)  23.5 (s. 1)      24.5 to 32.3     23.6 (s. 1)
same, without tap 7: largest   54.6 (s. 1)      58.4 to 98.7     45.6 (s. 1)
attenuation (dB)               40.93 to 42.83   40.19 to 41.20   39.77 to 42.48   38
=============================  ===============  ===============  ===============  =======

The open delay is met at every corner with mismatch, so its row leaves the pending list. The
spread got worse: the fourteen schematic taps now open their bottom plates 0.21 ns (tt),
0.34 ns (ss_cold) and 0.15 ns (ff_hot) after tap 7, whose pull-up is still the drawn 0.15 um,
so tap 7 samples 151 to 364 ps early against the mean of the others, and those others spread
by 21 to 32 ps rms. The spread is now set by tap 7 being a different circuit from the taps
beside it: the drawn core's sizes and the schematic taps' sizes (and wiring estimate) have to
be the same, which is the redrawn core of the next step. Without tap 7 the rms at ss_cold on
sample 2 is still 32.3 ps, so the taps' own spread under mismatch is also near the limit.

Giving the core schematic the taps' 0.4 um pull-up as well was tried on the boost bench
(signoff sim on copies of the core cell, run P): its sampling order at ff_hot falls to 299.3
ps with the 1 um hold and 309.0 ps with a 2 um hold, against 300, because the unwired core's
top switch turns off faster than a wired tap's. The schematic core and the schematic taps
cannot both meet the order and match each other's instants while one carries no wiring and
the other an estimate; the core drawn with the taps' sizes and its extracted wiring in the
channel is the step that can.

Third attempt on the sampling instants
--------------------------------------

The drawn core now has the taps' 2 um control hold and 0.4 um bottom-plate nor pull-up
(``layout/core.tcl``: the T row's gate slot widened from 0.8 to 2.8 um so that the gate risers
of rows B and T still line up). ``signoff run signoff/core.toml --only drc,lvs,pex`` (run S):
zero DRC errors, LVS match, 8638.7 um2 (was 8461.2) and 714.2 fF of extracted wiring (was
701.9). The boost bench (signoff sim at each corner, run S, schematic) reads the sampling
order at 353.4 ps (tt), 417.0 ps (ss_cold) and 309.0 ps (ff_hot) against 300, set by the
core at 1.275 V each time. The drawn core's extracted netlist with mismatch (signoff sim of
the drawn core's configuration, run S) reads 79.8 to 80.2 dB at tt and 100.1 to 102.8 dB at
ff_hot (81.7 to 93.1 and 79.9 to 88.3 dB in run O), and at ss_cold still no figure: its top
gate stands 0.56 to 0.67 V above its tap node when the plates are grounded (0.86 to 0.98 V
before), against the post script's 0.3 V.

The response bench with mismatch (signoff sim, run S, schematic, three samples at each
corner):

=============================  ===============  ===============  ===============  =======
figure                         tt               ss_cold          ff_hot           limit
=============================  ===============  ===============  ===============  =======
longest tT - tB (ns)           0.917 to 1.029   1.216 to 1.377   0.746 to 0.834   1.5
instant spread, rms (ps)       23.96 to 25.88   33.03 to 38.29   21.21 to 23.50   30
instant spread, largest (ps)   49.01 to 62.86   83.08 to 98.32   44.42 to 50.58   100
tap 7 against the others (ps)  -44.6 to -49.6   -88.1 to -105.9  -23.4 to -27.4
same, without tap 7: rms (ps)  21.9 to 23.9     24.7 to 32.5     21.2 to 23.4
attenuation (dB)               41.39 to 42.83   41.40 to 42.04   40.29 to 41.53   38
=============================  ===============  ===============  ===============  =======

Tap 7's bottom plate now opens among the others (13.63 to 13.65 ns into its slot of the last
frame at ss_cold, the taps 13.57 to 13.71 ns), and what is left is its top switch: the core
schematic carries no boosted-net wiring, so it opens 0.47 to 0.49 ns (tt) and 0.56 to 0.60 ns
(ss_cold) after its bottom plate where the wired taps take 0.66 to 1.03 and 0.89 to 1.38 ns,
and beta weights that difference into an instant 23 (ff_hot) to 106 ps (ss_cold) early. The
largest offset is met at every corner, so its row leaves the pending list; the rms is met at
tt and ff_hot and stays open at ss_cold, where the taps'
own spread under mismatch also reaches 32.5 ps on sample 2 (tap 0, at the 0.42 um floor, 93
ps early). After three attempts the row stays in ``signoff/pending`` with this figure. What
removes tap 7's part is the extracted core in the channel, whose wiring is the estimate the
taps carry; the taps' own part needs tap 0's and tap 14's beta (0.181 against 0.155) brought
down to the others'.

The same change costs the core linearity at the slow and fast corners. The core bench on the
schematic with mismatch (signoff sim, run S) reads 91.98 to 94.42 dB at tt, 75.18 to 83.11 dB
at ss_cold and 71.02 to 72.80 dB at ff_hot, where it read 94.26 to 108.91, 110.80 to 112.36
and 93.44 to 96.34 dB with the 1 um hold and 0.15 um pull-up (run Q). Without mismatch at
ss_cold (signoff sim on copies of the core cell, run S):

==================================  ===========
core cell: hold, nor pull-up        SFDR (dB)
==================================  ===========
1 um, 0.15 um (drawn before)        107.7
2 um, 0.15 um                       95.9
1 um, 0.4 um                        79.3
2 um, 0.4 um (now)                  78.3
==================================  ===========

The longer pull-up opens the bottom plate 0.34 ns later, when the top gate has already begun
to fall, so the top switch's resistance at tB is higher and follows the input more; the
sample then carries the top plate's signal-dependent lag. The fourteen schematic taps have
carried the 0.4 um pull-up since the second attempt, and the open-delay row (tT - tB within
1.5 ns) is what asked for it there (2.06 to 2.33 ns at ss_cold without it, run O). The core
now shows what its neighbours do, and still clears the 62 dB row by 9 dB. The model bench
(signoff sim, run S) reads imd3 92.7, 82.4 and 79.1 dBc at tt, ss_cold and ff_hot, and the
model's agreement with the core 2.381 dB at tt against 3 (0.454 dB before), where both lie
near 100 dB (model 103.1 dB, core 100.7 dB); at ss_cold, where the core reads about 78 dB,
they agree within 0.356 dB, and at ff_hot within 0.063 dB.
A bottom plate that opens before the top gate starts to fall, with the top switch's own
opening brought within 1.5 ns by a faster top turn-off, is what would keep both.

The planted n-well fault, applied to a copy with this core (signoff sim of the core bench at
the three corners with three mismatch samples, run S), reads 63.58 to 68.81 dB, so it is
still not caught by core_sfdr and stays a listed miss; 63.58 dB at ss_cold is 1.6 dB above
the row.

Model openings outside the phase slot
-------------------------------------

With the planted fault that ties every Cb's bottom plate to vss, the model's fit at ss_cold
gave delays from -1.24 us to +30.6 us (the switches do not track, so the fit has no meaning),
and the model carried the taps along their last slope over that span; its output grew to
-inf or nan within a few frames and the model bench stopped without a figure, so the fault
was not caught. The model now opens no switch before its phase rose and none later than one
25 ns slot after its phase fell. The unfaulted model's delays lie within a nanosecond, where
neither bound acts: at tt the model bench still reads imd3 92.245 dB and agreement 0.454 dB
(run O). With the fault, on a patched copy (signoff sim, run O), the model bench
reads imd3 8.7 dB and model agreement 4.9 dB at ss_cold, where it gave no figure before,
and imd3 55.4 dB at ff_hot (with the earlier bound alone).

Extracted core at ss_cold
-------------------------

The core configuration's bench with the extracted core and mismatch (run O) read 81.7 to
93.1 dB at tt and 79.9 to 88.3 dB at ff_hot, and at ss_cold its top gate still stood 0.86 to
0.98 V above the tap node when the plates were grounded 4 ns after the phase fell, so the post
script gives no figure there: the drawn core, with 280 fF of Cb and its drawn control wiring,
turns off later than the read. It stays open until the core is redrawn against its wiring.

As tap 7 of the channel the same late turn-off makes the tap sample late against the other
taps, an error that grows with frequency, so the attenuation at ss_cold falls below the
specification's 38 dB. When the extracted core takes the schematic's place, the channel's
estimated top-plate load on t7p and t7n must go, because the extraction already holds that
plate.

CI over its time
----------------

The revision with the response bench's 20 ps grid did not finish CI within 7200 s; the one
before it, without the grid, took 6383 s. Two causes were found, and neither is a figure of
the circuit.

- After every breakpoint ngspice restarts from a tenth of the gap to the next one, so a
  breakpoint grid costs steps in proportion to its number, not its span. Read on copies of
  the response deck over its first frame at ss_cold (signoff sim, run P), the grid took 14,663
  steps to 0.55 us at a 20 ps pitch, 6,756 at 50 ps and 4,149 at 100 ps. Every opening read
  with the 50 ps grid lay within 3 ps of the 20 ps grid's, and with the 100 ps grid within
  10 ps, so the bench now uses 50 ps.
- signoff runs the planted faults after every bench has ended and gives each the
  configuration's cores divided by the number of faults: one core each on eight cores, so the
  n-well fault's nine core-bench runs and the Cb fault's three model runs ran in turn.

signoff runs the rows in the specification's order, so with as many run slots as cores the
ten response runs took the whole machine first. In run Q (``make check``, 8 cores, the channel
configuration on ten slots) they ran from 0 to 51 minutes, and the channel runs (35 minutes
each), stress runs (28), power run (31) and model runs only after them, so the benches took
5499 s while the machine's own work was about 650 core minutes, some 81 minutes of 8 cores.
The channel configuration now runs on five slots more than the machine has, so that channel
and power runs can start beside the response runs (in run R two channel runs and the power run
did, and the stress runs still waited for the model runs) and each of the five faults
gets two cores, and the drawn core's configuration, whose benches are short, on two. A whole-
channel run then shares its core with up to two others and takes up to about 70 minutes of
its 90-minute limit. The response bench also steps at most 4 ns outside its grid (below).

Other ways to shorten the whole-channel decks were tried on copies at tt (run P):

- The 40 MHz clock as Verilog events inside the generator's co-simulation in place of the
  analog clock source, whose four corners per period are breakpoints: 2,160 steps in the first
  microsecond against 3,112. Icarus reported a time reversal when the solver stepped back
  past a clock event (at trtol 1, and at ss_cold with a grid), an error that voids a run, so
  this was not taken.
- Dropping tmax or using gear integration was slower, and KLU was slower on this deck as
  before. A tmax of 4 ns saved 11% of the steps and moved frame 1's output by 0.01%, and was
  taken for the response bench only; the channel and stress benches were not tried with it.

Tried in run S on copies of the response deck of run P (1 ns step limit) over its first
microsecond at tt:

- The sixteen phases as pulse sources with the generator's timing (the clock's 50 ps to its
  threshold, the bridges' and the co-simulation's 10 ps each, the fall buffers' 100 ps plus
  the routed offsets, 300 ps ramps into the kit buffers), in place of the clock, its bridge
  and the co-simulated generator: 2,554 accepted steps against 3,112 and 172 s against 192 s,
  but frame 1's output moved from 3.9285 to 3.8703 mV (1.5%), a change of step pattern that
  trtol 7 does not absorb, and the bench would no longer run the logic that acts in the
  channel. Not taken.
- KLU on that copy had not finished after 271 s of CPU where Sparse took 172 s; the
  response deck stays on Sparse.

The record itself cannot be much shorter: each frame gives one output per side, so fifteen
weights and the offset need sixteen frames, and the instants' frame shares the last of them.

The run slots are also bounded by memory: every whole-channel ngspice run holds about 1.24 GB
from its start (1.90 GB for the power deck, with the generator's cells), so the 23 GB of this
machine carry about fifteen of them at once, the thirteen slots of the channel configuration
and the two of the drawn core's. More slots would start the channel and stress runs beside
the response runs, but could not all be held.

Run T (``.ci/run`` on a clean clone, 6885 s) showed what set its end: the ff_hot channel run
waited for a slot until the first response run ended at 67 minutes and ended at 103, while
the stress runs ended by 97. The channel configuration now has fourteen slots and the drawn
core one, the same fifteen runs at once, so that a fourth lane takes that channel run beside
the response runs; the drawn core's nine short runs then go one at a time. This has not been
through a whole ``.ci/run``.

The same copies show how far trtol 7 moves a single frame's output, read 50 ns after the
sharing phase as the response bench reads it, first microsecond at tt, schematic:

=============================  ==========  ==========
frame output (mV), 0.3 V step  trtol 7     trtol 1
=============================  ==========  ==========
frame 0 (tap 0 stepped)        0.5377      0.6331
frame 1 (tap 1 stepped)        3.9285      3.9594
=============================  ==========  ==========

Tap 0's weight moves by 15% at trtol 7 and tap 1's by 0.8%; the other frames were not
compared. At tt the attenuation read 41.99 dB at trtol 7 against 42.59 dB at trtol 1 (Whole-
channel run time), and how much of that difference comes from the small taps' weights has not
been separated. The response bench stays at trtol 7, which CI's time needs, and its
attenuation figure carries that error.

Kick path during tracking
-------------------------

The boost bench with every transistor's terminal stress probed (a copy of the deck outside CI,
schematic, ff_hot) shows that the local inverter's worst moment is not a turn-off or turn-on
edge. It is the falling ramp of 0.6 V/ns at the input while the switch tracks. The bottom
plate follows the input, the pass control is held on the bottom plate, and the kick capacitor
carries about 30 uA into the inverter's output, which only the 2 um NMOS holds. The output
falls to -0.286 V and the PMOS reads 2.266 V from drain to source (tap 0), 2.226 V in the
core. The pass control must
follow the input while the switch tracks, so a kick capacitor whose rail plate sits on a rail
in that phase always carries the input's slope into a rail stage.

Three changes of the kick path were tried on that copy of the boost bench, and none was kept:

- No kick capacitor, and an NMOS gated by the switch gate between the pull-up PMOS and the pass
  control, so the control tracks with nothing on a rail and phi's fall lifts it directly. The
  inverter left the worst list (the new device read 2.151 V from drain to bulk at start-up),
  but a rail pull-up cannot lift the control above vdd. The latch completed only at the bottom
  plate release, and the top gate fell 1.30 to 1.50 ns after the bottom-plate gate at ff_hot
  against 0.31 to 0.50 ns before.
- The inverter's NMOS on the bottom plate instead of vss, so its output tracks with the pass
  control and the tracking current returns to the bottom plate. The inverter left the worst
  list at ff_hot, but the kick becomes vdd minus the input. At 1.275 V the top gate fell
  1.38 to 1.51 ns after the bottom-plate gate at ff_hot and 1.94 to 2.18 ns at ss_cold, where
  the response bench holds tT - tB to 1.5 ns.
- A floating plate. Devices on the inverter output connect the plate to it at the turn-off
  edge and, through a second delay of phib, for about 2 ns after turn-on, so the plate is
  reset near vss once the control has settled and floats while the switch tracks. With NMOS
  on the output the plate was left at 1.43 V (the delayed phib alone closed too early) or
  0.22 V (the second delay), and the kick lost a threshold, so the top gate fell 0.96 to
  1.84 ns after the bottom-plate gate. A PMOS gated by phi passes the full edge and brought
  the order back to 0.32 to 0.63 ns. But the floating plate follows a moving input: the ramp
  took it to -0.54 V, 2.52 V across the PMOS's drain junction to its n-well, and after the
  latch it rose to 2.16 V above vss on the reset device's drain. The inverter output itself
  stayed within 30 mV of the rails once its NMOS was short.

The kick must step the control by about vdd whatever the input, so the plate has to be near
vss before the edge and driven from a rail at the edge. A plate that stays on a rail while
the control tracks carries the input's slope into the rail stage, and a plate that floats
moves with the input past the rails. The stress bench's input has the same 0.6 V/ns edges
(0.6 V per side in 1 ns at the reversal), so it would show both. These attempts are dev runs
of the boost bench copy on the schematic, and the kick path is still the one of run T.

The stress bench's worst device, the output reset bootstrap's inverter, sees a different
moment. Its waveforms at ff_hot (run U) show
the output reset bootstrap's inverter output falling to -0.280 V as phir falls, once in each
of the ten frames: the 2 um NMOS dumps its channel charge on the output before the PMOS has
turned on. Both moments come from that long pull-down, so it is now a 0.15 um device of the
same width. This is a size change, not the change of the kick path that the budget asks:
the rail plate still follows the pass control, but the inverter now holds it within 90 mV
of the rails (2.067 V on the reset bootstrap's inverter, 2.059 V on the core's, stress bench
at ff_hot, run U). At turn-on the pass control stays at or above 0.14 V, so the short device
does not bring back the control below ground that the long one was drawn for.

The short pull-down lets the kick start about 0.1 ns earlier at every corner, which took
the core's sampling order to 218, 249 and 301 ps at ff_hot, tt and ss_cold (boost bench),
against 309, 353 and 417 ps before. A load on the late copy of the phase that grew with the
switch in every tap (xd1c 0.9 um per um of switch) gave the order back but widened the
instants' spread at tt to 30.97 to 32.60 ps rms (response bench, three mismatch samples),
because it moved the large taps against the small ones. Only the core carries the larger
load now (xd1c 3.6 um wide), which gives 313, 374 and 527 ps, and moves tap 7, which sampled
88 to 106 ps early at ss_cold, towards the wired taps.

The same probes show a second group of kicked rail nodes. The bottom-plate nor's output rose
to 2.173 V in the stress bench at ff_hot as the share signal rose, coupled through the 0.4 um
series PMOS before the short NMOS discharged it (2.196 V for tap 0 in the boost bench). The
share buffer's pull-up is now a quarter of the pull-down (0.84 um), so share rises more
slowly and the nor output stays at 2.094 V. A slower fall as well (0.84 um pull-down) changed
nothing and was taken back. The worst device of the stress bench is now tap 0's nor: its
output falls to -0.172 V as ph0 falls from the generator in about 0.1 ns, once a frame,
because the turning-off input NMOS and the series PMOS couple the edge onto a node that only
the minimum inverter of tap 0 loads (2.1519 V on that inverter's PMOS, gate to source).

The drivers' rail devices are kicked the same way. Phib dipped to -0.109 V when the phi
side's nor output fell, through the two devices of that nor that phib gates, against the
small taps' 0.42 um output NMOS. The output stages of every driver are now at least the
core's (1.6 um PMOS, 0.8 um NMOS): in the boost bench at ff_hot tap 0's phib side reads
2.048 V against 2.089 V, and at ss_cold the response bench moved little with that change
alone (instants 33.22 to 37.07 ps rms, open delay 1.204 to 1.361 ns, attenuation 41.21 to
42.31 dB, three mismatch samples, run U). The late copy of the phase (phx) still falls to
-0.107 V when the phase rises, because the input nor's output falls fast and couples through
the 1.68 um PMOS gated by phx while only the minimum NMOS of the second inverter holds it; it
sets the 2.087 V of the drivers in the stress bench. A load on phx large against that
Miller capacitance would also delay the late copy's fall, which moves the top switches'
opening against the 1.5 ns limit on tT - tB.

With these changes, and the late-copy load that grew with the switch, the stress bench at
ff_hot read 2.1519 V (run U) against 2.2612 V in run T, and its rail maximum 2.0813 V. With
the load on the core alone, the response bench reads, with three mismatch samples (run U):

=============================  ===============  ===============  ===============  =======
figure                         tt               ss_cold          ff_hot           limit
=============================  ===============  ===============  ===============  =======
instant_spread (ps rms)        25.22 to 26.54   29.98 to 34.10   22.93 to 24.86   30
instant_spread_max (ps)        56.19 to 67.97   59.84 to 97.16   50.17 to 53.66   100
open_delay (ns)                0.835 to 0.951   1.123 to 1.291   0.674 to 0.763   1.5
attenuation (dB)               40.60 to 41.79   38.99 to 42.04   40.23 to 41.09   38
=============================  ===============  ===============  ===============  =======

The rms spread at ss_cold is still above its limit in two of the three samples, and the
first sample's attenuation at ss_cold lies within 1 dB of the 38 dB limit (41.40 dB in run T).
The extracted core, drawn with the short pull-down and the 3.6 um late-copy load, reads
87.3 to 89.0 dB of core SFDR at tt (three mismatch samples, run U), against 79.8 to 80.2 dB
in run T. At ss_cold it still gives no figure, with the top gate 0.79 to 0.88 V above its tap
node when the plates are grounded. The model bench at tt reads 2.817 dB of model agreement
(model 95.65 dB, core 92.83 dB) against the 3 dB limit, and imd3 84.2 dBc. The boosted-well
fault on a patched copy still leaves the core SFDR at 67.3 to 67.9 dB (tt), 68.5 to
69.0 dB (ss_cold) and 75.0 to 78.1 dB (ff_hot), above 62 dB.

Run V (``.ci/run`` on this revision) repeats these figures and adds the channel bench. Its
SFDR is 81.5, 74.2 and 75.1 dB at tt, ss_cold and ff_hot (79.5, 81.6 and 71.0 dB in run T).
The outputs now step by 3.4 to 5.8 mV in common mode as the ph15 switches open, against 0.74
to 1.08 mV in run T, and the output common mode rose to 0.762 V at tt (0.743 V). Both the
short pull-down, which speeds the output bootstraps' turn-off, and the slower share rise
changed at once, and the two have not been separated.

The boosted maximum itself cannot reach 1.93 V at ff_hot with the present definition. A
device counts as boosted when any of its terminals ever exceeds vdd by 50 mV, and its worst
pair is taken over the whole run. Cb is charged to the full supply in the off phase, with the
switch gate on vss, so the top-plate charger, the latch PMOS and the bypass inverter read
1.98 V from gate to source at ff_hot there, while the same devices are boosted in the
tracking phase. Only their stress while boosted can be held to a times vdd, and the bench
would need the pair voltage at the instants when a terminal is above the supply to show it.
The stress row stays in ``signoff/pending``.
