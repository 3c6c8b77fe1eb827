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

Static phase error at ss_hot and -40 C
   With the step guard the pfdcp bench has values at -40 C, and at ss_hot it gives 21.9 ps
   (sign-off of ce71ce9), of which 20.7 ps is the current term. The trim amplifier's input pair
   (16 fins at 40 nm, 7.3 mV sigma of offset between the two) was made 48 fins at 80 nm, on the
   guess that its offset moves the replica's balance point; with the same seeds the figure went
   from 21.3 to 22.0 ps (runs with the guard's first, 300 ps window), so that offset is not what
   sets the match, and the pair went back. This is the third recorded attempt at the match.

   To find what does set it, the 16 seeds were run again at ss_hot and -40 C with each group's
   offsets alone and the others at zero, each seed's charge taken through the nominal slope
   (so first order only). All devices give 21.4 ps (the bench 21.9 ps); the pump's sources with
   the replica source alone 21.7 ps, its sinks with the replica sink alone 23.3 ps, and every
   other group 7.5 ps or less (switches 7.5, detector 7.5, switch drivers 6.8, follower 6.6, trim
   amplifier 6.4, tails 3.1), each including the 2.8 ps that the pump gives without mismatch at
   the top of the window. The sigma is largest at the bottom of the window (vctrl = vdd/2 -
   0.15 V), 7.0 ps for the sources and 6.6 ps for the sinks. The mirrors' own offsets (1.5 mV
   sigma for 120 fins at 60 nm) are what the next attempt must shrink.

Pump segment wired inverted
   One current segment had its switch gates swapped and was off at isel = 00, so Icp read 37.5 uA
   instead of 45 uA.

Dynamic nodes in the detector
   The dynamic flip-flops left nodes floating for up to half a reference period and one drifted
   by 0.12 V in 2 ns. The detector now uses static flip-flops. A version built of pass gates
   stalled the simulator at every reference edge and was dropped.

Down current missing after power-up
   The settling run enabled the pump 30 ns after the supply came up, and for about 50 ns after
   that the sinks gave almost no current while the sources worked, so C1 took up charge where the
   detector asked for down and the loop undershot to -130 ps where its linear loop gives -20 ps.
   The sink gate vgn comes from the replica trim amplifier, whose 4.5 uA tail slewed its 2 pF
   load at about 2.3 mV/ns, and the bias V-to-I left ibias moving for about 70 ns. The trim loop
   is now Miller compensated (150 fF from vgn to the replica node, 0.5 pF to ground), its tail is
   doubled, and the capacitors on ibias and in the bias loop are smaller. vgn and ibias settle
   within 1 mV 10 to 22 ns after the supply over the corners, and the settling run at tt and
   N = 24 undershoots to -18 ps. The pfdcp bench now measures the pump's charge against phase
   error into the real filter from cpen's rising edge. The compensation and the capacitors on vgn
   and ibias changed again with the pump's degeneration (see Pump up/down match under mismatch).

Pump charge into the real filter short of its held current
   With vctrl free the pump delivers 91 to 95 % of the charge per unit phase error that it gives
   into a held vctrl, steadily over the cycles after cpen rises. The drain capacitance of the
   output switches moves with vctrl during each pulse and that charge goes to the dummy node;
   with C2 ten times larger the two agree. It is inside the pump's 10 % current tolerance and the
   model takes the held current, so the agreement row carries it. Not fixed yet.

Pump and filter budgets missed at the slow corner
   The architecture's block budgets are not all met yet: the reset pulse is 52.9 ps at ss_hot
   and 105 C (budget 30 to 50 ps, gate delays spread 1.7 times over the corners), the up/down
   mismatch is 6.6 % at ss_hot and -40 C (budget 3 %), and hold settling takes 54 ns at ss_hot
   (budget 40 ns). They stand in the pending list.

