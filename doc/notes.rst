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
discharged tap within 1.98 V. The pass PMOS is now 1 um long. It limits the gate current and
gives 1.4 V/ns at tt, 0.44 V/ns at ss_cold and 1.8 V/ns at ff_hot (core-sized bootstrap,
DC input). A 1.5 um device gave 0.87 V/ns at tt but left the gate 70 mV short of its final
value at the end of the 12.5 ns phase at ss_cold.

Boost above 0.75
----------------

With Cb of 80 fF per 4 um of switch the boost was 0.77 with the input at 1.2 V and 0.81 at
0.6 V. The boost rises as the reference falls, because the junctions on the gate node lose
capacitance. Cb is now 43 fF per 4 um, which gives 0.70 at 0.9 V and 27 C and 0.75 at 0.6 V at
ss_cold. The output and reset bootstraps drive different loads and reached 0.79 and 0.75 at
the same ratio. Their Cb was set from the measured boost (225 fF and 34 fF).

Pass gate control lagging at low temperature
--------------------------------------------

At ss_cold the node that turns the pass PMOS on stopped 0.1 V above the bottom plate. Its
pull-down had phi (vdd) on its gate and lost drive as the bottom plate rose to the input. A
second NMOS gated by the boosted gate now holds that node on the bottom plate.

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
400 ns run. Most time goes into the device model evaluation at the many switching edges of
every period.

ngspice limits met in the benches
---------------------------------

``meas ... find v(a,b)`` is not accepted; the difference is formed with ``let`` first. The
``pwl()`` function of a B source takes literal points only.
