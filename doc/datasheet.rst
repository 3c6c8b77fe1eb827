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
   * - Mismatch
     - a threshold offset on every transistor, Gaussian with sigma 29 mV / sqrt(nfin x L / 20 nm),
       one draw a device and seed, over fixed seeds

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
   * - fine0, fine1
     - in
     - fine code fine0 + 2 fine1 (0 to 2 in use): one FTRIM unit cell on one ring node for fine0
       and on the other two for fine1, so each unit adds a third of the FTRIM LSB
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
     - hold voltage: 00 the hold tap (the window's frequency centre), 01 vdd/2 - vdd/14,
       10 vdd/2 + vdd/14, 11 the fine tap, about half a fine step of vctrl above the hold tap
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

Controller
----------

``tintrim_ctrl`` (SystemVerilog, ``rtl/``) runs on the 250 MHz reference and drives every
control pin of the analog block. After reset it holds vctrl at the hold tap (vtap 00,
vdd/2 - vdd/56, 0.3375 V at 0.7 V) with the pump off, the divider held and the tile clock gated,
at FTRIM 64, fine 0 and KVCO 3. Setting MODE.enable starts the cold start: every ratio without a valid stored
code is searched and calibrated in turn (about 18 us each, 88 us for all five), and then the
current ratio is searched and the loop released. A write to RATIO starts a search of the new
ratio with its stored KVCO code, corrected by one step per 12 codes that the search ends away
from the code the calibration was found at.

The loop runs at a position of 3 FTRIM + fine, where each step of the fine code is a third of a
band and a higher position is slower. The controller drives ftrim and fine from one register, so
all nine bits change on one clock edge.

A search holds vctrl at the hold tap (vtap 00) with the pump off and first finds the flip, band k
fast and band k + 1 slow there. Every decision restarts the divider on a reference edge and calls
the ring fast when it gives at least W divider edges in W reference cycles. The first search after
MODE.enable, and every search of a ratio without a valid stored code, runs a binary search of FTRIM
over windows of 16, 16, 16, 16, 16, 32 and 32 cycles and then takes one-band steps at 32 cycles to
the flip. Every later search starts instead from the ratio's stored FTRIM code moved by as many
codes as the running loop had moved from its own calibration (its position rounded to whole
codes, less its own ratio's stored FTRIM), and takes one-band steps at 32 cycles from there. When
four steps find no flip, the binary search runs after all. Two decisions of 64 cycles at the fine
tap (vtap 11) then place the position: the first at (k, 2), and the second at (k + 1, 0) when that
was fast, else at (k, 1). The search keeps the slowest of the positions 3k to 3k + 3 that reads
fast there, and because the fine tap lies half a fine step above the hold tap this is the position
nearest the target at the hold tap, so the loop locks within about half a fine step of the
window's frequency centre. A search for the gain calibration stops at band k without the fine
decisions. For example, a ratio stored at FTRIM 24 whose loop ran at ratio 0 at (51, 1) after
calibrating at FTRIM 52 starts at code 23.

A fast start that finds the flip at its first step releases the loop 246 reference cycles (0.984 us)
after the reference edge that takes the RATIO write (the edge that ends its bus cycle), 38 more for
each further step. A search whose four steps find no flip falls back to the binary search and
releases the loop 547 to 585 cycles after the write (model bench, slow-path case). At release the
divider restarts on a rising reference edge, and cpen rises and hold falls on the following falling
edge. Lock is declared after 352 reference cycles without a slip of the divider against the
reference, and the tile clock (clk_en) rises with it.

With MODE.tracking set, vwin on C1's top plate moves the position one third of a band in lock, at
most once in 1 us (250 cycles): vhi held for 64 cycles steps it faster (position - 1), vlo slower
(position + 1). A step from fine 0 faster goes to (FTRIM - 1, 2), and one from fine 2 slower to
(FTRIM + 1, 0); the ends are (0, 0) and (127, 2). A step that falls due on the edge on which a
ratio write or auto-relock reopens the loop is dropped, since the search sets the position anyway,
and STEPS does not count it.

The tile clock is gated around each step. clk_en falls one cycle before the position moves and
rises again 126 cycles (504 ns) after it, so each step costs the tile 508 ns of clock (26.9 us of
the 100 us heating ramp at ff_cold, which takes 53 steps, in the clean-clone sign-off run of
5912275). The gate covers two transients. A faster step runs the ring fast (by up to 1.2 % on the
model) until the loop has pulled vctrl back, and after either step the loop then runs slightly
fast for a while to win back the phase the pull-in cost. This catch-up shortens tile periods below
those of steady tracking for up to 450 ns after a slower step (ss_hot) and 350 ns after a faster
one (the model's ramps on the fitted models of the clean-clone run of 21d95f4). Between steps the
pump still delivers a net pulse every reference cycle while the ring drifts, so at N = 24 the
shortest period while clk_en is high stays 0.01 to 0.02 % under the 6.0 GHz period during a
1.45 C/us ramp (166.627 to 166.645 ps in the run of 5912275), and 0.001 % under it in steady lock
at a fixed temperature (run of 21d95f4). No gate can remove that part.

Special cases
~~~~~~~~~~~~~

A write during a search restarts it with the newest ratio, however close to the search's last
decision it comes: the search is cleared when the restart is dispatched, so the loop is released
only by the restarted search, at the newest ratio's band. Each accepted write outside a
calibration starts a search of its own, also one that arrives on the cycle after another (see
RATIO and SEARCHES below). A ratio whose calibration failed runs in the fallback described after
the register table.

.. list-table:: Controller ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 250 MHz reference
   * - rst_n
     - in
     - asynchronous reset, active low, released synchronously
   * - div
     - in
     - divider output, counted in its own clock domain
   * - vhi, vlo
     - in
     - vwin: C1's top plate above or below vdd/2 +- vdd/14 (synchronised inside)
   * - wr, addr[4:0], wdata[7:0]
     - in
     - register write, one cycle
   * - rdata[7:0]
     - out
     - register at addr
   * - ftrim[6:0], fine[1:0], kvco[2:0], m[2:0], hold, vtap[1:0], cpen, isel[1:0], divrstb, clk_en
     - out
     - to the pins of the same names on ``pll`` and the clock gate
   * - lock, lol, busy, cal_fail
     - out
     - status, also in STATUS

.. list-table:: Registers
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Bits
   * - 0x00
     - RATIO
     - rw
     - 0
     - [2:0] ratio 0 to 4, N = 16 + 2 ratio. Writes of 5 to 7 are refused and set STATUS.error.
       Every accepted write starts a search of its own, also an equal one. In lock it reopens the
       loop, and at any time before the release, the cycle of the search's last decision included,
       it restarts the search with the newest ratio. A write that arrives on the
       cycle after another finds the first one's search being started. That search already reads
       the newest ratio and is started once more for the second write, so only the newest ratio is
       searched and both writes are counted. Writes made before MODE.enable is set, on the cycle it
       takes effect, or while STATUS.calibrating is set are served together by the one search of
       the newest ratio that follows.
   * - 0x01
     - MODE
     - rw
     - 0
     - [0] enable, [1] auto-relock on loss of lock, [2] tracking
   * - 0x02
     - STATUS
     - ro
     - 0
     - [0] lock, [1] lol, [2] busy, [3] cal_fail (any ratio), [4] a failed ratio failed high,
       [5] error (cleared by the next accepted RATIO write), [6] calibrating, [7] clk_en
   * - 0x03
     - FTRIM
     - ro
     - 64
     - [6:0] band code in use
   * - 0x04
     - KVCO
     - ro
     - 3
     - [2:0] varactor code in use
   * - 0x05
     - SEARCHES
     - ro
     - 0
     - searches started, modulo 256: one for each accepted RATIO write outside a calibration
       (two writes on successive cycles count two), one for the search that follows each
       calibration, and one for each search that MODE.enable or auto-relock starts
   * - 0x06
     - STEPS
     - ro
     - 0
     - tracking steps applied, each a third of a band, modulo 256 (a step dropped because a
       write or auto-relock reopened the loop on its edge is not counted)
   * - 0x07
     - FINE
     - ro
     - 0
     - [1:0] fine code in use; the position is 3 FTRIM + FINE
   * - 0x08 + r
     - CALK r
     - rw
     - 0x03
     - [7] valid, [6] failed, [5] failed high, [2:0] stored KVCO code of ratio r (r = 0 to 4).
       Writable, so that firmware can restore a calibration.
   * - 0x10 + r
     - CALF r
     - rw
     - 64
     - [6:0] FTRIM code at which CALK r was found

The gain calibration counts divider edges over 2048 reference cycles at KVCO 7 with the hold at
vdd/2 + vdd/14 and at vdd/2 - vdd/14. With the count difference dC, it stores the code k that
minimises abs(dC (3 + k) / 10 - 36.04), the count of 44 MHz/V per N at any supply. A dC outside
18 to 140 counts marks the ratio failed, low or high, and that ratio then runs with every segment
on and the pump current from isel (3/4 for ratios 0 and 1, 1/2 for 2 to 4).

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
   * - Tracking window
     - vdd/2 +- vdd/14 on C1's top plate (300 to 400 mV at 0.7 V). Over the tracking window
       adjacent FTRIM bands do not meet at ss_hot; the fine positions, a third of a band apart,
       cover the gaps.
   * - Hold taps
     - 00 vdd/2 - vdd/56, 01 vdd/2 - vdd/14, 10 vdd/2 + vdd/14, 11 vdd/2 (values until the
       ladder is redrawn)
   * - Calibrated Kvco/N
     - 44 MHz/V per N

Performance
-----------

From one clean-clone run of the sign-off at commit 85e93d3 (every bench at tt, ss_hot and ff_cold).
"Settling run" and "transistor run" are the two runs of the loop bench: the first has transistor
detector, pump, bias and filter around the model's Verilog-A oscillator and dividers, the second
is the whole transistor loop for ten reference cycles. "Model" is the behavioural loop, fitted at
each corner to the blocks' own benches, with the controller's RTL in it. "Trip points" are C1's
top plate at each window threshold's outer trip point, 14 mV outside it (the window comparators'
furthest measured trip, offset and hysteresis included).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Frequency covered at KVCO 0, each band one FTRIM code at fine 0, vctrl over
       vdd/2 +- 0.15 V
     - 3.87 to 6.35 GHz or wider, every corner at -40 and 105 C
     - transistors, schematic; ring bench
   * - Least band overlap in 4 to 6 GHz, each band one FTRIM code at fine 0, vctrl over
       vdd/2 +- 0.15 V
     - 124 % of a band step (ss_hot, 105 C)
     - transistors, schematic; ring bench
   * - Band step near 6 GHz, tt
     - 92 MHz at -40 C, 114 MHz at 105 C; Kvco at KVCO 0 0.97 and 1.18 GHz/V
     - transistors, schematic; ring bench
   * - Loop bandwidth over N = 16 to 24 at the lock voltage
     - 10.6 to 14.6 MHz (tt), 11.9 to 19.6 MHz (ss_hot), 10.0 to 13.7 MHz (ff_cold), both
       temperature ends
     - model, linear loop at each ratio's calibrated code
   * - Loop bandwidth over N = 16 to 24 at the trip points
     - 4.57 to 20.7 MHz (tt), 3.23 to 27.5 MHz (ss_hot), 6.13 to 19.6 MHz (ff_cold)
     - model, linear loop with the fitted ring's local slope
   * - Phase margin, least over N
     - at the lock voltage 62.9 deg (tt), 57.2 deg (ss_hot), 61.2 deg (ff_cold); at the trip
       points 59.4 deg (tt), 50.4 deg (ss_hot), 55.7 deg (ff_cold)
     - model, linear loop
   * - Relock, N = 16 to 24 and back, write to 100 ppm and 50 ps
     - 1.26 us (tt), 1.37 us (ss_hot), 1.22 us (ff_cold), the slower direction
     - model with the controller
   * - Relock on the search's slow path, N = 16 to 24 with N = 24's codes restored from a
       calibration at the far temperature end, write to 100 ppm and 50 ps
     - 2.48 us (tt), 2.73 us (ss_hot), 2.49 us (ff_cold); 547 to 585 reference cycles from the
       write to the release
     - model with the controller
   * - Integrated jitter at 6.0 GHz, N = 24, 10 kHz to 125 MHz
     - 3.46 ps (tt), 4.08 ps (ss_hot), 3.26 ps (ff_cold) with C1 at the high trip point, where the
       bandwidth is lowest; 2.30, 2.59 and 2.48 ps at the lock voltage. At tt the ring gives
       3.45 ps (2.25 ps from its stages, the rest from the bias block through the header), the
       pump 0.15, the resistor 0.18 and the reference floor 0.08 ps
     - model estimate from simulated sensitivities and device noise
   * - Loop bandwidth and margin at the lock voltage, N = 16 and 24, at the corner's temperature
     - 12.0 to 13.3 MHz, 64.2 deg (tt); 9.8 to 13.7 MHz, 63.5 deg (ss_hot); 11.0 to 12.2 MHz,
       61.2 deg (ff_cold)
     - transistors, schematic; linear bench (pump, ring slope and varactor load at the codes the
       search and calibration choose)
   * - Cold-start calibration of all five ratios
     - two 2048-cycle counts a ratio (82 us of counting); KVCO 2, 1, 1, 0, 0 for N = 16 to 24 at tt
     - model with the controller
   * - Relock after an equal ratio write following a 25 mV supply step
     - 1.40 us (tt), 1.59 us (ss_hot), 1.52 us (ff_cold)
     - model with the controller
   * - Fallback (every segment on): bandwidth, margin, relock
     - 14.0 to 23.5 MHz at the lock voltages, 8.2 to 32.4 MHz at the trip points, at least
       39.7 deg (ss_hot, N = 18, low trip point), relock 1.55 us (ss_hot) or less
     - model with the controller
   * - Lock error over 25 cycles
     - 1.91 ps (tt, N = 24), 2.72 ps (tt, N = 16), 2.37 ps (ss_hot, N = 24), 5.35 ps (ss_hot,
       N = 16), 0.64 ps (ff_cold, N = 24), 0.87 ps (ff_cold, N = 16)
     - transistors, schematic; settling run
   * - Agreement of model and transistors on a 100 ps reference step
     - 1.60 % (tt, N = 24), 1.55 % (tt, N = 16), 1.92 % (ss_hot, N = 24), 3.51 % (ss_hot, N = 16),
       1.91 % (ff_cold, N = 24), 1.52 % (ff_cold, N = 16); the model's own search ends at the
       loop bench's position at every point, and the settling run runs there
     - model against the settling run
   * - Reference spur, N = 24
     - -72.6 dBc (tt), -67.8 dBc (ss_hot), -87.3 dBc (ff_cold), estimated from vctrl ripple, with the
       window comparators on C1
     - transistors, schematic; settling run
   * - Power at 6.0 GHz, tt, buffer into 50 fF included
     - 0.85 mW (1.17 mW before the hold ladder was switched off outside hold)
     - transistors, schematic; transistor run
   * - Static phase error, abs(mean) + 3 sigma over seeds of the mismatch under Operating
       conditions, at the trip points and vdd/2
     - 13.6 ps (tt, -40 C), 12.0 ps (tt, 105 C), 16.0 ps (ss_hot, -40 C), 14.3 ps (ss_hot, 105 C),
       10.7 ps (ff_cold, -40 C), 9.6 ps (ff_cold, 105 C)
     - transistors, schematic; pfdcp bench, 16 seeds
   * - Pump current at vdd/2
     - 43.9 uA (tt, -40 C), 48.0 uA (tt, 105 C), 34.9 uA (ss_hot, -40 C), 38.4 uA (ss_hot, 105 C),
       57.0 uA (ff_cold, -40 C), 62.3 uA (ff_cold, 105 C); up and down within 0.95 %, and within
       1.49 % of their mean at vdd/2 over the trip points
     - transistors, schematic; pfdcp bench
   * - Pump charge into the real filter against its held current
     - 92.8 to 96.6 % per unit phase error from cpen's rise, worst deviation 7.5 % (ff_cold, 105 C)
     - transistors, schematic; pfdcp bench
   * - Shortest tile period while clk_en is high, tracking over -40 to 105 C at 1.45 C/us, N = 24
     - 166.626 ps at 6.0 GHz (tt heating, 19.3 us of the 100 us ramp gated), 166.634 ps (ss_hot
       heating, 13.2 us), 166.629 ps (ff_cold heating, 26.9 us), each in steady tracking between
       steps
     - model with the controller
   * - Relock at the far end of a ramp after calibration at the other end, N = 24
     - 1.22 us (tt, 38 tracking steps of a third on the way), 1.40 us (ss_hot), 1.30 us (ff_cold);
       lock held over every ramp
     - model with the controller
   * - Divider
     - counts right to 1.3 x 1.1 times the ring's fastest at every point; restart 24 input periods
       plus 71 to 142 ps
     - transistors, schematic; divider bench
   * - Tile clock edge, duty
     - 4.9 to 12.4 ps, 51.8 to 51.9 %
     - transistors, schematic; clkbuf bench
   * - Clock gate, en swept over the ring period in 2 ps steps at 6.0 GHz (tt), 6.6 GHz (ss_hot)
       and 11.6 GHz (ff_cold)
     - shortest output pulse 49.05 % of a period (ss_hot, 105 C), no missing or extra cycle, output
       at most 0.12 % of vdd with en low; opens two ring edges after en
     - transistors, schematic; clkgate bench
   * - Window comparators on C1's top plate
     - 3-sigma offset 7.25 mV at most over 16 seeds of the mismatch under Operating conditions, hysteresis 8.4 to 12.3 mV at the worst seed
       (centred on the threshold, largest at -40 C), furthest trip 13.85 mV outside a threshold,
       response 40.3 ns for 10 mV, kick-back 0.028 mV, input load 2.9 to 5.32 fF (over its 5 fF at
       ff_cold and 105 C), 8 to 16 uA
     - transistors, schematic; vwin bench

Every wire load doubled
-----------------------

The ring with its bank and varactors is run with every wire load at x1 and x2 at every corner and
temperature end. Overlap, coverage and the fine steps barely move. The band step and Kvco at
6 GHz rise a little, the top room moves with the FTRIM code that the calibration picks, and the
window's step room falls by 2.6 to 16 mV, to 2.1 mV at ss_hot and 105 C, where the N = 16
calibration picks KVCO 0 and the largest tracking step grows from 37.6 to 51.8 mV. With every
wire load doubled the closed loop at tt and N = 24 locks within 2.06 ps, with a spur of
-70.9 dBc and 0.88 mW (make wire-loop at 5c674a8).

.. include:: wire_report.rst

Corner crossings and ratios
---------------------------

Each block's short bench was run once at the crossings of the corners (make crossings at
b136278): slow and cold (ss, -40 C, 0.735 V, R and C 1.2), fast and hot at the low supply (ff,
105 C, 0.665 V, R and C 0.8), and passives against transistors (ss at 105 C with R and C 0.8, ff
at -40 C with R and C 1.2). The ring, detector and pump, divider, clock buffer and clock gate met
every row there. The window comparators' input load is 5.33 fF at fast and hot, and at ss and
105 C with R 0.8 their hysteresis falls to 1.80 mV at the worst seed and their offset rises to
8.55 mV, because their bias follows the resistor spread. The closed loop at tt meets every loop
row at N = 16, 18, 20, 22 and 24 (make ratio-sweep at 5c674a8), within 1.91 to 2.72 ps, with
spurs of -72.6 to -73.2 dBc and 0.74 to 0.85 mW; at N = 20 the model's own search ends 14 fine
steps from the loop bench's position.

Not yet characterised
---------------------

The area estimate and the logic's layout are not built yet, and the FTRIM register at the bank
is not in the ring yet. The window comparators miss their input-load row at ff_cold and 105 C
(5.32 fF against 5), and their hysteresis, offset and load at ss, 105 C with R 0.8. The loop's
bandwidth and margin miss their limits at the trip points at tt and ss_hot, and the shortest tile
period while tracking a temperature ramp stays 0.02 % under the 6.0 GHz period, which no locked
loop can avoid (see Controller). These stand in the sign-off's pending list.