Bias V-to-I offset under mismatch
   Under the project's threshold mismatch the V-to-I amplifier's input offset had a sigma of
   about half its 50 mV reference. Over seeds 1 to 192 (operating points, mismatch on every
   device of bias and cp, pump at isel 00 into vctrl = vdd/2, at commit b16aaff) ibias had a
   sigma of 0.50 to 0.60 of vdd/14/Rb at tt, ss and ff, and at -40 C 6 to 9 seeds came out
   under a tenth of it, with Nvi off and no pump current. The pump current ranged from 0.001
   to 3.04 of nominal. The pair was one fin at 100 nm (13 mV of threshold sigma each) in
   strong inversion, and the load four fins at 60 nm in weak inversion with three times the
   pair's gm, so the load's offset counted threefold. The loop gain was only 7 to 16 dB.

   The first four attempts below were run over the same seeds with mismatch on the bias block
   alone, at tt, ss and ff and both temperature ends, with the spread taken against each
   point's nominal ibias. The last two were run without mismatch.

   - Larger devices at vdd/14 (rvt pair 64 fins at 1 um, slvt load 32 fins at 2 um) gave a
     sigma of 2.1 to 2.6 % at -40 C but 5.1 to 6.8 % at 105 C, with 25 to 36 seeds outside
     8 %. The pmos threshold falls by about 0.45 mV/K and the nmos threshold by 0.1 mV/K, so at
     105 C the pair kept only 0.11 V across it and left saturation.
   - vdd/7 across twice the resistance, with the pair and load 64 fins at 1 um, gave 1.1 to
     1.9 %, but one seed at -11 % at ss and 105 C. Nvi (16 fins at 60 nm) held og 0.1 V above
     oa, so the two halves of the pair had different drops and a systematic offset of -2.6 to
     -5.6 % came from it.
   - Nvi at 32 fins and 20 nm and the load at 32 fins and 1 um brought og down to oa and gave
     1.25 to 1.7 % with every seed within 5.0 %.
   - At vdd/14 with four times that load area (rvt pair 80 fins at 1.25 um, slvt load 120 fins
     at 1 um) the sigma was 1.9 to 2.6 % and the worst seed -9.6 % at ss and 105 C.
   - With 30 fF on og that cell's loop crossed at 82 to 175 MHz with only 11 to 49 degrees,
     because the pair's gate capacitance on the 34 kOhm divider added a pole. With vr held by
     a large capacitor the margin at 100 fF rose by 14 to 21 degrees at tt and ff.
   - 100 fF on og gave 46 to 76 degrees, but at ss and -40 C og rose at the tail's slew rate for
     about 10 ns after the supply and ibias took up to 20 ns to settle within 1 mV. Capacitors
     across the divider (60 and 300 fF) held vr at vdd/7 during the supply ramp but stretched
     the settling to 23 to 57 ns.

   The amplifier now holds vdd/7 at the top of two equal resistors, Rt over Rb, so Rb carries
   (vdd/14)/Rb and the amplifier's offset counts half as much. The rvt pair is 48 fins at
   750 nm and the slvt load 32 fins at 1 um, Nvi is 32 fins at 20 nm, the divider is
   120k/20k and og has 80 fF. Each half of the pair keeps 0.17 V or more across it at every
   corner and temperature end. The figures below are from the cell at commit 8f5b3bd, over
   seeds 1 to 192 (operating points, the pump at isel 00 into vctrl = vdd/2).

   ========= ======================== ======================== =========================
   point     ibias, bias mismatch     ibias, bias mismatch     Icp, bias and cp mismatch
             (sigma)                  (range)                  (range)
   ========= ======================== ======================== =========================
   tt -40 C  1.5 %                    -3.3 to +5.3 %           0.705 to 1.359
   tt 25 C   1.6 %                    -3.5 to +5.3 %           0.750 to 1.288
   tt 105 C  1.7 %                    -4.0 to +5.3 %           0.791 to 1.228
   ss -40 C  1.6 %                    -3.5 to +5.6 %           0.705 to 1.358
   ss 105 C  1.8 %                    -4.8 to +5.5 %           0.791 to 1.225
   ff -40 C  1.4 %                    -3.1 to +5.0 %           0.708 to 1.357
   ff 105 C  1.6 %                    -3.7 to +5.0 %           0.792 to 1.228
   ========= ======================== ======================== =========================

   The amplifier's systematic offset is -1.0 to +1.0 % of its reference over the corners and
   temperatures (+1.0 to +10.8 % before), and Rb is trimmed for 9.0 uA at tt and 25 C. The
   highest pump current, 1.359 of nominal at -40 C (seed 20 of these draws over bias and cp),
   lies over the 135 % of row pump_seed_high. With that seed's pump offsets and an ideal bias
   block the pump alone gives 1.348, and the bias block adds 1.0 %, so the pump's own mirror
   sets it.

   The loop crosses at 39 to 110 MHz with 60 to 82 degrees (loop gain by voltage injection at
   Nvb's gate, pump attached, nominal). From a 1 ns supply ramp with the pump enabled, over the
   same seeds with mismatch on bias and cp, ibias settles within 1 mV in a median of 8.4 to
   19.2 ns over the points, against 8.8 to 23.2 ns before. The slowest seed (108, whose beta
   multiplier runs at a tenth to a fifth of its nominal current) takes 162 ns at ss and -40 C,
   against 285 ns for the slowest seed before. Every seed comes up. Four seeds at ff and -40 C
   (35, 65, 139 and 178) stopped the trapezoidal run with a time step too small at vbp 0.4 ns
   into the ramp, as four did before the change, and came up with gear integration. From a
   20 ns ramp every seed comes up as well, and ibias is within 1 mV a median of 2.8 to 11.5 ns
   after the ramp ends.

   The pfdcp bench (signoff sim at 8f5b3bd) gives icp 44.41 / 45.94 uA at tt and -40 / 105 C
   (43.85 / 47.98 uA before) with vbp unchanged at 8.41 / 13.90 uA, and static_phase_error,
   pump_charge and pump_range are met at tt, ss_hot and ff_cold. The linear bench (signoff sim
   at 8f5b3bd) gives 9.23 to 13.13 MHz and 61.2 degrees or more at tt, ss_hot and ff_cold
   (9.82 to 13.65 MHz before, the low end at ss_hot).

Pump up/down match under mismatch
   Over 192 seeds, where the sign-off ran 16, static_phase_error missed at ss_hot and -40 C with
   26.0 ps at the high trip point (sigma 8.2 ps), 25.7 ps at vdd/2 and 25.2 ps at the low trip
   point, and reached 23.5 to 24.1 ps at tt and -40 C over 96 seeds. The cause is the up/down
   current mismatch, which acts over the overlap of up and down in every cycle. With mismatch on
   the sources, sinks, their series switches, the replica branch and the reference diode alone,
   64 seeds gave a sigma of 8.9 ps at ss_hot and -40 C, against 1.5 ps for the detector, 1.5 ps
   for the trim amplifier and follower, 1.6 ps for the steering switches and drivers and 0.1 ps
   for bias and filter. The sources and sinks run at about 0.4 uA a fin, near weak inversion,
   where the 1.5 mV sigma of a 120-fin mirror at 60 nm is several percent of current.

   The design loop judged each seed on its own charge slope (net charge at -20 and +20 ps of
   offset, zero crossing between them) over seeds 1 to 128, with mismatch on detector, pump and
   filter and the bias block nominal, because the bias V-to-I's offset leaves some seeds with no
   current. At b16aaff this gives 27.1, 27.8 and 28.1 ps at ss_hot and -40 C (low trip point,
   vdd/2, high trip point). Candidates were screened by the DC up/down mismatch over 64 seeds with
   mismatch on the pump alone, 8.3 % sigma at b16aaff at ss_hot and -40 C:

   * sources and sinks of 60 fins at 120 nm, the same gate area at four times the current
     density: 5.7 % (3.9 % at 105 C)
   * 60 fins at 240 nm: 3.1 %, but the current at the high trip point 3.3 % under its vdd/2 value
     at 105 C
   * 120 fins at 180 nm: 3.6 %
   * degeneration by 100, 200, 300, 400 and 500 kohm x fin in every mirror of ibias and every
     sink: 4.0, 2.7, 2.0, 1.6 and 1.3 %. From 400 kohm the sources run short of headroom at the
     high trip point at 105 C (sigma 1.8 and 2.4 % there, current 3.7 and 6.5 % low).
   * 300 kohm x fin with 60 fins at 120 nm: 1.4 % at vdd/2, but 10.9 % of current lost at the high
     trip point at 105 C, which breaks pump_range

   300 kohm x fin alone gave 10.3 ps at ss_hot and -40 C in the seed runs, but the degenerated
   replica sink has about a quarter of the transconductance, and the trim loop kept only 41 degrees
   of margin there and reached its down current (within 1 %) 56 ns after the supply instead of
   24 ns. The compensation is now 100 fF with 20 kohm in series from vgn to rep, 0.15 pF on vgn and
   70 fF on ibias. This gives 62.8 degrees or more over the corners and temperature ends (least at
   ff_cold and -40 C), and the up and down currents are within 1 % of their final values 24.2 and
   19.0 ns after the supply at ss_hot and -40 C (23.6 and 23.8 ns before) and 23.8 and 20.9 ns at
   ss_hot and 105 C (25.2 and 24.4 ns before). These are loop-gain and start-up runs of bias and
   pump at fe1c289. The compensation changes left the seed figures within 0.1 ps.

   The fix is the 300 kohm x fin degeneration with that compensation (fe1c289). The seed runs give
   10.3, 10.1 and 10.4 ps at ss_hot and -40 C, 9.8, 10.7 and 11.2 ps at ss_hot and 105 C, 8.5,
   8.0 and 9.0 ps at tt and -40 C, 7.9, 8.7 and 9.1 ps at tt and 105 C, 7.5, 7.0 and 6.8 ps at
   ff_cold and -40 C and 6.5, 6.9 and 7.4 ps at ff_cold and 105 C (low trip point, vdd/2, high trip
   point), all within the architecture's budget of 15 ps. This is the fourth recorded attempt at
   the match. At half current (isel 10, held on a copy of the bench) seeds 1 to 64 give 17.4 ps at
   ss_hot and -40 C, against 37.7 ps at b16aaff.

   With the resistors in place, a 50 ps step into the 1 ns supply ramp of the charge runs diverged
   at tt and -40 C ("timestep too small" at 0.44 ns), so those runs now hold the ramp at up to
   10 ps with a third step guard on vdd (84bb559). The charge gains at tt and 105 C and at ss_hot
   came out the same to the fourth digit.

   With signoff sim at 84bb559, the pfdcp bench (its 16 seeds on the nominal slope, with the bias
   block's mismatch) gives a static phase error of 10.95 and 10.35 ps at tt (-40 and 105 C), 12.77
   and 12.32 ps at ss_hot (16.03 and 14.28 ps at b16aaff) and 8.73 and 8.43 ps at ff_cold.
   pump_charge is 7.79 % at most (ff_cold, 105 C), pump_range 1.85 % at most (ss_hot, 105 C), Icp
   43.4 and 46.4 uA at tt, the leakage 0.34 nA at most, and the reset pulse is unchanged (26.2 ps
   at ff_cold and -40 C to 49.0 ps at ss_hot and 105 C). The linear bench meets its three lock rows
   at tt, ss_hot and ff_cold (9.46 to 13.13 MHz, 61.2 degrees at least), and the loop bench at tt
   and N = 24 locks within 1.95 ps, with a spur of -72.6 dBc, 0.85 mW and a model agreement of
   1.23 %. The pump's noise with both sources on at vdd/2 fell from 6.5 to 4.2 pA/rtHz white at
   tt and 25 C, and its flicker coefficient 15 times (the jitter model's pump noise run).

   With the bias V-to-I's fix beside it, the detector and pump bench on seeds 1 to 128, each on
   its own charge slope (signoff sim at ss_hot of 7a73148 with this pump), gives 10.6 and 11.9 ps
   at -40 and 105 C, against 27.8 and 21.5 ps with the bias fix and the previous pump, and every
   seed's pump current within 90 to 109 % of nominal (73 to 131 % before).

Behavioural loop and model
--------------------------

Detector locked to the time grid
   The first behavioural loop, at a 10 ps maximum step, settled with a drifting 4.6 ps static
   error: adc_bridge sees an edge only at the first time point past it, and ngspice placed no point
   on a B-source edge loaded by 1 fF, below its charge tolerance. A 1 pF copy of each divider
   edge now makes the simulator resolve it, in the first loop's model and in the present one.

Edges stepped over
   With 5 ps edges and a 50 ps maximum step the simulator jumped whole edges and the loop showed
   5 ps of error. The edges stay at 20 ps and the maximum step at or below the edge time. The
   model now fails any run in which a divider edge was crossed in a step longer than 5 ps.

Integrator start values
   A leak on an integrator node in the Verilog-A oscillator set its operating point at rate over
   leak (2e13 cycles), and divider periods came out 2 ps off. The model now starts with uic, so
   every integrator starts at zero.

Divider restart stalled the model
   The nodes that remember the release time and ring phase tracked with a 1 fs time constant, so
   when divrstb fell the release-time node had to jump 73 V in femtoseconds ("timestep too small").
   They now track with 10 ps and the lag is added back. A restart phase that wrapped during the
   release ramp also reached the output while both used the same threshold of divrstb; the
   output is now enabled above 0.65 vdd and the tracking runs below 0.35 vdd.

Reference edges seen late
   With long steps the XSPICE bridges saw reference edges up to 0.5 ns late and a count window
   opened a quarter cycle late, so the search ended two codes off. The reference is now built of
   PULSE sources with a corner exactly at each crossing, the XSPICE devices use trtol = 1, the
   step is at most 200 ps, and the logic's outputs appear 2 ps after the reference edge.

PWL sources slow long runs
   ngspice searches a PWL source from its start at every step, so a 100 us cold start took about
   1000 CPU seconds. With PULSE sources it takes about 220.

Wide output vectors of d_cosim
   The ngspice side of d_cosim builds bit masks with a shift of an int, so a vector of more than
   32 bits loses its top bits. The controller's 33 output bits go out as two vectors (controls and
   status, and rdata), and the model reads their order from the header that vlnggen writes and
   refuses any other.

XSPICE delays
   The smallest delay an XSPICE device takes is 1 ps (1e-13 s makes ngspice exit 1), and d_cosim
   delays its outputs by 1 ns unless told otherwise. Every delay is set to 1 ps.

Ring and banks
--------------

Unit cells with bottom-plate switches
   The first FTRIM bank of unit cells kept the bottom-plate switches of the bank sized per bit.
   While off, each of the 127 cells on a node put its own 0.15 fF net in series with its 0.82 fF
   capacitor, about 19 fF on every node with the whole bank off, and the fastest band at ss_hot
   (code 0, vdd/2) fell from 7.34 to 4.15 GHz (4.46 GHz with one-fin switches). Scaling the whole
   ring by four (stages, varactors, header and cells) brought it back to 7.35 GHz, but the
   varactors' load on vctrl went from 41 to 160 fF at KVCO 1 (tt), against C2 = 130 fF. The
   switch now sits between the ring node and the cell's own net, so an off cell leaves only a
   switch drain on the node, and the ring keeps its size.

Code-line ripple in the wide bits
   With the node-side switches driven straight from the code lines, which the ring bench feeds
   through 1 kOhm, the steps 31 to 32 and 63 to 64 at ss_hot came out 0.92 and 0.89 of a cell and
   their carries 0.83 and 0.75 fine steps. The ring swing couples through the switch drains into
   the gates, and a shared line cannot hold the gates of 32 or 64 cells. With 1 Ohm lines every
   step was 0.99 to 1.02. A two-inverter buffer in every cell fixed it (0.99 to 1.02 with the
   1 kOhm lines), but it took the banks from 21 to 144 devices and the ring bench from 96 to 233
   CPU seconds a point to 530 to 1090. Each code line is now buffered once in the vco, next to the
   banks, by two inverters of 3 2^k fins, and at tt the carries 31 to 32 and 63 to 64 come out
   0.998 and 1.015 fine steps.

Ring bench over its CPU target
   On the shared code line drivers the ring bench took 311 to 375 CPU seconds at each of its four temperature points at tt against the 300 CPU seconds
   it aims at. The temperature drift sweeps now run only at the corner's own point (the drift row
   has no other), and the tuning curves only at wire load x1 (the window rows are not asked at
   x2), which changes no figure. What is left is mostly the band sweep over every code in the
   range at both window ends and the fine steps over the codes in use, each ring run waiting 5 ns
   for vbp to settle. One shorter settle was tried at tt and -40 C: with every off cell's net held
   by its pull-down, the extra cycles after a code step that turns bits off looked unneeded,
   but without them fine_step_max moved from 1.015 to 1.035, the band step at 6 GHz from 91.83
   to 91.72 MHz and the tuning top by 0.24 mV, and the point took 544 CPU seconds instead of 375.
   The extra cycles stay. Shorter measure times have not been tried.

Ring drifting after the operating point
   At ff_cold, fine steps measured one after another in one ring run came out 0.83 to 1.10 fine
   steps where a run for each point gave 1.00. The same code repeated eight times in one run
   rose by 12 MHz over 4 ns, because the header's gate (vbp) settles by 2.3 mV after the operating
   point. A pull-down on each cell's net, so that an off cell does not float, did not change it.
   The first point of every ring run now waits at least 5 ns, and the steps in one run are 0.99
   to 1.02.

Closed loop
-----------

Operating point of the whole loop at the cold corners
   The operating point of the settling run failed at ff_cold and at tt -40 C, and one with up or
   dn asserted pulled the pump's dummy node to a rail. The gate-tunnelling currents of the
   BSIM-CMG devices come out in steps of about 0.1 pA, so nodes held only by leakage have no
   stable solution. The settling run now starts from rest with the supplies ramping up in 1 ns
   and the pump enabled between reference edges at 30 ns, with a 10 GOhm shunt on every node. The
   transistor run keeps its operating point, reached by source stepping. The settling run then
   still stalled at ff_cold in all four settings it tried (see long steps into switching edges).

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

Divider restart at N = 18 and 22
   The loop bench at N = 18, 20 and 22 needs the divider's restart latency at its own ratio, so
   the fit's divider deck now runs the loop's ratio alone. Its release time (812.5 ps) was chosen
   for N = 16 and 24, and it falls 0.16 of a clock period after an edge at N = 18 and 0.03 of a
   period before one at N = 22. There the first period after release held N - 1 clock periods,
   and the latency came out as 98.6 and 98.0 ps at tt instead of the 321.5 and 280.7 ps that a
   release 60 ps later gives (349, 299 and 265 ps at N = 16, 20 and 24). The first sweep at tt,
   with the short latency, met every row but gave lock_ps 0.19 and 0.66 ps and spur_dbc -86.0
   and -83.1 dBc at N = 18 and 22, against 1.6 to 2.6 ps and -72.5 to -73.7 dBc at the other
   three ratios. The deck now advances a ratio's clock so that the release falls 0.55 of a
   period after an edge when it is not already 0.3 to 0.8 of a period after one, which leaves
   the decks of N = 16, 20 and 24 as they were, and the latency is refused when the first period
   is not N clock periods. All five ratios then hold N at tt, ss_hot and ff_cold, and the sweep
   gave lock_ps 2.25 and 1.97 ps and spur_dbc -73.1 and -72.7 dBc at N = 18 and 22.

Supply sensitivity window at N = 16
   The fit measures the ring's supply sensitivity in a window sized for 6 GHz, and at the N = 16
   codes (4 GHz) it caught too few edges. The model bench measures it at ratio 4's codes only,
   and the loop bench does not measure it: both of its runs hold the ring's supply at vdd, where
   that term is zero.

Long steps into switching edges
   The pfdcp bench at -40 C (every corner), the model bench's pump deck at ff_cold and the settling
   run at ff_cold (and its first attempt at tt) stopped with "timestep too small", each naming a
   node that a resistor or a transistor holds firmly (refi, kvco0, cpen). ngspice names the first
   node in its own order that fails the convergence test, and the runs stopped the same way with
   vntol at 10 V, so the whole iterate had run away. Three inverters driven by a 20 ps edge at ff
   and -40 C, with an unloaded last stage, stopped the same way in 7 of 8 edge delays with a 20 ps
   largest step and ran clean at 1 ps. BSIM-CMG has no voltage limiting, and ngspice begins a
   retried time point from the iterate that failed, not from the last accepted point, so once a
   long step lands in a switching edge every shorter retry diverges too. A shunt of 100 MOhm on
   every node, gmin, vntol, KLU and 100 iterations a point changed nothing; trap, backward Euler,
   a looser reltol and a faster divider edge only moved the stop.

   Every run with transistor stages on ideal edge sources now keeps its steps at 2 ps from an
   edge until 150 ps after it (``tintrim/step.va``, a Verilog-A guard that watches two source
   nodes), and the fitted oscillator bounds its own steps from 30 ps before each divider edge.
   The pfdcp decks and the model's pump deck run once with a 10 ps largest step, the settling
   run once with gear and 50 ps. Neither retries any more.

   The long steps had also made the pump's charge depend on the step. One mismatch seed of the
   pfdcp bench at ss_hot and 105 C gave -0.046, 0.011 and 0.180 fC at the three vctrl points with
   the old 10 ps largest step, against -0.130, -0.035 and 0.157 fC at 2 ps. With the guard and
   10 ps it gives -0.130, -0.035 and 0.157 fC. At tt and N = 24 a settling run at 2 ps
   throughout (423 000 time points) gives a lock figure of 1.96 ps. The old settings (gear,
   10 ps, 92 000 points) were up to 1.6 ps off it in single cycles and gave 1.62 ps. The guarded
   run (2 ps fine, 50 ps coarse, 89 000 points) is within 0.32 ps in every cycle and gives 1.98 ps.
   With the guard the fine step matters (4 ps gave a lock figure of 0.57 ps at ff_cold where
   2 ps gives 0.14 ps) and the coarse step does not (20 and 50 ps agree within 0.01 ps). In the
   pfdcp decks the 10 ps largest step stays: with 20 or 50 ps between the guard's windows, or
   with trtol at 1, one seed's charge came out up to 2 times off at -40 C. The pfdcp bench takes
   about 1.5 times its former CPU time.
   The reason the transistor-only decks stalled at -40 C and not at 105 C was not found; the
   stops moved with every detail of a deck, and none has been seen with the guard.

Model's codes moved after the refit
   The cold start on the global ring fit chose other codes than on the fit refined at the
   operating points (at ss_hot code 24 for N = 16 needed 0.1 V more vctrl), and calibration
   searches at KVCO 7 can store an FTRIM a band away from the one the ratio's own search picks.
   The model bench runs the cold start again on the refined fit, refits where new codes appear,
   and judges bandwidth and margin at the codes each ratio really runs at.

Relock after the temperature ramp
   After calibration at -40 C and tracking up to 105 C, the relock search at the hot end ended
   at FTRIM 21 with KVCO 0 (tt), which the fitted ring cannot bring to 6.0 GHz, so the loop did
   not relock in 5 us. Both tap checks were right: band 21 at the high tap gave 5.960 GHz and
   band 20 at the low tap 6.012 GHz. With both checks failing the search kept the slower band,
   but every fitted ring bows, with its gain falling to zero just above the tuning window, and at
   KVCO 0 band 21 peaks at 5.996 GHz. The search now keeps the faster band unless the slower
   one reaches the target at the high tap, and when the faster band is still fast at the low tap
   it runs with one varactor segment fewer, because it will lock below that tap where the gain is
   highest. Over the three corners' fits at six temperatures, N = 16, 20 and 24 and the
   calibrated and corrected codes, the old rule left 46 of 630 such cases unable to reach the
   target (bandwidth down to 1.2 MHz, margin down to 34 deg); the new one none (lock voltage
   within 0.114 V of vdd/2, 8.6 to 18.9 MHz, at least 58.5 deg). The faster band without the
   segment change reached 22.6 MHz. The ramp then relocked in 1.75 us at tt (FTRIM 20, KVCO 0),
   1.72 to 1.79 us at ss_hot and 1.26 us at ff_cold, from the bench's ramp scenario on the
   parameters fitted in the clean-clone sign-off of 5501837, and 1.74, 1.73 and 1.26 us in the
   sign-off of b464b4f.

Loop bench and model on different codes
   After the search rule changed, the clean-clone sign-off of 85dc050 gave an agreement of
   32.5 % at ss_hot and N = 24. The loop bench still took the band nearest the target at vdd/2
   (FTRIM 7, KVCO 1), while the controller in its model run now kept the faster band with one
   segment fewer (FTRIM 6, KVCO 0), so the two runs were different loops. The loop bench now
   makes the controller's last decision from its own ring runs at the taps, and the two agree
   within 2.8 % there (sign-off of b464b4f).

Loop bench and model a fine step apart
   In the clean-clone sign-off of 5918c63 the model's own search ended a third of a band below
   the loop bench's code choice at tt N = 24 ((34, 0) against (34, 1)), at ss_hot N = 16 and 24
   and at ff_cold N = 24, and the agreement read 7.6 to 15.0 % there against 1.4 and 1.8 % where
   the two met. Both sides were wrong. The bench called a position fast when the ring reached
   N fref at the fine tap, but the controller counts divider edges over 64 reference cycles from
   a restart, and the divider's first edge comes its restart latency (265 ps at tt, N = 24) after
   the N-th ring edge. A window therefore counts 64 only from 711 ppm above N fref at tt, N = 24
   (the ring's phase at the restart moves that by -+326 ppm). The ring's (34, 1) is 140 ppm above
   N fref at the fine tap, so the controller keeps (34, 0). Separately, the model's ring came
   from the one-step period fit, which ran 1700 ppm slow at vdd/2 at tt and 4200 ppm slow at
   ss_hot, because its cubic cannot follow the ring's bow over the old window. So at ss_hot N = 24 the model read
   (16, 1), which is 2305 ppm fast on the ring, as slow.

   The bench now makes each decision by the count (a 32-cycle window at the hold tap, 64 at the
   fine tap), with the latency from the divider deck measured beside its ring runs and the ring's
   phase taken at half a period. The model's ring takes the two-step fit, with the flip's two
   bands at vdd/2 weighted 1000. Refitted from the same ring runs at four loop points, the model
   is then within 10 ppm of the ring at (k, 0) and (k + 1, 0) and within 320 ppm at (k, 1) and
   (k, 2), where the fine bank's second step is a little smaller than its first and the model has
   one unit for both. The settling run now takes the position the model's search ends at, so
   the agreement always compares one loop, and loop.position_diff prints the model's position
   less the bench's. At all six loop points the two now end at the same position, and the
   agreement is 1.50 to 3.35 %:

   ==========  ========  =================  =========  ===========
   point       position  before (5918c63)   agreement  fine margin
   ==========  ========  =================  =========  ===========
   tt 24       (34, 0)   (34, 1), 11.9 %    1.71 %     571 ppm
   tt 16       (60, 1)   (60, 2), 1.8 %     1.50 %     30 ppm
   ss_hot 24   (16, 1)   (16, 1), 15.0 %    1.83 %     1420 ppm
   ss_hot 16   (34, 2)   (34, 2), 14.8 %    3.35 %     324 ppm
   ff_cold 24  (65, 2)   (65, 2), 7.6 %     1.91 %     1514 ppm
   ff_cold 16  (110, 1)  1.4 %              1.52 %     1013 ppm
   ==========  ========  =================  =========  ===========

   The runs are single points of the loop bench on d5c65db (N = 24 at tt and ss_hot) and dec41ce
   (the others). The before column gives the bench's position and the agreement in the sign-off
   of 5918c63; the positions at ss_hot N = 16 and ff_cold N = 24 are the old code choice on the
   same ring runs. A decision whose ring frequency lies within the phase's spread of the count's edge
   (a fine margin under 326 ppm at N = 24 and 488 ppm at N = 16, as at tt N = 16 and ss_hot
   N = 16) can go either way on the ring as in the model, so position_diff can still read one
   step there with another ring phase.

Model ring's bit 4 at N = 20
   In the five-ratio sweep at 5c674a8 the model's search at tt, N = 20 ended at (49, 2) against
   the loop bench's (45, 0). Its binary search read code 48 fast (5141 MHz at the hold tap
   against 4787 MHz on the ring) and its steps then read 49 fast, so it found its flip four
   bands away. The fit's weighted points are the flip's two bands and the global codes, and no
   weighted point sets bit 4, the only free bit near the loop's codes: with the low bits' unit
   cell pinned at 3.14 ps by codes 45 and 46, bit 4 came out 35.4 ps against 50.2 ps for its 16
   cells, and the fitted ring ran about 7 % fast at codes 48 to 56. Taking the codes that the
   binary search tries on its way to the flip into the fit at vdd/2 brings every code either
   search tries within 0.9 % of the ring, and the loop bench at tt and N = 20 then ends at
   (45, 0) with every row met. At N = 16, though, the model's first fine decision, (60, 2) at
   184 ppm below the count's edge (30 ppm on the ring), lies inside the 488 ppm either side that
   the ring's phase at the restart spans, and with that fit the model ends at (60, 2) against
   the bench's (60, 1). That change is kept on the local branch n20 and not merged, because it
   moves a CI row at a decision that the ring's phase, not the fit, settles.

Model runs stalled after 122 us
   The ramp at ss_hot and ff_cold stopped in the co-simulation ("XSPICE time is behind vtime"),
   and so did a locked run at constant temperature at tt, at 122.073 us. The two PULSE ramps of
   each reference edge met at one instant, and past 2^-13 s ngspice took zero-length steps there
   until d_cosim stalled. It showed with the reference and the controller alone. The second ramp
   now starts 0.5 ps after the first ends, and no run since has printed the message (the tt ramp
   printed it 1851 times before). The runs still stop after 20,000 repeats of it.

Model ring latched at the rail
   With the two fixes above, the ff_cold ramp lost lock at its first tracking step and sat at the
   rail for 95 us. The fitted cubic turns back down beyond its maximum (0.157 V above vdd/2 at ff
   and -40 C), just outside the 0.15 V it is fitted over, so a loop pushed past it saw the gain
   change sign. The model holds the tuning at that turning point, the same in ``vco.va`` and in
   ``Params.period``, and nothing changes inside the window.

High window threshold at the tuning top
   At ff_cold the high vwin threshold (vdd/2 + 3 vdd/14, 0.525 V) sits at the ring's tuning top
   (0.5247 V at -40 C), so every tracking step there comes after the loop has lost frequency
   control at the rail. After a faster step the tile clock opens 96 cycles later while the ring
   is still 0.6 % fast, and the ramp's shortest tile period is 165.63 ps at ff_cold against
   166.63 ps at tt. It is not fixed; it needs the threshold or the tuning window to move, and it
   is listed with the transistor vwin.

High window threshold at the tuning top at ss_hot and -40 C
   With the unit-cell bank the codes that the search and gain calibration choose for N = 24 at
   ss_hot and -40 C (FTRIM 26, KVCO 0) tune up to 0.502 V, only 6.6 mV above the high threshold's
   outer trip point (0.495 V with offset and hysteresis), against the 25 mV that window_top_room
   asks. The ff_cold case of the bank sized per bit (a tuning top of 0.5247 V against a threshold
   of 0.525 V) now has 84 mV. The table gives the ring bench's tuning at the calibrated codes,
   sampled every 20 mV over vdd/2 -+ 0.24 V, with the local slope as a share of the chord over
   vdd/2 -+ vdd/14 and the fine step at vdd/2 in mV. Where the row is met, the slope at the high
   trip point is still only 0.01 to 0.38 of the chord, because the curve all but stops rising 50
   to 100 mV below its top, so the row as written does not show the lost gain. No attempt has been
   made. The window is to be narrowed about the calibration chord when tracking in thirds lands.

   .. list-table::
      :header-rows: 1

      * - corner
        - N
        - FTRIM, KVCO
        - chord (MHz/V)
        - slope / chord at low / high trip
        - tuning top (V)
        - top room (mV)
        - fine step (mV)
      * - tt, -40 C
        - 24
        - 41, 0
        - 1000
        - 2.01 / 0.01
        - 0.559
        - 39
        - 31.1
      * - tt, -40 C
        - 16
        - 71, 1
        - 650
        - 1.76 / 0.20
        - 0.558
        - 38
        - 23.1
      * - tt, 105 C
        - 24
        - 29, 0
        - 1147
        - 1.96 / 0.04
        - 0.624
        - 104
        - 33.1
      * - tt, 105 C
        - 16
        - 52, 1
        - 731
        - 1.75 / 0.16
        - 0.654
        - 134
        - 27.0
      * - ss_hot, -40 C
        - 24
        - 26, 0
        - 950
        - 1.73 / 0.00
        - 0.502
        - 7
        - 41.3
      * - ss_hot, -40 C
        - 16
        - 48, 1
        - 670
        - 2.00 / 0.02
        - 0.516
        - 21
        - 30.7
      * - ss_hot, 105 C
        - 24
        - 16, 0
        - 1172
        - 2.24 / 0.01
        - 0.554
        - 59
        - 37.1
      * - ss_hot, 105 C
        - 16
        - 35, 0
        - 601
        - 2.12 / 0.03
        - 0.564
        - 69
        - 45.7
      * - ff_cold, -40 C
        - 24
        - 66, 0
        - 984
        - 1.78 / 0.02
        - 0.629
        - 84
        - 21.8
      * - ff_cold, -40 C
        - 16
        - 110, 2
        - 764
        - 1.61 / 0.38
        - 0.596
        - 51
        - 13.5
      * - ff_cold, 105 C
        - 24
        - 47, 0
        - 1114
        - 1.77 / 0.08
        - 0.727
        - 182
        - 24.5
      * - ff_cold, 105 C
        - 16
        - 81, 1
        - 682
        - 1.64 / 0.13
        - 0.676
        - 131
        - 18.8

Double divider edge on a tracking step
   The model's divider took its restart latency at the running frequency, so every code step
   moved its phase back by f latency / N, 0.0004 of a reference cycle for a third of a band at
   6 GHz. Tracking steps come on reference edges, where a locked divider's edges sit, and in the
   model's heat ramp at tt a step from (24, 2) to (24, 1) landed 1 ps after a divider edge: the
   divider rose twice 2 ps apart, the lock detector counted a slip on top of an earlier one, lol
   rose at 73.65 us and the loop ran to the rail. The latency is now held at release with the
   other restart values.

Loop gain over the tracking window
   In lock the tracking lets C1's top plate, and with it vctrl, sit anywhere between the window's
   thresholds for as long as the temperature drifts, and the ring's slope falls about six-fold
   across that window. The per-code fit at tt, FTRIM 25 and KVCO 1 gives 1.82, 1.20, 0.60 and
   0.33 GHz/V over 0.20 to 0.25, 0.30 to 0.35, 0.40 to 0.45 and 0.45 to 0.50 V (the ring bench
   gives 1.82, 1.23, 0.51 and 0.30), against the calibration's chord of 1.05 GHz/V. The model
   judged the loop only at the lock voltage, where every ratio met the rows, and with one cubic
   scaled by 3 + k it put KVCO 7 at 2.5 times KVCO 1 at the window's top, where the fit now
   gives 4.6. With the rows judged at the lock voltage and at each threshold's outer trip point
   (vdd/2 -+ 3 vdd/14 with 15 mV of 3-sigma offset and 5 mV of hysteresis, 0.18 and 0.52 V at
   tt), for every ratio at the corner's temperature and both ends, the model bench at tt gives:

   ========== ================= ================= =================
   point      bandwidth (MHz)   least margin      worst place
   ========== ================= ================= =================
   lock       8.2 to 15.9       62.3 deg          N = 18, 25 C
   low trip   22.9 to 31.4      48.6 deg          N = 16, -40 C
   high trip  1.08 to 4.1       25.3 deg          N = 20, 105 C
   ========== ================= ================= =================

   At the high trip point at 105 C the code's cubic is near its tuning top (0.53 V for KVCO 1),
   so Kvco/N is 0.05 of its target. At ss_hot the codes that N = 22 and 24 run at (KVCO 0 and
   1) stop tuning at 0.466 to 0.487 V, below the high trip point (0.495 V), so the loop has no
   gain there at all, and the low trip point gives up to 27.8 MHz. The fallback (KVCO 7) gives 3.7 to 34.5 MHz and 41.6 deg.
   The rows bandwidth_low, bandwidth_high and phase_margin and the fallback stretch rows miss.
   At 25 C, N = 24, FTRIM 25 and KVCO 1 the rows hold only for vctrl from 0.245 to 0.44 V, too
   little for a window that must hold a whole band step. The planned fix is tracking in thirds
   of a band from a two-bit fine bank, so that the window can narrow to about 100 mV about the
   calibration chord, with the rows judged at its new trip points. Nothing has been changed in
   the design for it yet.

Window narrowed with tracking in thirds
   Attempt 1 at bandwidth_low, bandwidth_high and phase_margin. Tracking now steps a third of a
   band, and the window is vdd/2 -+ vdd/14 with 8 mV of 3-sigma offset and 5 mV of hysteresis,
   so the outer trip points are 0.287 and 0.413 V at tt. The model bench fits each code's cubic
   over those points, takes each ratio's position from the search's rule at both temperature
   ends, and judges the loop there. The runs on the design of commit 9ec5deb give:

   ======= ========== ================= ================= ==============================
   corner  point      bandwidth (MHz)   least margin      points without gain
   ======= ========== ================= ================= ==============================
   tt      lock       6.3 to 20.7       59.8 deg          N = 22, 105 C
   tt      trips      4.4 to 52.2       31.4 deg          N = 16 at 25 and 105 C, N = 18
                                                          at 105 C, high trip
   ss_hot  lock       10.3 to 27.7      49.0 deg          N = 20, -40 C
   ss_hot  trips      5.9 to 51.3       21.6 deg          N = 16 at -40 C and N = 16 to 20
                                                          at 105 C (high), N = 18 to 22 at
                                                          -40 C (low)
   ======= ========== ================= ================= ==============================

   The rows still miss, and now the lock voltages miss as well. Over the narrow span the fitted
   cubics bow. At ss_hot and -40 C the KVCO 1 cubic's slope changes sign at 0.29 V, inside the
   window, so the loop has no gain at the low trip point, and N = 20 at (33, 2) never comes down
   to 5.0 GHz (5.016 GHz at least). At ss_hot and 105 C the KVCO 1 cubic stops tuning at
   0.381 V, below the high trip point (0.393 V). The low trip points give the greatest
   bandwidths, 52.2 MHz at N = 16 and 25 C at tt and 51.3 MHz at N = 16 and -40 C at ss_hot.
   ff_cold has not been run.

Model ring fit: free low bits and a narrow span
   Two faults of the fit, not of the ring, lay behind those figures. First, the low FTRIM bits
   were fitted one by one from the global points, whose period bows a little over the codes.
   Bit 0 came out 16.3 ps at tt in the loop bench's fit, five unit cells, against a fine unit of
   1.0 ps, so the model's carry from (32, 2) to (33, 0) moved its ring 8 % and its search ended
   a band and a third from the transistor ring's: the loop bench's model was not locked at its
   reference step. Second, each code's cubic was fitted over the narrow window's outer trip
   points alone (-+ 63 mV), where it bent back. Bits 0 to 3, which are exactly 1, 2, 4 and 8 unit
   cells, now share one unit's period, and each cubic spans vdd/2 -+ (3 vdd/14 + offset +
   hysteresis). The loop bench also weights the two codes either side of its own. With both, at
   tt the unit is 2.74 to 2.96 ps against a fine unit of 0.92 to 1.18 ps over the three
   temperatures, the operating points fit within 0.3 to 2.1 %, and the model bench gives 2.97
   to 25.5 MHz and 50.8 deg over every operating point (worst at N = 16, 25 C, at the high and
   low trip points), while the global points miss by up to 12 %, the bow that the three free
   high bits cannot carry. The loop bench at tt agrees within 2.0 % at N = 16 and 12.3 % at
   N = 24, where the model's search ends a third below the transistor ring's position (runs on
   commit 21d95f4). A period law with a term in the square of the unit count would carry the bow.

