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
     - 81.5 dB (tt), 74.2 dB (ss_cold), 75.1 dB (ff_hot)
     - at least 60 dB, 62 dB at tt
     - all
     - schematic
     - V
   * - core SFDR, drawn core
     - 87.3 to 89.0 dB (tt), 92.5 to 112.7 dB (ff_hot), three mismatch samples at reltol 1e-5; no figure at ss_cold, where the top gate still stands 0.79 to 0.88 V above the tap when the plates are grounded; not met
     - at least 62 dB
     - all
     - extracted
     - V
   * - core SFDR in the channel configuration
     - 90.7 to 92.0 dB (tt), 102.5 to 104.9 dB (ss_cold), 91.0 to 91.4 dB (ff_hot), three mismatch samples at reltol 1e-5
     - at least 62 dB
     - all
     - schematic
     - V
   * - core SFDR stretch
     - 98.4 dB
     - at least 70 dB
     - tt
     - schematic
     - V
   * - attenuation, 9 to 11 MHz against 1 MHz
     - 40.60 to 41.79 dB (tt), 38.99 to 42.04 dB (ss_cold), 40.23 to 41.09 dB (ff_hot), three mismatch samples, trtol 7, with the core schematic at tap 7. With the drawn core at tap 7 the row fails at ss_cold
     - at least 38 dB
     - all, 3 mismatch samples
     - schematic
     - V
   * - -3 dB bandwidth against 1.7217 MHz
     - -0.655%
     - within 5%
     - tt
     - schematic
     - V
   * - output noise, differential (a ``.noise`` estimate of the sampled kT/C)
     - 57.1 uV (tt), 47.1 uV (ss_cold), 66.8 uV (ff_hot)
     - at most 120 uV
     - all
     - schematic
     - V
   * - two-tone IMD3, 0.9 and 1.1 MHz, 0.6 Vppd each
     - 84.2 dBc (tt), 78.8 dBc (ss_cold), 86.7 dBc (ff_hot)
     - at least 60 dBc
     - all
     - model
     - V
   * - model against core, single-tap SFDR
     - 2.82 dB (model 95.7 dB, core 92.8 dB) against the core schematic. The drawn core reads 87.3 to 89.0 dB at tt (run V), more than 3 dB below the model
     - at most 3 dB
     - tt
     - model and schematic
     - V
   * - power, channel with generator and clock buffer
     - 95.6 uW in all; analog part 49.0 uW
     - at most 150 uW
     - tt
     - schematic, routed generator cells
     - V
   * - largest terminal voltage of any transistor
     - 2.1519 V (ff_hot), 2.0349 V (tt), 1.9475 V (ss_cold), not met
     - at most 1.98 V
     - all
     - schematic
     - V
   * - sampling order, bottom plate ahead of top switch
     - 374 ps (tt), 527 ps (ss_cold), 313 ps (ff_hot)
     - at least 300 ps
     - all
     - schematic
     - V
   * - effective instants, rms and largest spread
     - 25.22 to 26.54 and 56.19 to 67.97 ps (tt), 29.98 to 34.10 and 59.84 to 97.16 ps (ss_cold), 22.93 to 24.86 and 50.17 to 53.66 ps (ff_hot), three mismatch samples; the rms not met at ss_cold
     - at most 30 and 100 ps
     - all, 3 mismatch samples
     - schematic
     - V
   * - delay from bottom-plate opening to top-switch opening
     - 0.835 to 0.951 ns (tt), 1.123 to 1.291 ns (ss_cold), 0.674 to 0.763 ns (ff_hot), three mismatch samples
     - at most 1.5 ns
     - all, 3 mismatch samples
     - schematic
     - V
   * - generator logic bench and reset test
     - 0 failures, 0 unknown outputs
     - 0
     - none (RTL)
     - Icarus
     - V
   * - routed generator, setup and hold slack, violations
     - 5.724 ns, 0.164 ns, 0
     - at least 0 ns, at least 0 ns, 0
     - ss_n40C_1v60 and ff_100C_1v95, 5% derate
     - routed
     - V

The stress row, the effective-instant rms at ss_cold, the drawn core's SFDR at ss_cold and,
with the drawn core at tap 7, the attenuation at ss_cold are not met. They stand with their
figures in ``signoff/pending``, which also lists the other open items. The channel's benches simulate
the core's schematic with the drawn top plate as an estimated load.

Output
------

The differential DC gain is well below 0.5, since Cout, the capacitance that each output
charges at every sharing phase, is not small against CADC. It is set by
CFIR / (CFIR + CADC + Cout) with CADC = CFIR = 1998.4 fF. The output common mode is 0.762 V at tt, 0.746 V at ss_cold and 0.781 V at ff_hot (run V),
below the input's 0.9 V, because each output bootstrap's bottom-plate net is charged
from its output at every sharing phase. The ADC must accept that common mode.

Power by block
--------------

.. list-table::
   :header-rows: 1

   * - block
     - power at tt (uW)
   * - samplers, drivers, bootstraps and share (analog supply)
     - 50.3
   * - phase generator with its clock tree, and the clock buffer
     - 45.2
   * - total
     - 95.6

The figures come from the power bench in run V, two frames after settling with a 1.2 Vppd
tone. The channel bench reads 49.0 uW on the analog supply over sixteen frames (run V).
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
