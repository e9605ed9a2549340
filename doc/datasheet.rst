FIR sampler channel
===================

The IP is one channel of a passive charge-sharing FIR anti-aliasing sampler for the receive
baseband of a low-power radio, at transistor level on SKY130. It samples a differential input
on fifteen MIM capacitor pairs in turn, one per period of a 40 MHz clock, and shares their
charge with the ADC's sampling capacitor once per 400 ns frame. The result is a 15-tap FIR
response (-3 dB at 1.72 MHz) ahead of a 2.5 MS/s output, and four channels offset by four
clock periods feed a 10 MS/s SAR ADC. Every sampling switch is an NMOS switch bootstrapped
from the 1.8 V core supply, with a shaped gate rise and a two-step turn-off, so no boosted rail
or thick-oxide device is needed. Each sample is frozen first at the tap capacitors' bottom
plates, whose own NMOS switches open at the fall of the phase before the bootstrapped switch. The filter principle and its coefficient set (scaled here by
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
it. Run T is `.ci/run` on a clean clone of this circuit, runs S, O and M sets of single-bench
runs, all described in the README. Schematic means transistors with kit models, junction areas and
estimated wire loads, with the phase generator running in Icarus.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - corners
     - source
     - run
   * - channel SFDR (function, function_typical)
     - 79.5 dB (tt), 81.6 dB (ss_cold), 71.0 dB (ff_hot)
     - at least 60 dB, 62 dB at tt
     - all
     - schematic
     - T
   * - core SFDR, drawn core
     - 79.8 to 80.2 dB (tt), 100.1 to 102.8 dB (ff_hot), three mismatch samples at reltol 1e-5; no figure at ss_cold, where the top gate still stands 0.56 to 0.67 V above the tap when the plates are grounded; not met
     - at least 62 dB
     - all
     - extracted
     - T
   * - core SFDR in the channel configuration
     - 92.0 to 94.4 dB (tt), 75.2 to 83.1 dB (ss_cold), 71.0 to 72.8 dB (ff_hot), three mismatch samples at reltol 1e-5
     - at least 62 dB
     - all
     - schematic
     - T
   * - core SFDR stretch
     - 99.4 dB
     - at least 70 dB
     - tt
     - schematic
     - T
   * - attenuation, 9 to 11 MHz against 1 MHz
     - 41.39 to 42.83 dB (tt), 41.40 to 42.04 dB (ss_cold), 40.29 to 41.53 dB (ff_hot), three mismatch samples, trtol 7
     - at least 38 dB
     - all, 3 mismatch samples
     - schematic
     - T
   * - -3 dB bandwidth against 1.7217 MHz
     - +0.195%
     - within 5%
     - tt
     - schematic
     - T
   * - output noise, differential (a ``.noise`` estimate of the sampled kT/C)
     - 57.1 uV (tt), 47.2 uV (ss_cold), 66.8 uV (ff_hot)
     - at most 120 uV
     - all
     - schematic
     - T
   * - two-tone IMD3, 0.9 and 1.1 MHz, 0.6 Vppd each
     - 92.7 dBc (tt), 82.4 dBc (ss_cold), 79.1 dBc (ff_hot)
     - at least 60 dBc
     - all
     - model
     - T
   * - model against core, single-tap SFDR
     - 2.38 dB (model 103.1 dB, core 100.7 dB)
     - at most 3 dB
     - tt
     - model and schematic
     - T
   * - power, channel with generator and clock buffer
     - 94.2 uW in all; analog part 51.3 uW
     - at most 150 uW
     - tt
     - schematic, routed generator cells
     - T
   * - largest terminal voltage of any transistor
     - 2.2612 V (ff_hot), 2.1013 V (tt), 1.9519 V (ss_cold), not met
     - at most 1.98 V
     - all
     - schematic
     - T
   * - sampling order, bottom plate ahead of top switch
     - 353 ps (tt), 417 ps (ss_cold), 309 ps (ff_hot)
     - at least 300 ps
     - all
     - schematic
     - T
   * - effective instants, rms and largest spread
     - 23.96 to 25.88 and 49.01 to 62.86 ps (tt), 33.03 to 38.29 and 83.08 to 98.32 ps (ss_cold), 21.21 to 23.50 and 44.42 to 50.58 ps (ff_hot), three mismatch samples; the rms not met at ss_cold
     - at most 30 and 100 ps
     - all, 3 mismatch samples
     - schematic
     - T
   * - delay from bottom-plate opening to top-switch opening
     - 0.917 to 1.029 ns (tt), 1.216 to 1.377 ns (ss_cold), 0.746 to 0.834 ns (ff_hot), three mismatch samples
     - at most 1.5 ns
     - all, 3 mismatch samples
     - schematic
     - T
   * - generator logic bench and reset test
     - 0 failures, 0 unknown outputs
     - 0
     - none (RTL)
     - Icarus
     - T
   * - routed generator, setup and hold slack, violations
     - 5.724 ns, 0.164 ns, 0
     - at least 0 ns, at least 0 ns, 0
     - ss_n40C_1v60 and ff_100C_1v95, 5% derate
     - routed
     - T

The stress row, the effective-instant rms at ss_cold and the drawn core's SFDR at ss_cold are not met. They stand with their figures in
``signoff/pending``, which also lists the other open items. The channel's benches simulate
the core's schematic with the drawn top plate as an estimated load.

Output
------

The differential DC gain is just under 0.5, set by CFIR / (CFIR + CADC + Cout) with
CADC = CFIR = 1998.4 fF. The output common mode is 0.743 V at tt, 0.728 V at ss_cold and 0.756 V at ff_hot (run T),
below the input's 0.9 V, because each output bootstrap's bottom-plate net is charged
from its output at every sharing phase. The ADC must accept that common mode.

Power by block
--------------

.. list-table::
   :header-rows: 1

   * - block
     - power at tt (uW)
   * - samplers, drivers, bootstraps and share (analog supply)
     - 51.5
   * - phase generator with its clock tree, and the clock buffer
     - 42.7
   * - total
     - 94.2

The figures come from the power bench in run T, two frames after settling with a 1.2 Vppd
tone. The channel bench reads 51.3 uW on the analog supply over sixteen frames (run T).
The kit's standard-cell netlists carry no diffusion areas and the deck has no wire
capacitance on the generator, so the generator's share is an underestimate.

Area
----

The drawn core (tap 7 sampler with its bottom-plate switches, its driver and the C7 pair)
covers 8638.7 um2 and carries 714.2 fF of extracted wiring capacitance (run S). Its C7 MIM is
10.43 um a side, so that with its 19.5 fF of drawn top plate it holds C7.

.. image:: core_layout.png

Curves
------

The curves are drawn by ``make plots`` (``doc/plots.py``) from the recorded runs named on each
plot. They come from run K, before the bottom-plate change, and were not redrawn on this
revision.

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