Logic
-----

Lock detector blind to 0.3 %
   The plan's rule (lock after 128 cycles with the running sum within +-1, loss of lock when it
   leaves +-2) cannot see a ring 0.3 % off: the sum drifts 0.38 counts in 128 cycles, so the
   model ring pinned 0.3 % and 1 % off was called locked 0.53 us after release, and loss of lock
   came 2.7 us and 1.2 us after release where 2/(eps fref) allows 2.67 and 0.8 us. A count can
   only show a whole slip, so the qualifying time must exceed 1/eps. The detector now counts the
   div edges on the falling reference edge, half a cycle from where a locked divider's edges sit,
   so a locked loop reads exactly one edge a cycle and any other count is a slip. Lock needs 352
   cycles without a slip (longer than the 333 cycles between slips at 0.3 %), and two net slips
   raise loss of lock, which comes within 1.5/eps of release. The lock flag now rises about
   1.4 us after release where it rose after 0.5 us.

Slower tracking step overclocked the tile
   The plan kept the tile clock running through a slower tracking step, because a slower ring
   only lengthens periods. After the step the loop runs fast for a while to win back the phase it
   lost, and the model showed tile periods 1.5 % short within 0.1 us. The gate now closes one
   cycle before either step and opens GATE_CYCLES after it.

