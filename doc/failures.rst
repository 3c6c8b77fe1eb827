Design failures
===============

Each note is a failure met while designing, its cause and its fix.

Detector and pump
-----------------

PFD fired twice after reset
   With the reset PMOS next to the arm node, the inner node of the stack stayed at vdd and shared
   its charge into the arm node when reset ended, so up and dn fired again about 160 ps later. The
   ref (div) device now sits next to the arm node and the reset device on the vdd side.

Reset pulse too long
   A delay pair in the reset path, fighting a pull-down that was still on, gave 38 to 66 ps. The
   arm node is now discharged straight from the reset signal, the NAND gates are larger and the
   delay stages are gone.

A net named gnd
   ngspice treats a node called gnd as ground. A dummy-switch gate named gnd latched the operating
   point with the sink gates at vdd and a 270 uA down current. The net was renamed.

Instance names clash without case
   Npd and NpD are the same instance to ngspice ("device already exists"). The switches were
   renamed Nsw*.

Charge sharing at the dummy switch
   The down dummy switch opened one gate delay before the output switch closed, the open sink
   pulled its drain about 100 mV low and took that charge from vctrl: +14 ps of static phase error
   without mismatch. Each dummy switch is now driven from an inverter on its output switch's gate,
   so the output switch turns on first, and the switches went from 8 to 16 fins.

Bias amplifier pair in triode
   The V-to-I amplifier's PMOS pair had only 70 to 100 mV across it and ibias came out 13 uA
   instead of 9. The pair is now one fin at 100 nm and the loads four fins.

Bias start-up left on
   The start-up pull-up was strong enough to hold its node at 0.44 V and kept injecting current.
   It is now 200 nm long, with a four-fin sense device.

Hold switches stalled the loop
   With hold low the hold switches were off with almost no voltage across them, between the
   ladder tap and vctrl or C1's top plate, and the loop stopped with "timestep too small" at
   reference edges. The tap mux now feeds the hold node through an isolating transmission gate
   that pulls it to vdd while hold is low, and only NMOS switches touch vctrl and C1.

Pump trim amplifier railed
   One node was both what the trim amplifier watched and where the off-path currents went. With dn
   asserted at the operating point, or during a long pulse, it went to a rail, and the sinks ran at
   many times Icp for about 150 ns. A full-size replica branch held at vctrl now sets the sink
   trim, and a unity-gain follower holds the dummy node. A one-fifth replica gave 29 ps of static
   phase error, because its own mismatch counts directly.

Pump segment wired inverted
   One current segment had its switch gates swapped and was off at isel = 00, so Icp read 37.5 uA
   instead of 45 uA.

Dynamic nodes in the detector
   The dynamic flip-flops left nodes floating for up to half a reference period and one drifted
   by 0.12 V in 2 ns. The detector now uses static flip-flops. A version built of pass gates
   stalled the simulator at every reference edge and was dropped.

Pump and filter budgets missed at the slow corner
   The architecture's block budgets are not all met yet: the reset pulse is 52.9 ps at ss_hot
   and 105 C (budget 30 to 50 ps, gate delays spread 1.7 times over the corners), the up/down
   mismatch is 6.6 % at ss_hot and -40 C (budget 3 %), and hold settling takes 54 ns at ss_hot
   (budget 40 ns). They stand in the pending list.

Behavioural loop
----------------

Detector locked to the time grid
   The first behavioural loop, at a 10 ps maximum step, settled with a drifting 4.6 ps static
   error: adc_bridge sees an edge only at the first time point past it, and ngspice placed no point
   on a B-source edge loaded by 1 fF, below its charge tolerance. A 1 pF copy of the output inside
   osc_div and reltol = 1e-4 now put points about 1.4 ps apart on every edge.

Edges stepped over
   With 5 ps edges and a 50 ps maximum step the simulator jumped whole edges and the loop showed
   5 ps of error. The edges stay at 20 ps and the maximum step at or below the edge time.

Oscillator
----------

Operating points at every sweep point
   A fresh operating point for each sweep point met "singular matrix" at the internal drain
   node of a varactor (drain tied to source). The ring bench now runs one transient a session
   with the codes and vctrl stepped by sources, and the operating point goes straight to source
   stepping with a 10 TOhm shunt on every node.

