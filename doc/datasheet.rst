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
it. Run M is the set of single-bench runs of this revision and run K the earlier CI run, both
described in the README. Schematic means transistors with kit models, junction areas and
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
     - 80.4 dB (tt); ss_cold and ff_hot not run on this revision outside CI
     - at least 60 dB, 62 dB at tt
     - all
     - schematic
     - M
   * - core SFDR, drawn core
     - 86.8 / 93.3 / 87.9 dB (tt), 80.0 / 80.6 / 82.0 dB (ss_cold), 82.6 / 103.7 / 84.4 dB (ff_hot), three mismatch samples at reltol 1e-4
     - at least 62 dB
     - all
     - extracted
     - M
   * - core SFDR in the channel configuration
     - 101.2 dB (tt) at reltol 1e-5; 86.4 dB (ss_cold) and 90.6 dB (ff_hot) at 1e-4, without mismatch
     - at least 62 dB
     - all
     - schematic
     - M
   * - core SFDR stretch
     - 101.2 dB
     - at least 70 dB
     - tt
     - schematic
     - M
   * - attenuation, 9 to 11 MHz against 1 MHz
     - 42.59 dB (tt), 41.57 dB (ss_cold), without mismatch
     - at least 38 dB
     - all, 3 mismatch samples
     - schematic
     - M
   * - -3 dB bandwidth against 1.7217 MHz
     - +0.065%
     - within 5%
     - tt
     - schematic
     - M
   * - output noise, differential (a ``.noise`` estimate of the sampled kT/C)
     - 57.1 uV (tt), 47.2 uV (ss_cold), 66.8 uV (ff_hot)
     - at most 120 uV
     - all
     - schematic
     - M
   * - two-tone IMD3, 0.9 and 1.1 MHz, 0.6 Vppd each
     - 92.2 dBc (tt), 91.9 dBc (ss_cold), 103.1 dBc (ff_hot)
     - at least 60 dBc
     - all
     - model
     - M
   * - model against core, single-tap SFDR
     - 0.45 dB (model 116.39 dB, core 115.94 dB)
     - at most 3 dB
     - tt
     - model and schematic
     - M
   * - power, channel with generator and clock buffer
     - analog part 51.0 uW; 79.9 uW in all before the bottom-plate change
     - at most 150 uW
     - tt
     - schematic, routed generator cells
     - M, K
   * - largest terminal voltage of any transistor
     - 2.263 V (ff_hot) before the bottom-plate change, not met
     - at most 1.98 V
     - all
     - schematic
     - K
   * - sampling order, bottom plate ahead of top switch
     - 556 ps (tt), 755 ps (ss_cold), 462 ps (ff_hot)
     - at least 300 ps
     - all
     - schematic
     - M
   * - effective instants, rms and largest spread
     - 23.6 and 62.4 ps (tt), 43.9 and 131.5 ps (ss_cold), not met
     - at most 30 and 100 ps
     - all
     - schematic
     - M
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

The stress row and the effective-instant rows are not met. They stand with their figures in
``signoff/pending``, which also lists the other open items. The channel's benches simulate
the core's schematic with the drawn top plate as an estimated load.

Output
------

The differential DC gain is just under 0.5, set by CFIR / (CFIR + CADC + Cout) with
CADC = CFIR = 1998.4 fF. The output common mode is 0.746 V at tt (run M), below the input's 0.9 V, because each output bootstrap's bottom-plate net is charged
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

The figures come from the power bench in run K, before the bottom-plate change, two frames
after settling with a 1.2 Vppd tone. The channel bench reads 51.0 uW on the analog supply with
bottom-plate sampling (run M).
The kit's standard-cell netlists carry no diffusion areas and the deck has no wire
capacitance on the generator, so the generator's share is an underestimate.

Area
----

The drawn core (tap 7 sampler with its bottom-plate switches, its driver and the C7 pair)
covers 8461.2 um2 and carries 702.0 fF of extracted wiring capacitance (run M). Its C7 MIM is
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