Relative run folder in the logic bench
   With a relative SIGNOFF_DIR, iverilog in the reset test could not write its image and the bench
   failed before any model run. The bench now makes the folder absolute first.

Count reset in Icarus
   The div-domain flops of the edge counter first took the raw reset. A reset that starts low has
   no falling edge, so Icarus left the count unknown and the whole controller stalled. They now
   take the synchronised reset, and divrstb holds the divider for many cycles after it, so no div
   edge comes near its release.

Fine positions out of order in scaled rings
   The logic bench moves its ring's bands by scaling every fixed period term, and the fine unit,
   new in the model, was left out. In a ring scaled to put 6 GHz at code 64 the fine unit stayed
   at a third of the unscaled LSB, 0.73 of the scaled one, so (k, 2) was slower than (k + 1, 0) and
   the predicted position came out two thirds from the nearest. The scaling now takes the fine
   unit along.

Fine tap too close for the typical ring
   The typical model's bands are 3 % apart at 6 GHz, so a fine step is 60 mV of vctrl at KVCO 1,
   while the fine tap sits 12.5 mV above the hold tap. The search then keeps the slowest position
   fast at the fine tap, which locks up to 47.5 mV below the hold tap: at N = 24 and 25 C it kept
   (24, 2) at 0.290 V, below the 0.300 V threshold. The ring bench measures bands 1.8 % apart
   (111 MHz at 6 GHz), where a fine step is 24 to 36 mV, and the logic bench now runs a ring with
   that band step, on which every search of the R1 sweep and every ratio from -40 to 105 C locks
   inside the window. The fine tap must stay about half a fine step of the ring in use above
   the hold tap.

