FIR sampler channel
===================

The IP is one channel of a passive charge-sharing FIR anti-aliasing sampler for the receive
baseband of a low-power radio, at transistor level on SKY130. It samples a differential input
on fifteen MIM capacitor pairs in turn, one per period of a 40 MHz clock, and shares their
charge with the ADC's sampling capacitor once per 400 ns frame. The result is a 15-tap FIR
response (-3 dB at 1.72 MHz) ahead of a 2.5 MS/s output, and four channels offset by four
clock periods feed a 10 MS/s SAR ADC. Every sampling switch is an NMOS switch bootstrapped
from the 1.8 V core supply, with a shaped gate rise and a two-step turn-off, so no boosted rail
or thick-oxide device is needed. The filter principle and its coefficient set (scaled here by
eight) follow P. Harpe, "A Compact 10b SAR ADC with Unit-Length Capacitors and a Passive FIR
Filter", Section III.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - inp, inn
     - analog in
     - differential input, 0.9 V common mode, 1.2 Vppd full scale
   * - outp, outn
     - analog out
     - differential output onto the ADC capacitor (1998.4 fF per side, external)
   * - ph0 .. ph15
     - digital in
     - phases from the phase generator; ph0 .. ph14 sample taps 0 to 14, ph14 resets the
       outputs, ph15 shares
   * - clk
     - digital in
     - 40 MHz clock of the phase generator
   * - rst_n
     - digital in
     - asynchronous reset of the generator, released synchronously on a falling clock edge
   * - slot[1:0]
     - digital in
     - first phase after reset, (16 - 4 slot) mod 16, one value per channel of the four
   * - sync
     - digital in
     - frame sync; high on a falling edge reloads the ring with the slot's phase
   * - vdd, vss
     - supply
     - one supply for the analog blocks and the logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
   * - supply vdd (V)
     - 1.62
     - 1.8
     - 1.98
   * - temperature (C)
     - -40
     - 27
     - 85
   * - clock (MHz)
     -
     - 40
     -
   * - input common mode (V)
     -
     - 0.9
     -
   * - input (Vppd)
     -
     -
     - 1.2 (1.5 absolute maximum)
   * - source resistance per side (kOhm)
     -
     - 1
     -

Performance
-----------

Every row of the specification, with its figure, the corners it covers and the run that made
it. Runs E, H and I are described in the README (E: the drawn core's own configuration, H:
the CI run, I: signoff sim on the final revision). Schematic means transistors with kit
models, junction areas and estimated wire loads, with the phase generator running in Icarus.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - corners
     - source
     - run
   * - channel SFDR (function, function_typical)
     - 74.5 dB (tt), 80.5 dB (ss_cold), 73.5 dB (ff_hot)
     - at least 60 dB, 62 dB at tt
     - all
     - schematic
     - H
   * - core SFDR, drawn core
     - 62.4 dB (tt), 65.6 dB (ss_cold), 66.0 dB (ff_hot), worst of 3 mismatch samples
     - at least 62 dB
     - all
     - extracted
     - E
   * - core SFDR in the channel configuration
     - 82.9 dB (tt), 70.6 dB (ss_cold), 63.6 dB (ff_hot), worst of 3 mismatch samples
     - at least 62 dB
     - all
     - schematic
     - I
   * - core SFDR stretch
     - 83.3 dB
     - at least 70 dB
     - tt
     - schematic
     - I
   * - attenuation, 9 to 11 MHz against 1 MHz
     - 40.4 dB worst (ff_hot, mismatch sample 3), 41.8 dB at tt
     - at least 38 dB
     - all, 3 mismatch samples
     - schematic
     - H
   * - -3 dB bandwidth against 1.7217 MHz
     - -0.36%
     - within 5%
     - tt
     - schematic
     - H
   * - output noise, differential (a ``.noise`` estimate of the sampled kT/C)
     - 57.1 uV (tt), 47.2 uV (ss_cold), 66.6 uV (ff_hot)
     - at most 120 uV
     - all
     - schematic
     - H
   * - two-tone IMD3, 0.9 and 1.1 MHz, 0.6 Vppd each
     - 95.2 dBc (tt), 77.6 dBc (ss_cold), 86.9 dBc (ff_hot)
     - at least 60 dBc
     - all
     - model
     - H
   * - model against core, single-tap SFDR
     - 0.82 dB (model 94.37 dB, core 93.55 dB)
     - at most 3 dB
     - tt
     - model and schematic
     - I
   * - power, channel with generator and clock buffer
     - 79.9 uW
     - at most 150 uW
     - tt
     - schematic, routed generator cells
     - H
   * - largest terminal voltage of any transistor
     - 2.112 V (tt), 1.950 V (ss_cold), 2.272 V (ff_hot), not met
     - at most 1.98 V
     - all
     - schematic
     - H
   * - generator logic bench and reset test
     - 0 failures, 0 unknown outputs
     - 0
     - none (RTL)
     - Icarus
     - H
   * - routed generator, setup and hold slack, violations
     - 5.724 ns, 0.164 ns, 0
     - at least 0 ns, at least 0 ns, 0
     - ss_n40C_1v60 and ff_100C_1v95, 5% derate
     - routed
     - H

The stress row is not met. The local inverter that kicks each bootstrap's pass control is
pulled outside the rails through its kick capacitor, and the drawn core is not yet simulated
in the channel. Both stand with their figures in ``signoff/pending``, which also lists the
other open items.

Output
------

The differential DC gain is just under 0.5, set by CFIR / (CFIR + CADC + Cout) with
CADC = CFIR = 1998.4 fF. The output common mode is 0.745 V at tt and 0.733 V at ss_cold
(run H), below the input's 0.9 V, because each output bootstrap's bottom-plate net is charged
from its output at every sharing phase. The ADC must accept that common mode.

Power by block
--------------

.. list-table::
   :header-rows: 1

   * - block
     - power at tt (uW)
   * - samplers, drivers, bootstraps and share (analog supply)
     - 36.8
   * - phase generator with its clock tree, and the clock buffer
     - 43.1
   * - total
     - 79.9

The figures come from the power bench in run H, two frames after settling with a 1.2 Vppd tone.
The kit's standard-cell netlists carry no diffusion areas and the deck has no wire
capacitance on the generator, so the generator's share is an underestimate.

Area
----

The drawn core (tap 7 sampler with its driver and the C7 pair) covers 8860.8 um2 and carries
627.7 fF of extracted wiring capacitance (run E).

.. image:: core_layout.png

Curves
------

The curves are drawn by ``make plots`` (``doc/plots.py``) from the recorded runs named on each
plot.

Frequency response of the transistor-level channel (tap weights and sampling instants from
the response bench) against the ideal coefficient set:

.. image:: response.png

Decimated output spectrum of the channel at tt, 16 output samples of a 468.75 kHz tone at
1.2 Vppd:

.. image:: spectrum.png

Core SFDR over the corners and mismatch samples. This plot comes from run H, whose core bench
ran at reltol 1e-4 on the core's schematic:

.. image:: core_sfdr.png

Channel SFDR against input amplitude at 0.9 MHz, from the real-number model through four
interleaved channels. The model was fitted at tt on an earlier revision of the circuits:

.. image:: sfdr_amplitude.png
