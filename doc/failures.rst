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
