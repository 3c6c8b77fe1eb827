tintrim datasheet
=================

tintrim is an integer-N charge-pump PLL that clocks one tile of a many-core accelerator at 4.0 to
6.0 GHz from a 250 MHz reference. A three-stage inverter ring is tuned like a digitally controlled
LC oscillator: a 7-bit binary-weighted capacitor bank (FTRIM) on each ring node sets the band, and
3-bit switchable varactor segments (KVCO) on the tuning node set the gain. All figures here are
pre-layout, from schematics on the ASAP7 predictive models, and each names the run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 0.7 V +-5 % (0.665 to 0.735 V)
   * - Temperature
     - -40 to 105 C
   * - Reference
     - 250 MHz
   * - Output
     - N x 250 MHz, N = 16, 18, 20, 22, 24 (4.0 to 6.0 GHz), into 50 fF
   * - Resistor and capacitor spread
     - +-20 % each, one spread for all resistors and one for all capacitors

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference
   * - ftrim0..6
     - in
     - band code; a high bit connects its capacitor, so a higher code is slower
   * - kvco0..2
     - in
     - varactor segments on the tuning node; gain grows as 3 + KVCO
   * - m0..2
     - in
     - divide ratio N = 2 (8 + m), m = 0 to 4
   * - hold
     - in
     - forces vctrl and C1 to the hold voltage (band search and gain calibration)
   * - vtap0, vtap1
     - in
     - hold voltage: 00 vdd/2, 01 vdd/2 - vdd/14, 10 vdd/2 + vdd/14
   * - cpen
     - in
     - enables the detector and pump; low steers both pump currents to the dummy node
   * - isel0, isel1
     - in
     - pump current 1, 3/4, 1/2 or 1/3 of 45 uA (00 in normal use)
   * - divrstb
     - in
     - low holds the dividers; release restarts them on the next ring edge
   * - div
     - out
     - divided clock, 250 MHz when locked (idles high, rising edge compared)
   * - clk
     - out
     - tile clock
   * - vdd, vss
     - supply
     -

Loop
----

.. list-table::
   :header-rows: 1

   * - Element
     - Value
   * - Pump current
     - 45 uA = 5 x ibias, ibias = (vdd/14)/Rb
   * - Filter
     - R = 22 kOhm, C1 = 5.2 pF, C2 = 130 fF
   * - Tuning window
     - vdd/2 +- 0.15 V
   * - Calibrated Kvco/N
     - 44 MHz/V per N

Performance
-----------

From the CI run of commit c411c6c (signoff run of every bench at tt, ss_hot and ff_cold). "Settling
run" and "transistor run" are the two runs of the loop bench: the first has transistor detector,
pump, bias and filter around a fitted oscillator and dividers, the second is the whole transistor
loop for ten reference cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Frequency covered at KVCO 0
     - 3.88 to 6.25 GHz or wider, every corner at -40 and 105 C
     - transistors, schematic; ring bench
   * - Least band overlap in 4 to 6 GHz
     - 34 % of a band step (ss_hot, -40 C)
     - transistors, schematic; ring bench
   * - Band step near 6 GHz, tt
     - 111 MHz; Kvco at KVCO 0 0.81 GHz/V
     - transistors, schematic; ring bench
   * - Lock error over the last 25 cycles
     - 0.94 ps (tt, N = 24), 1.0 ps (tt, N = 16), 7.4 ps (ss_hot, N = 24)
     - transistors, schematic; settling run
   * - Reference spur, N = 24
     - -80.5 dBc (tt), -70.3 dBc (ss_hot), estimated from vctrl ripple
     - transistors, schematic; settling run
   * - Power at 6.0 GHz, tt, buffer into 50 fF included
     - 1.15 mW
     - transistors, schematic; transistor run
   * - Static phase error, abs(mean) + 3 sigma
     - 14.9 ps (tt, 105 C), 17.1 ps (ss_hot, 105 C), 13.8 ps (ff_cold, 105 C), 38.0 ps (ss_hot, -40 C)
     - transistors, schematic; pfdcp bench, 16 seeds
   * - Pump current at vdd/2
     - 48.3 uA (tt, 105 C), 34.8 uA (ss_hot, -40 C), 61.7 uA (ff_cold, 105 C)
     - transistors, schematic; pfdcp bench
   * - Icp R
     - 0.92 to 1.09 V
     - transistors, schematic; pfdcp bench
   * - Divider
     - counts right to 1.3 x 1.1 times the ring's fastest at every point; restart 24 input periods
       plus 69 to 142 ps
     - transistors, schematic; divider bench
   * - Tile clock edge, duty
     - 4.9 to 12.4 ps, 51.8 to 51.9 %
     - transistors, schematic; clkbuf bench

Not yet characterised
---------------------

The area estimate, the bandwidth and lock in the fallback mode (every varactor segment on), the
relock time, the loop bandwidth and phase margin over N and corners, and the jitter budget all need
the model bench and the logic, which are not built yet. They stand in the sign-off's pending list.
