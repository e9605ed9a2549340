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
it. Run K is the CI run described in the README. Schematic means transistors with kit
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
     - 75.9 dB (tt), 77.6 dB (ss_cold), 71.0 dB (ff_hot)
     - at least 60 dB, 62 dB at tt
     - all
     - schematic
     - K
   * - core SFDR, drawn core
     - 68.0 dB (tt), 68.9 dB (ss_cold), 69.5 dB (ff_hot), worst of 3 mismatch samples
     - at least 62 dB
     - all
     - extracted
     - K
   * - core SFDR in the channel configuration
     - 83.2 dB (tt), 70.8 dB (ss_cold), 63.3 dB (ff_hot), worst of 3 mismatch samples
     - at least 62 dB
     - all
     - schematic
     - K
   * - core SFDR stretch
     - 86.8 dB
     - at least 70 dB
     - tt
     - schematic
     - K
   * - attenuation, 9 to 11 MHz against 1 MHz
     - 39.8 dB worst (ss_cold, mismatch sample 1), 41.9 dB at tt
     - at least 38 dB
     - all, 3 mismatch samples
     - schematic
     - K
   * - -3 dB bandwidth against 1.7217 MHz
     - -0.36%
     - within 5%
     - tt
     - schematic
     - K
   * - output noise, differential (a ``.noise`` estimate of the sampled kT/C)
     - 57.1 uV (tt), 47.2 uV (ss_cold), 66.6 uV (ff_hot)
     - at most 120 uV
     - all
     - schematic
     - K
   * - two-tone IMD3, 0.9 and 1.1 MHz, 0.6 Vppd each
     - 95.4 dBc (tt), 77.8 dBc (ss_cold), 87.0 dBc (ff_hot)
     - at least 60 dBc
     - all
     - model
     - K
   * - model against core, single-tap SFDR
     - 1.63 dB (model 97.01 dB, core 95.38 dB)
     - at most 3 dB
     - tt
     - model and schematic
     - K
   * - power, channel with generator and clock buffer
     - 79.9 uW
     - at most 150 uW
     - tt
     - schematic, routed generator cells
     - K
   * - largest terminal voltage of any transistor
     - 2.123 V (tt), 1.944 V (ss_cold), 2.263 V (ff_hot), not met
     - at most 1.98 V
     - all
     - schematic
     - K
   * - generator logic bench and reset test
     - 0 failures, 0 unknown outputs
     - 0
     - none (RTL)
     - Icarus
     - K
   * - routed generator, setup and hold slack, violations
     - 5.724 ns, 0.164 ns, 0
     - at least 0 ns, at least 0 ns, 0
     - ss_n40C_1v60 and ff_100C_1v95, 5% derate
     - routed
     - K

The stress row is not met. The local inverter that kicks each bootstrap's pass control is
pulled outside the rails through its kick capacitor. The channel's benches simulate the
core's schematic with the drawn top plate's wire as an estimated load, because the extracted
core's gate falls later than the schematic taps'. Both stand with their figures in ``signoff/pending``, which also lists the
other open items.

Output
------

The differential DC gain is just under 0.5, set by CFIR / (CFIR + CADC + Cout) with
CADC = CFIR = 1998.4 fF. The output common mode is 0.745 V at tt, 0.733 V at ss_cold and
0.756 V at ff_hot (run K), below the input's 0.9 V, because each output bootstrap's bottom-plate net is charged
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

The figures come from the power bench in run K, two frames after settling with a 1.2 Vppd tone.
The kit's standard-cell netlists carry no diffusion areas and the deck has no wire
capacitance on the generator, so the generator's share is an underestimate.

Area
----

The drawn core (tap 7 sampler with its driver and the C7 pair) covers 6594.9 um2 and carries
586.2 fF of extracted wiring capacitance (run K). Its C7 MIM is 10.45 um a side, so that with
its 18.9 fF of drawn top-plate wiring it holds C7.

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

Core SFDR of the core's schematic in the channel configuration over the corners and mismatch
samples (run K):

.. image:: core_sfdr.png

Channel SFDR against input amplitude at 0.9 MHz, from the real-number model through four
interleaved channels, fitted at tt (``make model-sweep``):

.. image:: sfdr_amplitude.png