Searches outgrew the logic bench's waits
   The two fine decisions add about 160 reference cycles to every search, so the first search
   after enable took 1.6 us and a fast start that falls back about 2.3 us. Eleven R1 runs ended
   before lock could be judged 2 us after the release, and T5's second search was not released
   before its run ended (12 failures of 369 checks). The bench now waits 1.8 us for a search and
   2.8 us for one that may fall back.

Model ring fit at the trip points
   Attempt 2 at bandwidth_low, bandwidth_high and phase_margin. The misses of attempt 1 came
   largely from the model's ring, not from the ring. The one-step fit of the period form could not
   carry the band law's error at a code in use (the model ran 1.0 to 2.2 % fast at N = 16), and
   since a cubic has no constant term, it bent that code's cubic to take the error up. At tt and
   25 C, at N = 16's codes (61, 2, 1), the model's slope at the high trip point came out 0.17 of
   its slope at the lock voltage, where the ring bench gives 0.52 from 10 mV steps.

   The fit now runs in two steps. The band law comes from the points at vdd/2 alone, where a code
   in use weighs 15 and a global point 1. Each KVCO code's cubic comes from how the period moves
   away from vdd/2 at each measured FTRIM code, and every (FTRIM, KVCO) pair gets a level of its
   own in that fit, so the band law's error cannot bend it. A tuned pair is measured 10 mV either
   side of each outer trip point, at vdd/2, and at vdd/2 -+ (3 vdd/14 + 13 mV) with a twentieth
   of the weight, which keeps the cubic from turning back inside the old window. Its
   turning points lie 0.118 V or more above vdd/2 at tt. One tuned pair stands for its KVCO code
   within two FTRIM codes. The others of the codes in use are measured at vdd/2 alone. At the
   same codes the model now gives 0.515 and 1.22 for the high and low trip point's slope over
   the lock voltage's (ring: 0.515 and 1.20), and at 105 C and (52, 1, 1) 0.539 and 1.38
   (ring: 0.545 and 1.34).

   The bench prints the fitted slope at each outer trip point against the ring's, from the same
   two points, at the pairs where the rows judge each ratio. The runs on commit e65111a give
   (attempt 1's clean-clone figures for 21d95f4 in brackets):

   ======= ============== ============== ============= ================================================
   corner  bw_min_mhz     bw_max_mhz     pm_min_deg    where
   ======= ============== ============== ============= ================================================
   tt      4.58 (2.97)    20.58 (25.5)   59.4 (50.8)   least bandwidth at N = 22, 25 C, high trip
                                                       point; greatest at N = 22, -40 C, low trip
                                                       point; margin at N = 16, 25 C, low trip point
   ss_hot  3.38 (0.53)    27.35 (27.0)   50.5 (18.7)   least bandwidth at N = 24, -40 C, high trip
                                                       point; greatest bandwidth and least margin at
                                                       N = 20, 105 C, low trip point
   ======= ============== ============== ============= ================================================

   The fitted slope at the trip points lies within -0.6 to +7.7 % of the ring's at N = 16 and 24
   at tt and within -13.2 to +11.1 % at ss_hot. The largest errors over every ratio are 15.5 %
   at tt (N = 20, 25 C, high trip point of FTRIM 44 and KVCO 1, where one cubic stands for the
   KVCO 1 codes from 44 to 63) and 19.9 % at ss_hot (N = 18, 105 C, low trip point), because a
   code's cubic does not follow the ring's change of shape over the FTRIM codes. ff_cold has not
   been run.

   The phase margin is now met at tt. The bandwidth rows still miss, by the ring's own spread of
   gain over the window. From the low trip point to the high one the bandwidth falls 3.4 to
   4.3 times at tt and 4.2 to 5.4 times at ss_hot, while the rows allow 4 (5 to 20 MHz), and a
   KVCO step changes the gain by 20 to 33 % at the low codes. On the fitted model at tt no KVCO
   code meets both rows at N = 22 and 25 C (KVCO 0 gives 4.6 to 15.7 MHz, KVCO 1 gives 7.2 to
   22.5 MHz) or at N = 24 and 25 C. Moving both trip points 10 mV down gives 5.26 to 21.8 MHz
   there, and a pump current 10 % higher gives 4.96 to 23.0 MHz. A gain calibration that trims
   the pump current in steps of about 10 % beside the KVCO code could meet the rows at tt, but at
   ss_hot the spread itself is too wide, so the ring must tune more evenly over the window.

   A band law with a term in the square of the unit count would cut the error on the global
   points from 23 to 9 % and at the codes in use from 2.8 to 0.7 % at tt and 25 C (equal
   weights). It is not in the model yet, because the oscillator's parameters are written by the
   simulation driver, which has no place for a new term.

Pump current by the window zone
   Attempt 3 at bandwidth_low, bandwidth_high and phase_margin, built on a side branch of 55eb610
   and not merged. At ss_hot even KVCO 0 gives the loop 17 to 22 MHz at the lock voltage and the
   low trip point with the pump at full current (N = 20 and 24, 105 C), and the low KVCO codes
   are the ones whose slope falls most over the window (4.2 to 5.4 times from trip point to trip
   point), so no code choice meets both rows there. A lower pump current moves the calibrated
   codes up, where the segments' share flattens the curve. The change: a third comparator on
   C1's top plate at vmid (vdd/2, with the window comparators' 8 mV offset and 5 mV hysteresis)
   sets the pump to 1/2 below it and to 3/4 above it (isel 10 and 01, in fallback 11 and 10),
   the gain calibration's target rises from 44 to 70.4 MHz/V per N (57.67 counts), and the model
   bench judges five points: the two outer trip points, the lock voltage, and the furthest reach
   of each zone (vdd/2 -+ 13 mV) at its own pump scale.

   The model bench at ss_hot on that branch (signoff sim, the model at ss_hot alone) met all
   three rows there: bandwidth 5.34 to 19.73 MHz (N = 24, -40 C, high trip point; N = 20, 105 C,
   bottom of the high zone), margin 56.2 deg, relock 1.37 us, with KVCO codes 2 to 5; the
   fallback gave 6.15 to 20.93 MHz and 51.5 deg. The detector and pump bench, run at ss_hot and
   -40 C on a copy with the isel pins held at 10, gave a static phase error of 31.7 ps against
   the limit of 20 (17.4 ps at full current in the clean-clone run of 5912275): the current term
   grew 1.78 times for half the current. Sources and sinks of twice the fins gave 53.9 ps, and
   four times the fins with the replica and its amplifier gave 87.6 ps and a charge deviation of
   69 %, so the error at half current is charge that does not scale with the current (the
   switches' injection and the sharing on the sources' and sinks' common nodes), which larger
   devices make worse. The change would break a row that is met, so it stays off main. It needs
   a pump whose fixed charge errors at half current are about half of today's at full current.

Detector and pump bench run time
--------------------------------

Measured cycle at a coarser step
   With the default integration, the charge of the measured reference cycle depends on the time
   step inside that cycle. A step bound of 20 or 50 ps there instead of 10 ps moved a seed's
   charge at zero offset by 7 to 73 aC (0.15 to 1.6 ps of static phase error), and a 10 ps bound
   from 4.2 to 5.2 ns alone moved it by 4 to 15 aC. The measured cycle keeps its 10 ps bound, and
   only the cycle before it runs at up to 50 ps between edges, which moves no charge by more than
   1 aC.

Transient runs ended before the falling edges
   Stopping the runs at 6.2 ns, ahead of the second falling edges, moved the charges at 20 and
   200 ps of offset by up to 31 aC, because the pump's output current has a tail that lasts more
   than 2 ns after the pulses. The measured cycle still ends at 7.3 ns.

Source stepping for the operating points
   Source stepping found each operating point in about 220 Newton iterations, against 660 for gmin
   stepping, and moved no charge by more than 1 aC at tt and -40 C. For seed 4 at ss_hot and
   -40 C it failed, ngspice reported an aborted operating point and went on to its slow transient
   one, which fails the bench. The transient runs now start Newton from the nominal circuit's
   nodes at the low trip point, with gmin stepping behind it as before.

Charge runs with the guard on rising edges only
   Feeding the time-step guard with copies of the edge sources that fall in 0.1 ps left the falling
   edges to gear's error control and saved a fifth of the charge runs' Newton iterations. At tt the
   charges per cycle stayed within 1 aC, but at ff_cold and -40 C the gains of cycles 2 to 7 came out
   up to 0.3 % off and no longer smooth from cycle to cycle. The guard watches both edges again, and
   with it the gains at ff_cold and -40 C stay within 0.03 % of the 10 ps runs.

Bench run time
--------------

Anchor inside the bands
   The band search first runs five anchor codes (0, 32, 64, 96 and 127) at both ends of the
   window, in short runs by speed, and keeps those points. At tt and -40 C code 64 lies among the
   bands found, and its point at the window's top is the first of its own run, 8 periods after the
   operating point, while vbp still settles: it reads about 0.1 % below the line through 63 and 65,
   and the pair 63 and 64 sets band_overlap at 181.0 % where its neighbours overlap by about 208 %.
   With both ends of every anchor in one call, that point followed 64's low end in the same run,
   read 0.09 % lower still, and band_overlap fell to 166.8 %. The anchors are back in their own
   calls, which gives the same points as before. The figure still carries the start of a run; a
   band search that runs its anchors again inside the settled band runs would take it out.

Slowest band at tt and 105 C
   The band range now starts a code wider at each end, so the run of two more codes that the
   search used to add is rarely needed. At tt and 105 C that run held code 53, the slowest band,
   whose low end (range_low) was its first point, 8 periods after the operating point: 3.80822 GHz.
   Inside the main band run it reads 3.81023 GHz, 0.053 % higher.

Calibration band at tt and -40 C
   The calibration's KVCO 3 runs had no KVCO 3 point to guess from, so they were guessed at
   9 GHz / (1 + 0.03 code), 1.5 times slow, and ran at about 33 time steps a period instead of 50.
   That reads the ring about 0.2 % slow, and band 41 was chosen for N = 24 at tt and -40 C at
   6.0375 GHz against 5.9434 GHz for band 42. These points now run inside the fine runs at 50
   steps a period (6.0492 and 5.9546 GHz), so N = 24 calibrates on band 42 there.

Tuning top set by a few ppm
   Above about vdd/2 + 0.18 V the tuning curve at the calibrated codes rises by less than 10 ppm a
   20 mV sample, and window_top_room takes the first sample that does not rise. In the clean-clone
   run of 21d95f4 at tt and -40 C the curve rose 2.6 ppm from 0.55 to 0.57 V, and the top came out
   at 0.581 V only because the samples from 0.61 V ran in a second run at a 2 % longer time step,
   which read them 94 ppm slower. That run's deck, run again, gives the same waveform to the last
   digit, but with its steps of code and vctrl moved 2e-5 later (0.6 ps at its end) the samples
   near the top moved by up to 13 ppm and the rising run ended a sample lower. Any change to the
   ring runs therefore moves the top by tens of mV. With the shorter runs of this section the
   figure went from 167.9 to 100.5 mV at tt and -40 C and from 146.4 to 203.8 mV at 105 C, against
   its 25 mV limit. It is not fixed: a top that stands still needs a least rise per sample, which
   the row does not give.

Model run time
--------------

Copy that follows only rising edges
   The 1 pF copy of the divider also traced each 500 ps falling edge, some 40 points a reference
   cycle. A copy that charges through 1 S from v(div) and decays through 500 ohm leaves the falls
   out and took 38 % less CPU over a gain calibration, with the same controller events and
   divider edges within 0.003 ps. In the logic bench's T5 case a restarted divider gave a cycle
   of 2.2 ns, the copy had not decayed when the next edge began, and that edge was crossed in one
   step of 7.3 ps, so the edge-step guard failed the run. The copy is now emptied through 10 mS
   while divrstb holds the divider, and T5's longest edge step is 2.5 ps. Every logic bench
   verdict stays, but the model bench's relock times at tt moved by 1 to 31 reference cycles
   (fallback_relock_24_16_us 1.16 to 1.036 us), although the phase error after the write stays
   within 0.8 ps of the plain copy's. The settle test's 100 ppm frequency limit is 0.4 ps a
   cycle, so any change of the time grid moves the last cycle outside it. A faster decay (200
   ohm) makes the copy follow the falls again, and the saving is gone. A copy reset while v(div)
   is below 0.1 V, a copy clipped above 0.45 V and a copy that only charges between 0.25 and
   0.45 V saved nothing or crossed edges in 12 to 15 ps steps.

Reference of one source
   A reference of one PULSE source from 0 to vdd/2 + 1 mV with 10 ps ramps, without the second
   source that brings it to vdd, skipped the corner at the edge time on 28 of 958 edges. A PULSE
   source asks for its next corner only from a time point it accepts. Most likely a point on the
   start of the ramp that rounded into the previous period asked for nothing, and the step after
   it (a tenth of the last one) jumped the whole 10 ps ramp. The controller then moved its
   outputs 10 ps late on those edges. With a rise of 100 ps, longer than a tenth of the 200 ps
   maximum step, no corner was skipped.

Longer reference plateau
   With the second ramp 100 ps after the first instead of 0.5 ps, a gain calibration took 4 %
   fewer points, but some reference edges were seen 1 ps later and divrstb moved 1 ps late.

Loop bench run time
-------------------

Looser settling run
   At tt and N = 24 the settling run at reltol 1e-3 with the step guard's hold cut from 150 ps
   to 50 ps stopped at 32.2 ns with "timestep too small" at kvco0, on the first reference edges
   after the pump was enabled. The 50 ps hold at reltol 1e-4 ran through, but rejected 12 000
   time points and took 741 CPU s, more than reltol 1e-3 with the 150 ps hold (653 s, 76 600
   points). A 100 ps hold with a 100 ps largest step at reltol 1e-3 was the fastest (526 s,
   62 700 points) and kept every figure at tt, but at ss_hot and N = 16 its response to the
   reference step ran up to 1.6 % of the step ahead, and agree_pct fell from 14.61 to 13.03 %
   (at ff_cold and N = 16 prestep_ppm_tran moved from 5.22 to 4.02 ppm). The run now keeps the
   150 ps hold, with reltol 1e-3 and a 100 ps largest step, which gives agree_pct 14.61 % at
   ss_hot and N = 16 (567 CPU s, 77 800 points, against 94 100 points before).

Longer transistor step
   The ten reference cycles at a 4 ps step (trap) took 444 CPU s where 2 ps takes about 680 s,
   but correction_ps came out 105.6 ps against 127.6 ps at 2 ps (17 % less), with count_errors
   0 and power_mw 1.177 against 1.175. The transistor run stays at 2 ps.

Loop points ran their phases in turn
   On the clean-clone run of 5912275 the three loop points at N = 16 started 28 minutes in and
   took 28 to 31 minutes each, running the fit, the settling run, the pre-run and the transistor
   run in turn, so for the last 7 minutes of the benches only those three points were running
   and the whole run took 64 minutes. The transistor run took its start voltage from the
   settling run, whose fitted oscillator locks some mV away from the transistor ring (10 mV at
   tt and N = 24: 0.359 V against the ring's own 0.350 V), so the ring started about 0.17 %
   off frequency and drifted while the loop corrected. It now starts at the ring's own lock
   voltage from the code choice's ring runs and runs in a second process beside the model's fit
   and the settling run. Every settling-run and model figure is unchanged; correction_ps is
   95.8 ps at tt and N = 24 (127.6 before), 110.1 ps at ff_cold and N = 24 (164.9) and 113.7 ps
   at ss_hot and N = 16 (138.7), with count_errors 0, because the ring no longer drifts. A point
   alone took 14 to 15 minutes of wall time with two workers.

Whole CI run over 60 minutes
   The clean-clone run of 21d95f4 took 78 minutes and 522 CPU minutes. Every bench was then cut
   where a run was longer or finer than its figure needs (the run-time notes in this section and
   the ones beside it), the model build was shared by content and pytest was run beside the
   sign-off: the clean-clone run of 5912275 took 64.3 minutes and 438 CPU minutes, still over 60.
   The loop bench running its transistor run beside the settling run was the second attempt: the
   CI run of 55eb610, on the machine that lands commits, took 3561 s (59.4 minutes), within the
   60 with 39 s to spare.

Temperature tracking
--------------------

Tracking fell behind the heating ramp at ff_cold
   On the model's heating ramp at ff_cold (1.45 C/us at N = 24) the loop lost lock 41 us into the
   ramp, and with auto-relock off the tile clock stayed gated until the ratio was written again
   (67.7 us gated in all). Near the top of the window the ring's tuning flattens, so one third of
   a band there is about 20 mV of C1 while the drift moves C1 by 16 mV/us, and the ring needs a
   step every 1.4 us. With one step allowed in 2 us, vhi stayed high from the first step on and
   C1 climbed from 0.42 V to 0.73 V over 35 us of steps at the full rate until the divider
   slipped. The ramp moves the position by about 50 thirds at ff_cold against 37 at tt, because
   the bands near FTRIM 60 are narrower. Steps may now come once in 1 us (250 cycles), and the
   same ramp holds lock with 52 steps, as does the cooling ramp, which took 47 before and left
   the rest to the search after the ramp.

Tile period short of 6.0 GHz while tracking
   ramp_period asks that no tile period while clk_en is high during the two ramps at N = 24 be
   shorter than the 6.0 GHz period. On the clean-clone run of commit 21d95f4 it missed at every
   corner: 166.580 ps at ff_cold (heating), 166.622 ps at ss_hot (cooling) and 166.625 ps at tt
   (heating). We took every ring period of those runs against the time since the last tracking
   step and found three parts.

   - Between steps the loop follows a ring that drifts about 12 MHz/us, so it holds a static
     phase error (the divider 11 ps behind the reference at tt while heating, 4 to 5 ps ahead at
     ss_hot while cooling, against 1 ps at a fixed temperature). The net pump pulse of every
     reference cycle then modulates the period within the cycle. Because the mean period is
     exactly that of 6.0 GHz, any such modulation makes some periods short. The shortest period
     there is 166.625 ps at ff_cold and tt (before the first step of the heating ramp) and 166.637
     to 166.644 ps at ss_hot. In steady lock at a fixed temperature before the ramp it is 166.664
     to 166.665 ps.
   - After a step the loop runs fast to win back the phase the pull-in cost. Periods fall under
     the floor above for 450 ns after a slower step at ss_hot, 400 ns at tt and 250 ns at
     ff_cold, and for 250 to 350 ns after a faster step. The gate opened 388 ns after the step,
     and the ss_hot figure (166.622 ps) came just after it opened.
   - At ff_cold the 166.580 ps came while tracking had fallen behind (the note above), with C1 at
     0.6 V where the loop gain is low.

   Attempt 1 (the step spacing of 1 us above, and the gate opened 126 cycles or 504 ns after the
   step instead of 97) gave 166.625 ps at tt and at ff_cold, both on the heating ramp, and
   166.642 ps at ss_hot on the cooling ramp. The other ramp gave 166.637 ps at tt and 166.643 ps
   at ff_cold. Lock held on every ramp, the ff_cold ramps now take 52 steps each way, and the
   time gated grew to 19.3 and 20.3 us at tt, 26.4 us each way at ff_cold and 12.7 us at ss_hot
   (cooling). Every shortest period now lies in steady tracking. At ff_cold and ss_hot, where we
   kept the waveforms of the ramp run alone, the periods after each step's gate lie above it. The
   tt and ff_cold figures are from the whole model bench, the ss_hot one from the cooling ramp
   alone on the fitted model of the clean-clone run of commit 21d95f4. The logic bench's tracking
   and U5 cases pass their 15 checks, with the five faster steps of its ramp now 1.0 to 1.1 us
   apart.

   The row is out of the controller's reach. No gate removes the modulation of steady tracking,
   and the figure, rounded to 1 fs, needs it under 3 ppm where steady lock at a fixed temperature
   already shows 10 to 15 ppm.

Loop bench fit phase
--------------------

Fewer global ring points
   The loop's model is fitted over the eleven global codes at vdd/2, the window points at the
   two span codes (FTRIM 30 and 63 at tt) at KVCO 0 and 7, and the five codes around the loop's
   own. At tt and N = 24 we left out the span codes' window points, 18 of the 53 points of the
   model's fit and 3 of its 9 ring runs. The fit phase took 202 CPU s against 231 s, and the
   model still searched to FTRIM 34, fine 0 and KVCO 0, but vstart_v moved from 0.35935 to
   0.35116 V. The settling run's oscillator is the fitted model, and the transistor run starts
   at the vctrl it settles to, so correction_ps fell from 127.6 to 100.2 ps. agree_pct (11.99
   against 12.07 %) and prestep_ppm_tran (12.12 against 12.59 ppm) stayed close. In fits alone
   at tt, four global codes (0, 16, 64 and 127) without the window gave 0.35170 V and seven gave
   0.35141 V, and the four codes with the window gave 0.35685 V. The model's lock voltage rests on every global
   point, although the transistor ring locks at 0.34976 V there (vlock_v), so the fit keeps its
   whole point set.

Second band search from the first code
   The second band search (at the chosen KVCO code and the hold tap) starts again from both ends.
   Started at the first search's code and widened outwards, it took one ring run of three codes
   instead of five runs of ten and ended at the same position (FTRIM 34, fine 1, KVCO 0 at tt
   and N = 24). The later ring runs then take their steps from other guesses, because fewer
   points at KVCO 0 are known, and vstart_v moved from 0.35935 to 0.35986 V (osc_fit_err_pct
   0.194 against 0.212 %). The search stays as it was.

Ring bench run time at twice the wire load
------------------------------------------

Rows at twice the wire load
   The points at twice the wire load are judged by five rows, not two. Besides the fine step
   rows, range_low_2x_wire, range_high_2x_wire and band_overlap_2x_wire take cover_lo_ghz,
   cover_hi_ghz and overlap_min_pct there, and those need every band from one beyond 6.0 GHz to
   one beyond 4.0 GHz. The band runs therefore stay. The tuning curves, the calibration band,
   the window rooms and the drift already ran only at wire load x1 or at the corner's own point.
   At tt and -40 C a point at twice the wire load took 5 700 time steps in its anchor runs,
   23 200 in its band runs and 31 900 in its fine runs.

End anchors run only when needed
   The band search guesses its range from 1/f against code through the anchors 0, 32, 64, 96 and
   127, and the guess between 32 and 96 does not use the ends. Codes 0 and 127 now run only when
   code 32's slow end is not above 6.0 GHz or code 96's fast end is not below 4.0 GHz. At first
   the ends then ran with their slow end guessed from the line through the inner anchors, which
   put code 0 too fast, so at tt and 105 C its run fell short of edges twice and the point took
   111 more time steps than before. window_top_room moved from 203.834 to 203.558 mV there and the
   largest fine step at twice the wire load from 1.07155 to 1.07143. The ends are now guessed as
   if nothing were known, as they were when all five anchors ran together, and give the same
   decks. f_code0_ghz and f_code127_ghz, which no row judges, are no longer printed at any point.

   In a run of the ring bench at tt every figure came out as before to the last printed digit,
   with fewer time steps at each point but the corner's own: 82 031 to 79 778 at -40 C, 73 486 to
   72 420 at 105 C, and at twice the wire load 60 773 to 58 526 at -40 C and 54 730 to 53 067 at
   105 C.

Reference of one source
-----------------------

Search decisions on a tie
   The model's reference is now one PULSE source that rises over 100 ps to end on the edge and
   falls over 10 ps from the half period. On the same decks of the logic bench at tt it gave 24 %
   fewer time points in two R1 searches and 21 % fewer in T5 (CPU 12.1 to 9.0 s, 9.1 to 5.9 s and
   16.3 to 14.0 s), 23 % fewer in cal_fail_low (47.5 to 37.6 s) and 19 % fewer in
   fast_start_16_24_16 (63.9 to 63.7 s). In T5, cal_fail_low and fast_start_16_24_16 every
   controller event kept its value, hold and cpen moved by 1 ps, the others by at most 0.27 ps, and
   the divider edges by at most 1.1 ps. Every divider edge of the R1 runs came about 0.025 ps
   earlier than with the two sources. In R1 at N = 16, code 64 and -4 % one divider edge lay 0.015
   ps after a reference edge and now lies before it, so the first count moved by one cycle, the
   binary search took FTRIM 70 where it took 66, and lock came 152 ns later. In R1 at +1.5 % the
   fine code ended at 0 instead of 1, which raised the lock voltage's distance from the tap from
   4.8 to 16.6 mV (search_residual_mv 15.81 to 16.63 mV, inside the window). Both runs pass their
   checks, and the logic bench at tt still has 0 failures of 371 checks. A count that ends on a tie
   of a few femtoseconds goes either way with any change of the time grid, so it is not fixed.

Bench run time
   The logic bench at tt took 1096.8 CPU s (550 s on two workers) against 1412.8 s (766 s) with
   the two sources, although that run came before the shorter tracking step spacing (gated_us
   3.928 us then, 5.088 us now). In the model bench at tt the cold start took 183 CPU s against
   223, the relock 46 against 65, the fallback 68 against 88 and the ramps 238 and 244 against
   272 and 271. That earlier run also had the ring fit before it was cut to 21 global points, so
   the bench's figures moved with the fit as well (cal_ftrim_r0 60 against 61, ramp_relock_us
   1.236 against 1.272 us, ramp_min_period_ps 166.627 against 166.626 ps).

Clock gate
----------

Clock gate bench over its CPU budget
   The first vernier run held en high and low for three ring periods each and stepped 1 ps on
   the clock edges: 90 551 time points and 204 CPU s at tt, against 150 s a point. With two ring
   periods each and a 2 ps step a point takes 75 to 94 CPU s at tt, 68 to 78 s at ss_hot and 33 to
   40 s at ff_cold, over two runs of both temperature ends. At tt and 25 C the two-period sweep
   gave a shortest pulse of 50.074 % at 2 ps and 50.086 % at 1 ps (126 CPU s), with no count
   error in either.

Code register at the bank
-------------------------

Register clocked too slowly at the slow codes
   A register at the bank, built and benched on a side branch and not merged, brought the
   reference into the ring's domain by two flip-flops on the ring divided by 4 and loaded all
   nine code bits on one edge. At ss_hot and 105 C the ring at FTRIM 63, KVCO 3 and vdd/2 runs
   at 2.4 GHz, the load came after the logic's outputs had moved on, and the carry bench found
   bit 0 not moved after (63, 2) to (64, 0). On the ring divided by 2 every code loaded.

Short period at every carry
   With the register on the ring divided by 2, every carry the bench stepped (31 to 32, 63 to 64
   and their fine carries, both ways, KVCO 3, vctrl at vdd/2) gave one ring period short of the
   faster setting's by 4.6 ps or more: 21.4 and 26.6 ps at most at tt (-40 and 105 C), 29.9 and
   32.6 ps at ss_hot, 14.2 and 21.3 ps at ff_cold, against 0 within 0.05 ps. The same steps
   applied straight to the vco's code lines, all nine bits at once, came out shorter still (17.1
   to 20.2 ps at 31 to 32 and its fine carries at tt), and a fine step that switches two cells
   gave none, so the cause lies in the bank's own response to a carry (the charge that 31 to 64
   cells and their nets exchange with a ring node in mid-swing), not in the register. It has not
   been isolated yet. No period exceeded the slower setting's by more than 0.1 fine step. The
   clock gate holds clk_en low from one cycle before every tracking step, so the tile clock does
   not see these periods.

