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