Weak varactors
   LVT varactors of two fins a unit gave 0.11 GHz/V and saturated above mid-window. They are
   now SLVT, 28 fins a unit, with a base of three units: 0.72 to 0.95 GHz/V near 6 GHz.

Tuning range too narrow for the corners
   The drive spreads about 2 times between ff_cold at -40 C and ss_hot at 105 C, and the
   capacitor spread adds 1.5 times, so the planned 2.6:1 bank could not cover 4 to 6 GHz at every
   corner. The bank now spans 10.5 to 2.1 GHz at tt.

Wire load on floating bottom plates
   The 0.15 fF wire on each bottom plate weakens the small bits, and the carry steps grew to
   1.4 times (0.9 % overlap at ss_hot). The bank, varactors, ring and header were scaled by two
   and the capacitors sized halfway between single and double wire load.

Slow settling after a bit turns off
   A bottom plate left floating by a switch that turns off takes several cycles, about 0.3 % of
   frequency, to find its level. The ring bench waits 2 cycles plus the number of the highest bit
   turned off after such a step, and 8 cycles at start-up.

Temperature drift
   At fixed codes the ring moves about 20 % from -40 to 105 C, far beyond the tuning window.
   This is open: see the pending row temp_hold_margin.

Dividers and clock buffer
-------------------------

Swallow lost in the first 2/3 cell
   In the first TSPC 2/3 cell the flop outputs changed just after the clock edge, before the
   slow clock had turned off the clocked PMOS of stage one, and M = 12 counted as 8. The clocked
   PMOS now sits next to the internal node, with the state fed back through the output buffer.

TSPC state lost at slow clocks
   Cells one and two run at a few hundred MHz, and a floating node settled at 0.22 V from PMOS
   off-current and drained the next node within 0.5 ns, so M = 9 counted as 13. The 2/3 cells now
   use static master-slave flip-flops; div2 stays TSPC because it always runs at the ring's rate.

First output after reset
   From an all-zero hold state the first output came 15 divm inputs after release for every M,
   up to 10 ring periods off N, which would bias the band search. The hold state is now A = p,
   B = 1, E = 0 with a retiming flop on the modulus output, so the first output comes exactly N
   ring edges after the first edge that follows release.

Singular operating point in the divider decks
   With floating stack nodes during hold, the divider and ring decks met "singular matrix" in
   their operating points. Both decks now start from rest (uic), with the ring started by two
   node voltages.

Too few steps a cycle
   Twelve steps per input cycle gave "timestep too small" on the clock node; the divider bench
   uses 25.

Restart missing its first edge at 12 GHz
   With the reset released about 40 ps before an input edge, the first period after release held
   N + 1 edges, while the steady counts were right. The count check allows the first period one
   extra edge and asks for exact counts after it.

Clock buffer edge at ss_hot
   The first buffer (4/12/36/96 fins) gave 16.7 ps at ss_hot. The last two stages are now
   stronger and PMOS-heavy.

Closed loop
-----------

Operating point of the whole loop at the cold corners
   The operating point of the settling run failed at ff_cold and at tt -40 C, and one with up or
   dn asserted pulled the pump's dummy node to a rail. The gate-tunnelling currents of the
   BSIM-CMG devices come out in steps of about 0.1 pA, so nodes held only by leakage have no
   stable solution. The settling run now starts from rest with the supplies ramping up in 1 ns
   and the pump enabled between reference edges at 30 ns, with a 10 GOhm shunt on every node. The
   transistor run keeps its operating point, reached by source stepping. The settling run still
   stalls at ff_cold in all four settings it tries; that row is open.

Trapezoidal integration in the settling run
   Trap stopped with "timestep too small" in the detector after a few tens of ns where gear ran
   the same deck through, so the settling run tries gear first.

Ring fitted with the stand-in bias
   The loop bench first fitted the ring with the ring bench's stand-in for the bias (a fixed
   10 uA over R squared). At ss_hot the real bias block gives another header current, the ring
   in the transistor run ran 2 % off the fitted frequency, and the ten cycles drifted 3.2 ns. The
   loop bench now measures the ring with the bias block itself.

Predicted divider phase
   The transistor run places the reference from the divider's first edge in a short pre-run.
   With the supplies ramping up in the same run, vctrl was disturbed and the prediction missed by
   1.2 ns. The transistor run now starts from an operating point with vctrl and C1 preset.