Window comparators
------------------

Mirror second stage and output inverters stalled the triangle
   The first cut took each latch's two load currents into an nmos mirror and drove the output
   through two 20 nm inverters. With the mirror's input device off, its diode node was held by
   leakage alone, and the transient stopped with "timestep too small" when the latch switched;
   without gate tunnelling in the models it ran through. A common-source stage on one latch node
   against a quarter of the bias current now drives each output, and the inverters are gone.

Second stage turned over before the latch
   With a 4-fin, 2 um common-source device (half the diode's fins) against a quarter of the bias
   current, the stage turned over where the diode carried half the tail current, before the latch
   flipped back at about 0.44 of it, so both trip points came out at +5.2 mV (no hysteresis).
   The stage now turns over at about a twentieth of the tail current in the diode, which the
   diode passes only as the latch flips.

Input load of long input pairs
   Input pairs of 28 fins at 600 nm gave 7.4 fF of small-signal load on c1t and 9.2 fF from the
   charge of the response steps, which also holds the charge the latch kicks back when it
   switches (about 0.12 fC). Pairs of 40, then 36 fins at 240 nm gave 7.5 and 5.1 fF from those
   steps at tt. The load was then taken from the charge of 5 mV steps that switch nothing, which
   gave 4.1 fF at tt and 25 C but 17.6 fF at tt and -40 C: at one level the source carried a
   steady 62 nA for 2 us in the transient, where the operating point at that level draws 1.5 pA.
   The load is now the small-signal capacitance at five levels across the window, and the
   switching is left to the kick-back row.

   With 36-fin, 240 nm pairs the small-signal load was met at tt and ss_hot but reached 5.60 fF
   at ff_cold and 105 C, at 20 mV below the low threshold, where the low comparator's pmos pair
   conducts hardest. Its offset had room (4.9 mV against 7.2 mV for the high comparator), so the
   pmos pair went to 160 nm. That gave 5.32 fF there, now at 20 mV above the high threshold,
   where the nmos pair conducts hardest, and a low offset of 6.3 mV. The high pair has no such
   room (7.2 mV at ss_hot and 105 C), so vwin_load stays open at ff_cold. Attempts at 5 fF since
   the first pairs: 3 (40 fins at 240 nm, 36 fins at 240 nm, the pmos pair at 160 nm).

Slow response
   With 12-fin, 2 um second-stage devices on the latch nodes and 2 uA tails the 10 mV response
   took 42 ns at tt. Second-stage devices of 4 fins at 200 nm and 3 uA tails give about 23 to
   39 ns at tt.

Long steps into the outputs' edges
   The triangle runs at a 20 ns, then a 5 ns largest step stopped with "timestep too small" in an
   output edge at some seeds and temperatures. A step guard on both outputs now keeps the step
   short while an output is more than 5 % of vdd from its rails; on the raw outputs it stayed busy
   for the whole run, because an output rests up to about 1.5 % off its rail, so it watches a
   smooth window on each output. A run that still stalls is run again with shorter steps (10 ns
   and 0.5 ns first, then 5 ns and 0.1 ns, then 2 ns and 50 ps). At ff_cold and -40 C 14 of the
   17 runs needed the second attempt and 2 the third (105 CPU s for the point); at 105 C none
   stalled.

Hysteresis against the window's margins
   Loads of 8:12 (high comparator) and 8:10 (low) left 4.75 mV of hysteresis at one seed at tt
   and 105 C. 8:14 and 8:12 gave 17.4 mV at least at tt and -40 C, and a high trip point 15.5 mV
   out (mean + 3 sigma), past the 13 mV of offset and hysteresis that the window's outer trip
   points allow. The loads are now 8:13 and 8:11. The hysteresis still grows about 1.5 times
   from 105 to -40 C, and at -40 C the high trip point lies 13.8 mV out (outer_trip_mv), just
   past those 13 mV, with a nominal hysteresis of 17.9 mV against the 5 mV that the window's
   rows take.

Bias current at the low resistor spread
   Each comparator's bias is Rb (130 kOhm, with the resistor spread) into an nmos diode, so at R
   0.8 the two comparators draw 12.0 uA against 8.7 uA at ss_hot (R 1.2) and 105 C. At the crossing
   of ss, 105 C and 0.665 V with R and C at 0.8 (make crossings at b136278) the bench gave no
   figures (next note). A diagnosis run of the same bench at 0910038 with the repeated rows dropped
   gave a hysteresis of 1.80 mV at its worst seed (5 mV) and 6.1 mV nominal, an offset of 8.55 mV
   (8 mV, high comparator) and a load of 5.33 fF (5 fF), against 8.41 mV, 7.25 mV and 4.02 fF at
   ss_hot and 105 C in the same kind of run. With R at 0.8 and C at 1.2 the hysteresis, offset and
   load came out within 0.03 mV and 0.01 fF of those, so the resistor spread through Rb sets them.
   A bias that does not follow the resistor spread would remove the cause. The design is unchanged
   so far, and no attempt at these limits has been made at the crossing.

Repeated time stamps at the triangle's turn
   At the same crossing the bench stopped with "time is not increasing". In 3 of the 17 triangle
   runs of the diagnosis run (seeds 4, 9 and 16) ngspice took 14 or 15 steps of less than 0.1 ps at
   the triangle's turn (10.45 us, c1t at 0.405 V), where both outputs rest at their rails. wrdata
   prints time to nine digits, so those rows carry one time stamp, and the trip point reader
   refuses them. The triangle and step decks now set numdgt to 15 before wrdata, and the bench
   at that crossing gives its figures (signoff sim of the vwin bench at 83e6649: hysteresis
   1.80 mV, offset 8.55 mV, load 5.33 fF, response 34.3 ns); at tt the figures are unchanged.

Input load at ff, 105 C and the low supply
   At the crossing of ff, 105 C and 0.665 V with R and C at 0.8 (make crossings at b136278)
   vwin_load came out at 5.33 fF (5 fF), 20 mV above the high threshold, the point and about the
   figure of the open miss at ff_cold and 105 C (5.32 fF). The offset (7.20 mV) and hysteresis
   (8.80 mV) were met there.

Jitter budget
-------------

Kicked ring read a whole cycle off
   The first reading of the charge kicks paired the kicked ring's crossings with the reference
   ring's by their count. A kick while n0 fell through vdd/2 gave it an extra crossing, and the
   kick after it read a shift of a whole period. Each reference crossing is now paired with the
   nearest kicked one, and only from two cycles after the kick, when the shift has settled.

.noise without an AC input
   ngspice stops a noise analysis with "ac input not found" unless its input source has an AC
   value. The sources that hold the ring's nodes and vctrl carry AC 1.

Bias noise counted as broadband
   The first budget fitted each node's short-circuit noise from 1 kHz to 100 MHz as white plus
   1/f and counted the white part through the mean of h^2, as noise that reaches the sidebands
   of every harmonic. While a stage's pmos conducts, most of that white noise comes from the bias
   block (beta multiplier and its resistor), which the header mirrors 200 times onto vr, and the
   header's gate and vr shunt it above about 100 MHz: near the carrier a node sees 3.4 to
   7.0e-23 A^2/Hz, against up to 2.2e-22 at low offsets. In the model bench at tt the budget came to 2.73 ps at
   the lock voltage and 4.08 ps at the high trip point. The broadband density is now read from
   1.5 to 12 GHz, the low-offset excess goes through the mean of h alone, and the bias block's
   share, from a second .noise with the header's gate held at vbp, adds over the three nodes in
   amplitude, because it enters all of them through the one header. The budget is now 2.30 and
   3.46 ps there.
