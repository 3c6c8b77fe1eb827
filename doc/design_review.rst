Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirements
and the plan and worked concrete cases through it. A second reading of the plan added the cases
S1 to S5, and a review of the revision after the first loop (in-lock tracking, the clock gate,
the release sequence, the two-sided last search decision and the KVCO correction) added T1 to T5.
A review of the logic and model as built added the U cases, of which those fixed or measured so
far are listed, and a review of the tracking hardware as built added V1 to V6.
Each fault below was fixed in the plan or in the design, and each names the test or run that
covers it and whether that test runs today. "Pending" means the part that will cover it is not
built yet, and the case stands in the sign-off's pending list. Figures are from the runs named
in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - N = 16 with the ring 5 to 7 % slow. A first search decision over one reference cycle is
       biased by the divider's restart latency and the ring's random phase (one ring period in
       W N), so the search ends one code high, 170 to 260 MHz off, and the loop cannot lock.
     - breaks lock
     - Windows of 16, 16, 16, 16, 16, 32, 32 cycles from MSB to LSB, then single-band steps at
       32 cycles to the flip; the model's divider restarts after the measured transistor latency
       with a seeded random ring phase.
     - Logic-bench sweep at N = 16 and 24 with the target 0 to 8 % below each trial code; the old
       schedule as a planted logic fault.
     - covered: logic bench, 22 searches at N = 16 and 24 from code 64 and code 32 with the target 7
       % below to 3 % above the trial code, each ending at the ideal code or its neighbour; the
       short-window schedule is the fault tests/faults/logic_short_windows.patch, which the logic
       bench catches where the binary part of the search ends
   * - R2
     - Lock at abs(D - W) <= 1 of 256 cycles and loss of lock at >= 4: a ring pinned 1 % off reads
       2 or 3 and raises neither flag.
     - breaks lock
     - Running sum of div edges less reference cycles without restarts, with the edges counted on
       the falling reference edge so that a locked loop reads exactly one a cycle; lock after 352
       cycles without a slip (the plan's 128 cycles within +-1 cannot see 0.3 %, see the design
       failure notes), loss of lock at two net slips, and 3 us after release without lock.
     - Logic bench with the model ring pinned 0.3 % and 1 % off.
     - covered: logic bench, lock stays low, loss of lock 2.02 to 2.03 us after release at +-0.3 %
       (limit 2.67 us) and 0.60 to 0.61 us at +-1 % (limit 0.80 us)
   * - R3
     - The lock window that spans a ratio write sees D << W and raises loss of lock, and with
       auto-relock a second search follows every write.
     - breaks lock
     - Detector disarmed while busy, restarted at release, loss of lock armed only after lock.
     - Logic bench, auto-relock on, 16 to 24 to 16 with the write at the first, middle and last
       cycle of a window.
     - covered: logic bench, writes at cycles 0, 8 and 15 of the first window, one search each, no
       loss of lock, lock flag 1.42 us after release
   * - R4
     - ss_hot at N = 24: the R C zero, Icp +10 %, the ladder step, KVCO rounding and one count
       stack to 1.55 times the loop gain, and the phase margin falls to 53.5 to 54.7 deg.
     - breaks phase_margin
     - C1/C2 = 40, Icp = 45 uA; Icp R and the calibration step both follow vdd; count at KVCO 7.
     - Model rows at every corner with the margin at the chosen code and one code either side;
       pytest of the margin sum with known answers.
     - covered: model bench at every corner, least margin 58.8 deg at the chosen codes (ff_cold);
       one KVCO code either side is printed too; pytest of the linear loop (tests/test_linear.py)
   * - R5
     - A beta-multiplier pump current goes as T^m/R^2, so at R -20 % and 105 C the bandwidth is 24
       to 28 MHz with 52.6 deg, and at R +20 % and -40 C 4.6 to 5.4 MHz.
     - breaks bandwidth and margin off-corner
     - ibias = (vdd/14)/Rb by a V-to-I amplifier with Rb of the filter's kind, so Icp R follows vdd
       only.
     - pfdcp bench prints Icp R at every corner; the crossings R 0.8 at 105 C and R 1.2 at -40 C
       are a recorded make target.
     - covered by the pfdcp bench (Icp R 0.92 to 1.10 V at every point, sign-off of ce71ce9);
       crossings pending
   * - R6
     - Kvco goes as f^2, so holding Kvco/N leaves 3.7 % code headroom at N = 16; a corner 1.29
       times fast reaches only 0.8 of the target at code 7.
     - degrades margin
     - Kvco at KVCO 0 near 6 GHz of 0.67 GHz/V, 3.6 steps a band, KVCO about 2 at N = 24 and 4 at
       N = 16.
     - Model bench prints each ratio's code and achieved-to-target Kvco/N; logic bench with Kvco
       0.45 and 1.0 GHz/V; pytest of the code choice (tests/test_gaincal.py).
     - covered: logic bench KVCO 4 at 0.45 GHz/V and KVCO 0 at 1.0 GHz/V (N = 24); pytest at N = 16
       and 24; model bench at every corner
   * - R7
     - Counting at KVCO 0 gives 8 to 11 counts, so one count is more than half a code step.
     - degrades margin
     - Count at KVCO 7 over 2048 cycles and scale by (3 + k)/10.
     - pytest of the code choice one count either side of each boundary on the RTL
       (tests/test_gaincal.py); the same sweep through the model is the make target
       logic-boundaries.
     - covered: all 14 boundary points and the sane-range edges (18 to 140 counts) in pytest
   * - R8
     - Fallback with every segment on gives 10/(3 + k) times the calibrated gain: 24 to 38 MHz and
       41 to 54 deg at N = 24.
     - degrades margin, stretch rows
     - Every segment on, Icp scaled by isel from a table of typical codes; status says high or low.
     - Fallback rows of the model at N = 24; logic-bench case forcing a high failure.
     - covered: logic bench forced high failure (KVCO 7, isel from the table, STATUS high); model
       bench fallback at every corner, 9.5 to 17.9 MHz and at least 54.8 deg (ss_hot, under the 55
       deg stretch row; sign-off of b464b4f)
   * - R9
     - A ratio write at 25 us into the 85 us cold-start calibration leaves codes at their reset
       value, mixes counts or raises cal_fail falsely.
     - breaks bandwidth_low silently
     - Writes during calibration are latched; a valid bit per ratio, reset value 3; a ratio
       without a valid code calibrates first.
     - Logic-bench case writing ratio 4 at 25 us and ratio 0 at 60 us.
     - covered: logic bench, stored codes equal to those of the undisturbed cold start, cal_fail low
   * - R10
     - Starting model and transistors from "the same" state: a 0.1 % start-frequency offset alone
       gives 20 % disagreement, and a two-point fit misses the bow.
     - breaks model_agreement
     - Let both settle, step the reference 100 ps in both and compare from each one's pre-step
       phase; fit at the operating codes over five or more vctrl points.
     - Known-answer pytest of the agreement measure; the loop bench prints the pre-step frequency
       error. The five-point fit at the operating codes is in the loop bench now.
     - covered: tests/test_agree.py (0.1 % offset reads 0.34 %, a copy scaled by 1.25 reads 25 %);
       loop bench agree_pct and the pre-step frequency error at N = 16 and 24
   * - R11
     - Minimum-size PFD paths at ss, -40 C: 3 sigma skew 18 to 24 ps before the pump's term.
     - breaks static_phase_error
     - Both paths symmetric and sized to fins x L/20 nm >= 4; input stages in the bench.
     - pfdcp at both temperature ends with skew and current terms printed apart; pytest planting a
       10 ps skew in each path in turn.
     - covered: skew 3 sigma 1.6 to 3.7 ps at every corner and temperature end (sign-off of
       ce71ce9); the row itself is open for the pump's current term at ss_hot and -40 C
   * - R12
     - About 39 bench points with full 256-band sweeps and long loop runs: 47 to 214 minutes on 8
       cores.
     - breaks CI time
     - Ring bench on the bands within 4 to 6 GHz and one beyond each end; loop runs bounded in
       steps; CPU seconds printed by every bench point; the two-run form for the loop.
     - Every bench prints cpu_s; the README records the table.
     - covered
   * - R13
     - Nothing runs the divider at the ring's fastest or the TSPC at its weakest; a divider that
       drops edges reads "slow" and the search runs away.
     - breaks lock
     - The divider counts right to 1.1 times the ring's fastest at both crossings.
     - divider bench, project row divider_margin at every corner at -40 and 105 C.
     - covered
   * - S1
     - Lock at N = 24 and -40 C, then the tile heats to 105 C with no new search. A ring drifts by
       several percent over that range, vctrl leaves the pump's window and lock is lost.
     - breaks lock
     - The logic steps FTRIM in lock from vwin on C1's top plate (T2, T3). The ring bench keeps its
       project row on the margin at fixed codes, which shows that fixed codes cannot hold.
     - logic bench temperature ramp with tracking; model bench ramp case; ring bench project row
       temp_hold_margin
     - covered by tracking in the logic bench and the model's ramp; temp_hold_margin stays unmet
       (-0.89 to -1.01 V at fixed codes), pending
   * - S2
     - cpen rises about 100 ps after a reference edge, so a lagging divider's edge is the first the
       PFD sees: a 3.7 ns down pulse slips a cycle and lock may never be declared.
     - breaks lock
     - At release the divider restarts on a reference rising edge, then cpen rises and hold drops
       on the following falling edge. The transistor loop run enables the pump between edges.
     - logic-bench cases with the divider leading and lagging at release
     - covered: logic bench S2, cpen and hold on the falling edge after divrstb, first compared edge
       a divider edge
   * - S3
     - The search tries code 16 at 6.7 GHz for at least 16 reference cycles, and the ring drives
       the tile with no gate.
     - breaks the tile's timing
     - A glitch-free clock gate ahead of clkbuf, closed before a search first changes FTRIM and
       opened after lock.
     - logic-bench sequence with the model's behavioural gate; transistor clock-gate bench
     - logic bench covered (clk_en low before FTRIM moves, high only after lock); the transistor
       clkgate is built and drives clkbuf in pll; its bench meets every row at every corner and
       temperature end (signoff sim of the clock-gate bench at 5850e4b)
   * - S4
     - The power manager rewrites the same ratio after a supply change of 10 %; without a search
       the loop cannot hold 6 GHz.
     - breaks lock
     - Every accepted ratio write starts a search, also when the value is unchanged.
     - logic bench S4; model bench case with a supply step and an equal write
     - covered: logic bench S4; model bench equal write after a 25 mV supply step searched once and
       relocked
   * - S5
     - At N = 16 and W = 32 one count is five bands, so the counts cannot show the nearer band;
       latency and ring phase can leave the search 1.3 bands off.
     - degrades lock, breaks the residual claim
     - Keep the slower band of the flip pair when it reaches the target at the high tap, else the
       faster one, bound the restart latency so that its count error stays under one band, and
       budget drift and acquisition for a one-band residual.
     - logic bench search residual in mV of vctrl over the sweep
     - covered: largest residual 120.8 mV against the 145 mV window (sign-off of b464b4f; 89.5 mV
       before the faster band was kept where the slower cannot reach)
   * - T1
     - Tracking with slowed FTRIM edges at N = 16 near code 64, stepping 64 to 63: bit 6 falls while
       bits 0 to 5 rise, all 127 units are on for 130 to 230 ns, the ring slows 40 % and lock is
       lost; the reverse order passes through code 0.
     - breaks lock and the tile's timing
     - All seven bits change on one edge from one register at the bank.
     - the controller's FTRIM register (one register drives all seven bits); ring bench steps every
       FTRIM carry in 4 to 6 GHz
     - RTL built so; the transistor register at the bank and the carry steps on the ring bench are
       pending
   * - T2
     - vwin at vdd/2 +- 2 vdd/14 is narrower than one band plus undershoot, so the loop steps back
       and forth every 2 us; the pump's spikes on vctrl trip it; the one-sided tap rule leaves a
       fifth of relocks below the low threshold.
     - breaks the tile's timing
     - vwin on C1's top plate at vdd/2 +- 3 vdd/14 with hysteresis and offset budgets; two-sided tap
       rule; one tracking step before clk_en rises if the lock voltage is outside.
     - logic bench: no step back within 20 us after a tracking step while the temperature holds, and
       the residual over the sweep; vwin bench
     - logic bench covered (behavioural vwin with 5 mV hysteresis); the transistor vwin is built
       and in pll and the loop's settling run. Its bench meets offset (7.25 mV at most), hysteresis
       (8.4 to 17.9 mV), response (40.1 ns at most) and kick-back (0.028 mV at most) at every corner
       and temperature end, and misses the input load at ff_cold and 105 C (5.32 fF against 5, three
       attempts; signoff sim of the vwin bench at c3f41ce); the model's comparators take its 41 ns
   * - T3
     - A faster tracking step at 6.0 GHz makes the running tile clock up to 5 ps short for about 50
       ns.
     - breaks the tile's timing
     - clk_en falls one cycle before a tracking step and rises 126 cycles (504 ns) after it. The
       plan kept the clock on through a slower step, but the model showed the loop running 1.5 %
       fast after one while it wins back phase, so the gate now closes for both, and stays closed
       until the catch-up after a step has died away (250 to 450 ns in the model's ramps).
     - logic bench and model bench temperature ramps: shortest tile period while clk_en is high, and
       the time gated
     - covered: logic bench shortest period 166.55 ps at 6.0 GHz (703 ppm short), 1.18 us gated;
       model bench ramp 166.63 ps at tt (3.5 us gated), 166.48 ps at ss_hot (2.4 us), 165.63 ps at
       ff_cold (6.7 us), where the high window threshold sits at the ring's tuning top (sign-off of
       b464b4f; listed with the transistor vwin)
   * - T4
     - clk_en changes at a phase to the ring fixed by the divider's delay, and some part at some
       temperature puts it in the gate latch's aperture at every lock, so a runt pulse reaches the
       tile.
     - breaks the tile's timing
     - Two flip-flops on the ring clock retime en ahead of the latch.
     - clkgate bench sweeping en across one ring period in 2 ps steps at the crossings
     - covered: the clock-gate bench sweeps en across the ring period in 2 ps steps at 6.0 GHz
       (tt), 6.6 GHz (ss_hot) and 11.6 GHz (ff_cold), both temperature ends: shortest output pulse
       49.05 % of a period (ss_hot, 105 C), no missing or extra cycle, and the gate opens two ring
       edges after en (signoff sim of the clock-gate bench at 5850e4b); the model carries the gate
       as a retimer of two ring cycles
   * - T5
     - KVCO is calibrated once; after the tile warms, tracking removes about 17 % of the capacitance
       and Kvco/N rises about 20 %, so the phase margin falls to about 53.5 deg at every later
       relock.
     - breaks phase_margin away from the calibration temperature
     - The FTRIM code is stored with each KVCO code, and after each search KVCO moves one step per
       12 codes of offset.
     - logic bench T5; model bench: calibration at one temperature end, ramp to the other, relock
       there, bandwidth and margin
     - covered: logic bench T5 (KVCO corrected after a search far from the calibration code); the
       model's ramp relocks at 105 C after calibration at -40 C in 1.74 us at tt (12.1 MHz,
       64.7 deg), 1.73 us at ss_hot (17.1 MHz, 60.8 deg) and 1.26 us at ff_cold (7.8 MHz,
       59.2 deg) (sign-off of b464b4f). Before the search kept the faster band where the slower
       cannot reach, it did not relock there.
   * - U4
     - A ratio write sampled two reference edges before a running search's last decision. The
       sequencer went from SEARCH through DISPATCH back to SEARCH and took the old search's done,
       still high, for the new one's, so the loop was released at the previous ratio's band with
       the new m. Loss of lock followed, and with auto-relock off the loop never locked. Ratio 4
       and then ratio 3 written 279 cycles later was released 13 cycles after the second write
       at FTRIM 16. An equal write got no fresh search either.
     - breaks lock and relock
     - The search and the gain calibration are cleared on every dispatch as well as in idle, so a
       done raised on the dispatch's edge never reaches the restarted search's state, and only
       the restarted search releases the loop.
     - Logic bench U4_write_k_before_decision_relock_on and _off, k = 1 to 4: ratio 3 written
       during the first search of 4 and sampled k edges before its final decision, which the
       search schedule in the temperature ramp's trace gives. Each run must follow the ramp's
       trace up to the write, show m change on the edge the write places it, release from a
       fresh search at the band of 3, lock within 4 us of the write without loss of lock, and
       count one search. In pytest (tests/test_rtl.py) the whole controller runs in Icarus around
       a stand-in ring with new and equal writes sampled 0 to 6 edges before the decision.
     - covered: logic bench, every write sampled on edges 307 to 310 before the decision on edge 311
       is released 1.36 us after the write at FTRIM 28 (ideal 28) and locks 2.78 us after it. With
       the old clear the two cases sampled on edge 309 are released 0.06 us after the write at FTRIM
       25, lol rises 0.22 us after the write, and the loop never locks with auto-relock off (3.0 us
       with it on, after a second search); pytest catches the old clear at exactly the three cases
       sampled two edges before the decision
   * - U5
     - A second ratio write whose strobe came on the cycle after another's landed on the
       dispatch cycle and started no search of its own, so SEARCHES counted one for two writes.
       A write on the edge of a tracking decision made STEPS count a step that never reached
       FTRIM, because the sequencer had already left RUN. The newest ratio was still served.
     - degrades the register map's truth
     - Every accepted write outside a calibration starts a search of its own. A write that
       arrives on the dispatch cycle dispatches once more, and since that dispatch already reads
       the newest ratio only the newest is searched, with both writes counted. STEPS counts a
       step on the edge the sequencer moves FTRIM, and a step due on the edge the loop reopens
       is dropped. The datasheet gives what SEARCHES and STEPS count.
     - Logic bench: two writes one cycle apart in lock (run R3_relock_S4_registers), where
       SEARCHES must advance by two, m must never show the first write's ratio and the loop must
       relock from a fresh search at the second's band; U5_write_on_tracking_decision, an equal
       write sampled on the edge of the ramp's first tracking decision, with STEPS against the
       FTRIM steps in the trace. In pytest the same controller testbench as U4 runs writes one
       and two cycles apart, three on successive cycles, and an equal write from 4 edges before
       to 3 after a tracking decision.
     - covered: logic bench, SEARCHES advances by two for the pair and STEPS by the one step
       taken after the relock; with the old sequencer the pair counts one search and STEPS
       advances by two for one step. pytest catches both old behaviours at exactly the writes
       one cycle apart and the writes sampled 1 edge before to 1 edge after the decision
   * - U3
     - The ring and divider benches fed the ring's header a stand-in current of 10 uA/R^2 instead
       of the bias block, which gives up to 60 % more or less at the corners, so the range rows
       judged a circuit other than the one built.
     - the binding range rows judge another circuit
     - Every ring in every bench runs from the bias block, with ibias sunk by a diode like the
       pump's. The ring sweep refuses the stand-in.
     - ring bench and divider bench; pytest: the ring deck holds the bias block and the stand-in
       is refused
     - covered: ring bench at tt, ss_hot and ff_cold, divider bench at tt (runs on the design of
       commit 0950ed3)
   * - U11
     - A tile warming from FTRIM 25, fine 0 at tt reaches the carry from (24, 0) to (23, 2). With
       the bank sized per bit, the band from 23 to 24 was 1.44 LSB and that carry moved 2.33 fine
       steps, more than the window holds after offset and hysteresis, so the loop toggled across
       it and gated the tile for 16 to 19 % of its cycles. The carries 31 to 32 and 63 to 64 moved 3.3 and 3.8
       fine steps.
     - breaks the tile's timing
     - Every FTRIM bit is 2^k identical unit cells, each with its own switch, net and pull-down,
       and the two fine bits switch the same cell onto one and onto two of the three ring nodes.
       Each code line is buffered once at the banks by two inverters sized for the switch gates
       of every bank on the line, which hold the wide bits' gates against the ring swing.
     - ring bench rows fine_step_low and fine_step_high, and the same pair with doubled wire loads:
       every fine step and carry over the codes in use for N = 16 to 24, 0.5 to 1.5 fine steps
     - covered at every corner and temperature end: every fine step and carry over the codes in
       use is 0.927 to 1.143 fine steps, and 0.935 to 1.128 with doubled wire loads (clean-clone run of
       21d95f4). pytest checks the step arithmetic on known answers, in both orders and on
       garbled input
   * - U1
     - tt, N = 24, FTRIM 25, KVCO 1: the ring's slope falls from 1.82 GHz/V at vctrl 0.20 to 0.25 V
       to 0.30 GHz/V at 0.45 to 0.50 V, against the calibration's chord of 1.05 GHz/V, and tracking
       lets vctrl sit anywhere in the window. The rows were judged only at the lock voltage, and the
       model's (3 + k) law put KVCO 7 at 2.5 times KVCO 1 at the window's top, where the ring shows
       4.9.
     - breaks bandwidth and margin rows in ordinary operation
     - The model's tuning law is fitted per KVCO code in two steps: the band law from the points
       at vdd/2, then each code's cubic from its own pairs' levels, with points 10 mV either side of
       each outer trip point, at vdd/2 and, weighted a twentieth, at vdd/2 -+ (3 vdd/14 + 13 mV),
       at the codes the ratios use; bandwidth,
       margin and the fallback figures are judged at the lock voltage and at each threshold's outer
       trip point, for every ratio at the corner's temperature and both ends, each ratio at both
       ends at the position the search's rule gives there. Tracking steps a third of a band and
       the window is vdd/2 -+ vdd/14 (outer trip points 0.287 and 0.413 V at tt).
     - model bench, three operating points per ratio and temperature; the rows take the worst
     - open: with the fit in two steps the model's slope ratios at the trip points follow the ring
       bench within 8 % at tt and 13 % at ss_hot (N = 16 and 24). ff_cold meets all three rows
       (6.21 to 19.30 MHz, 55.9 deg); tt misses bandwidth_low (4.58 MHz, N = 22, 25 C, high trip
       point) and bandwidth_high (20.58 MHz, N = 22, -40 C, low trip point) and meets the margin
       (59.4 deg); ss_hot misses all three (3.38 MHz, N = 24, -40 C; 27.35 MHz and 50.5 deg, N = 20,
       105 C). The loop's bandwidth falls 3.4 to 5.4 times from the low trip point to the high
       one, more than the 4 the rows allow (clean-clone run of 5912275, attempt 2 in the design
       failure notes). Attempt 3, the pump at 1/2 and 3/4 by a zone comparator at vdd/2, met the
       three rows on the model at ss_hot but gave a static phase error of 31.7 ps on the pump
       bench at ss_hot and -40 C, and is not merged (design failure notes); pending
   * - U8
     - A slower tracking step lets the type-II loop win back its lag by running fast, so a cooling
       tile can see periods shorter than 6.0 GHz while clk_en is high. The model's ramp ran only
       from cold to hot and never saw a slower step.
     - breaks the tile's timing (unseen)
     - The controller gates both directions (as built); the model's ramp runs both ways, each
       calibrating at its first temperature.
     - model bench ramps from -40 to 105 C and from 105 to -40 C: shortest tile period while clk_en
       is high (project row ramp_period, at least 166.667 ps), time gated, relock at the far end
     - covered: the catch-up after a step now ends before clk_en rises (126 cycles after the
       step). The shortest periods left come from the pump's ripple in steady tracking between
       steps: 166.627 ps heating and 166.640 ps cooling at tt, 166.634 and 166.643 ps at ss_hot,
       166.629 and 166.645 ps at ff_cold, all short of 166.667 ps, so ramp_period is pending; lock
       held on every ramp, and relock at the far end took 1.24 to 1.35 us (clean-clone run of
       5912275)
   * - U9
     - CI took 63 to 64 minutes, bound by the longest serial bench (model, loop), and the per-code
       ring fit and the second ramp add to the model bench.
     - breaks the 60-minute cap and slows every session
     - The ring is fitted only at the codes in use; the cold start on the global fit is gone,
       because the fit now measures the predicted codes before the one cold start, and its CPU
       pays for the second ramp. The bench prints CPU per part.
     - model bench at tt: CPU per part and wall time, before and after
     - open: every bench was cut where a run was longer or finer than its figure needs (design
       failure notes, bench and model run time), and the model build is shared by content. The
       clean-clone run of 5912275 took 64.3 minutes and 438 CPU minutes (78 and 522 at 21d95f4);
       for its last 7 minutes only the three loop points at N = 16, which signoff starts 28 minutes
       in, were running. The loop bench now runs its transistor run beside the model's fit and the
       settling run (14 to 15 minutes a point alone), and the CI run of 55eb610 that landed it took
       3561 s (59.4 minutes); with the window comparator and clock gate benches the clean-clone run
       of 5918c63 took 58.9 minutes and 426 CPU minutes; met
   * - U7
     - With the window moved below vdd/2 + vdd/14 to meet U6, every search that kept the slower
       band left the lock voltage above the window, so a tracking step had to come before clk_en
       (64 + 96 cycles, 0.64 us) and relock took about 2.1 us, over the 2 us stretch. The search
       already kept the faster band when neither tap reached.
     - breaks relock_fast
     - The hold for the search, the one-band steps and the release (vtap 00) sits at the window's
       frequency centre, and the search ends at the position nearest the target there (U12). The
       gain calibration keeps its taps at vdd/2 -+ vdd/14 (01, 10). The filter's ladder splits
       its step below vdd/2 in four, and the hold tap is the first of them, vdd/2 - vdd/56;
       the model takes the same taps and the window's thresholds at vdd/2 -+ vdd/14.
     - Logic bench S5 residual: at lock after every released search (the R1 sweep, the cold
       start, the register run, the fast starts) C1's top plate must lie inside the window less
       its hysteresis; model bench relock rows.
     - covered at tt: logic bench, every lock voltage inside the window, at most 15.8 mV from the
       hold tap; model bench relock 1.25 us (16 -> 24 1.18 us, 24 -> 16 1.25 us), 1.48 us after
       a supply step. Not yet run at ss_hot or ff_cold.
   * - U12
     - The search ended on FTRIM alone, with its taps at the window's thresholds, and its "else
       the faster" outcome left the lock voltage below the window. At ss_hot the window holds
       92 MHz of a 179 MHz band, so 49 % of relocks needed a tracking step before clk_en and 15 %
       two, the second 2 us later: about 4.5 us.
     - breaks relock
     - The search finishes in thirds of a band. After the flip (band k fast, k + 1 slow at the
       hold tap) two decisions of 64 cycles at the fine tap (vtap 11, about half a fine step
       above the hold tap) keep the slowest of the positions 3k to 3k + 3 that reads fast there:
       first (k, 2), then (k + 1, 0) if that was fast, else (k, 1). The two-sided tap rule and the
       segment fewer are gone. The decisions add about 160 cycles, which the fast start wins
       back: once a loop has run, a search starts at the ratio's stored FTRIM moved by the running
       loop's offset from its own calibration and walks one-band steps to the flip, and only when
       four steps find none does the binary search run.
     - pytest (tests/test_search.py): the search alone in Icarus with known answers for each
       fine outcome, the ends, a calibration search, and fast starts below, above, at the flip
       and five codes off, and the swapped fine order and an endless walk caught. Logic bench:
       R1 final position against the rule and against the nearest position at the hold tap;
       fast_start_16_24_16 (ratio 4 and back to 0 after tracking moved the loop at ratio 0) and
       fast_start_far_off (the stored code 12 off, binary fallback); the ramp's carries both
       ways. Model bench relock rows.
     - covered at tt: logic bench, each search within one third of the rule and of the nearest
       position; the fast starts released 0.99 us after their writes at the rule's position,
       from code 23 (stored 24) and 51 (stored 52), the far-off one 2.34 us after its write after
       the binary search. Not yet run at ss_hot or ff_cold.
   * - U13
     - At ss_hot (0.665 V) the tracking window is 95 mV. Less 35 mV of 3σ offset and hysteresis it
       holds 58 MHz at 0.965 GHz/V, against a fine step of 60 MHz before the loop's undershoot.
       The ladder taps narrow the window at low supply while the offsets stay the same.
     - breaks tracking at the slow corner
     - The ring bench row window_step_room measures the window from the low threshold's inner trip
       point to the high one's, less the hysteresis, less the largest tracking step in vctrl
       (every fine step and carry from the calibrated N = 24 and N = 16 codes and the code below
       each, over the local slope at vdd/2) grown by the typical loop's undershoot of vctrl
       after a frequency step (13.8 %). It reads the window from the tracking window's own
       thresholds, offset and hysteresis, so it follows when the window is narrowed.
     - ring bench row window_step_room, at least 0 mV at every corner and both temperature ends
     - covered at every corner and temperature end on the window of vdd/2 -+ vdd/14 with 8 mV of
       offset: at least 24.9 mV (ss_hot, -40 C; clean-clone run of 5912275) with 5 mV of hysteresis.
       The window now takes the transistor vwin's measured trips (14 mV beyond a threshold at
       most) and hysteresis (18 mV), and its bench holds the offset to 8 mV (7.25 mV at most).
       pytest checks the arithmetic on a known answer, in both orders and on garbled input
   * - U2
     - ff_cold, -40 C: the high threshold (0.525 V) sat at the ring's tuning top (0.5247 V), so a
       tracking step came only after the loop had reached the rail, and the tile clock ran at
       165.63 ps, 0.6 % short of 6.0 GHz, while clk_en was high.
     - breaks the tile's timing
     - The window is narrowed to vdd/2 -+ vdd/14, taps of the filter's ladder, and the model's
       comparators take the same thresholds. The ring bench prints the tuning range left beyond
       each threshold's outer trip point, and the model's ramps, cold to hot and hot to cold,
       print the shortest tile period while clk_en is high.
     - ring bench rows window_top_room and window_bottom_room (at least 25 mV); model bench row
       ramp_period (at least 166.667 ps)
     - window rooms covered at every corner and temperature end: at least 100.5 mV above and
       272 mV below (clean-clone run of 5912275); ramp_period pending, 0.01 to 0.02 % short at
       every corner, from the pump's ripple in steady tracking (U8)
   * - U6
     - tt, N = 24, KVCO 1: no placement of the old window met the bandwidth rows, because the
       slope stays within the rows only over 0.245 to 0.423 V, which holds 74 MHz with the
       ladder's taps against band steps of 101 to 179 MHz; at ff_cold the old thresholds lay
       7.5 mV outside the pump's range of vdd/2 -+ 0.15 V.
     - breaks bandwidth rows or tracking
     - Tracking in thirds of a band (U10) lets the window shrink to vdd/2 -+ vdd/14, inside the
       span where the slope holds the rows at tt. The pump's currents and the static phase error
       are judged at the window's outer trip points (3-sigma offset and hysteresis included).
     - model bench rows at the trip points; detector and pump bench rows pump_range (Icp within
       10 %) and static_phase_error at the outer trip points and vdd/2
     - pump covered at every corner: Icp within 1.47 % and the static phase error at most
       17.4 ps (ss_hot, -40 C) at the outer trip points (clean-clone run of 5912275); the model
       rows at the trip points are pending (U1)
   * - U10
     - The tuning curve cannot be flattened in this kit: at tt, FTRIM 25, the largest over the
       smallest 20 mV slope over 0.22 to 0.48 V is 6.3 today, 7.5 with half the varactors lvt,
       and 4.1 at best with turned-round pmos_slvt parts, which cost 1.57 GHz of range.
     - rules out the varactor fix of U1 and U6
     - Tracking in thirds of a band from a two-bit fine bank (the FTRIM unit cell on one and on
       two of the three ring nodes), a bank of identical unit cells so that every carry is one
       cell (U11), and a window of vdd/2 -+ vdd/14 about the calibration chord. The search ends
       at the position nearest the target at the hold (U12).
     - ring bench fine-step rows; model bench rows at the trip points; logic bench tracking
       through carries both ways
     - covered: see U11, U12 and the README's results
   * - V1
     - The model's own search ended one fine step below the loop bench's code choice at 5 of 9
       loop points (tt N = 24: the bench ran (34, 1), the model ended at (34, 0)), always lower.
       The agreement then compared two loops at different lock voltages: 7.6 to 15.0 % there
       against 1.4 to 2.2 % where both picked the same position.
     - the agreement row measured a code difference as much as the model
     - Both sides were wrong. The bench called a position fast when the ring reached N fref at
       the fine tap, while the controller counts W divider edges in W reference cycles after a
       restart, so the divider's restart latency lifts the count's edge by 386 to 1037 ppm at
       tt, N = 24 (tt's (34, 1) is only 140 ppm fast there). The model's one-step ring fit ran
       1700 to 4600 ppm slow at the fine tap (ss_hot's (16, 1) is 2305 ppm fast on the ring
       and read slow in the model). The bench now decides every step by the controller's count
       with the latency measured at its N, the model's ring is fitted in two steps with the
       flip's two bands weighted at the fine tap, and the settling run takes the position at
       which the model's search ends, so the agreement compares one loop.
     - loop bench row loop_position (the model's position less the bench's, 0 at every loop
       point), printed beside fine_margin_ppm, the distance from the count's edge
     - covered at every loop point: loop_position 0 and the agreement 1.52 to 3.51 %
       (clean-clone run of 85e93d3, against 7.6 to 15.0 % before); where fine_margin_ppm is
       inside the spread of the ring's phase at the restart (30 ppm at tt, N = 16) the count
       can go either way in silicon too. In the five-ratio sweep at 5c674a8 the model ends 14
       fine steps away at N = 20, where its fitted ring runs 7 % fast at the binary search's
       trial codes (pending, ratio-sweep-position). The model bench's own prediction of
       positions at the far temperature ends still decides by frequency without the latency
   * - V2
     - When four one-band steps find no flip, the binary search runs and further steps follow:
       546 to 660 cycles from a write to the release against 246 for a fast start, and no model
       case ran that path.
     - relock near its limit, unseen
     - A model case restores N = 24's codes from a calibration at the temperature end farther
       from the corner's own band (8 to 18 bands off), writes N = 24 from a locked N = 16, and
       reads from the trace that the four steps, the binary search from 64 and the steps after
       it ran.
     - model bench row slow_relock (at most 4 us)
     - covered at every corner: 2.48 us at tt, 2.73 us at ss_hot and 2.49 us at ff_cold, 547 to
       585 cycles from the write to the release (clean-clone run of 85e93d3)
   * - V3
     - The datasheet gave 247 cycles from a write to the release of a fast start where the RTL
       gives 246 (3 + 232 + 11, counted from the edge that takes the write), said that the
       controller holds vctrl at vdd/2 after reset (it idles at the hold tap) and the README
       that the controller does not drive the fine bits.
     - the documents disagreed with the design
     - The documents follow the RTL. The logic bench counts every fast start that finds the
       flip at its first step.
     - logic bench rows fast_release_cycles and fast_release_cycles_min (246)
     - covered: 246 in all 10 fast starts of the logic bench (clean-clone run of 85e93d3)
   * - V4
     - ramp_period asks that no tile period while clk_en is high be shorter than the 6.0 GHz
       period at N = 24, which is exactly the locked loop's mean period, so any ripple makes some
       periods shorter (0.024 % in the built loop).
     - none to the tile; the row cannot pass in any locked loop
     - None. The row stays as it is and pending, with this analysis in its reason.
     - signoff/pending
     - open, by analysis
   * - V5
     - The FTRIM register at the bank (side branch): the ring ran 14 to 33 ps short during every
       carry it stepped, and shorter still with the steps applied straight to the code lines.
     - a short ring period inside the loop at every carry
     - To find the order of the cells' switching in the bench, and switch each node's cells while
       that node is low, or make before break. Work for after the specification stands.
     - ring bench, the period excursion at every carry
     - pending (ftrim-register)
   * - V6
     - The window sits on the steepest flank of the tuning curve: over 128 mV from trip point to
       trip point about vdd/2 the slope changes 1.96 to 4.72 times, against 1.07 to 1.44 times
       centred near 0.19 V, where the varactors' C-V step lies.
     - the cause of the missed bandwidth and margin rows
     - For the fourth attempt at those rows: the window near the slope's peak, the hold and fine
       taps and vfix with it, the loop gain scaled down by the slope's rise and the pump's
       range moved there. Work for after the specification stands.
     - model bench rows at the trip points; pfdcp over the new window; ring bench window rows
     - pending (bandwidth_low, bandwidth_high, phase_margin)
