Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only the requirements
and the plan and worked concrete cases through it. A second reading of the plan added the cases
S1 to S5. Each fault below was fixed in the plan or in the design, and each names the test or run
that covers it and whether that test runs today. "Pending" means the part that will cover it is not
built yet, and the case stands in the sign-off's pending list.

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
     - pending (logic, logic bench, fault-logic-search)
   * - R2
     - Lock at abs(D - W) <= 1 of 256 cycles and loss of lock at >= 4: a ring pinned 1 % off reads
       2 or 3 and raises neither flag.
     - breaks lock
     - Running sum of D - W without restarts; lock after 128 cycles within +-1, loss of lock when
       it leaves +-2, and loss of lock 3 us after release without lock.
     - Logic bench with the model ring pinned 0.3 % and 1 % off.
     - pending (logic bench)
   * - R3
     - The lock window that spans a ratio write sees D << W and raises loss of lock, and with
       auto-relock a second search follows every write.
     - breaks lock
     - Detector disarmed while busy, restarted at release, loss of lock armed only after lock.
     - Logic bench, auto-relock on, 16 to 24 to 16 with the write at the first, middle and last
       cycle of a window.
     - pending (logic bench)
   * - R4
     - ss_hot at N = 24: the R C zero, Icp +10 %, the ladder step, KVCO rounding and one count
       stack to 1.55 times the loop gain, and the phase margin falls to 53.5 to 54.7 deg.
     - breaks phase_margin
     - C1/C2 = 40, Icp = 45 uA; Icp R and the calibration step both follow vdd; count at KVCO 7.
     - Model rows at every corner with the margin at the chosen code and one code either side;
       pytest of the margin sum with known answers.
     - partly covered: pytest of the linear loop (tests/test_linear.py); model rows pending
   * - R5
     - A beta-multiplier pump current goes as T^m/R^2, so at R -20 % and 105 C the bandwidth is 24
       to 28 MHz with 52.6 deg, and at R +20 % and -40 C 4.6 to 5.4 MHz.
     - breaks bandwidth and margin off-corner
     - ibias = (vdd/14)/Rb by a V-to-I amplifier with Rb of the filter's kind, so Icp R follows vdd
       only.
     - pfdcp bench prints Icp R at every corner; the crossings R 0.8 at 105 C and R 1.2 at -40 C
       are a recorded make target.
     - covered by the pfdcp bench (Icp R 0.92 to 1.09 V over the points that ran); crossings
       pending
   * - R6
     - Kvco goes as f^2, so holding Kvco/N leaves 3.7 % code headroom at N = 16; a corner 1.29
       times fast reaches only 0.8 of the target at code 7.
     - degrades margin
     - Kvco at KVCO 0 near 6 GHz of 0.67 GHz/V, 3.6 steps a band, KVCO about 2 at N = 24 and 4 at
       N = 16.
     - Ring bench prints Kvco; the loop bench prints each N's code and Kvco/N; model bench pending.
     - partly covered (ring and loop benches)
   * - R7
     - Counting at KVCO 0 gives 8 to 11 counts, so one count is more than half a code step.
     - degrades margin
     - Count at KVCO 7 over 2048 cycles and scale by (3 + k)/10.
     - pytest of code choice at +-1 count around each boundary; model at both supply ends.
     - pending (logic, model)
   * - R8
     - Fallback with every segment on gives 10/(3 + k) times the calibrated gain: 24 to 38 MHz and
       41 to 54 deg at N = 24.
     - degrades margin, stretch rows
     - Every segment on, Icp scaled by isel from a table of typical codes; status says high or low.
     - Fallback rows of the model at N = 24; logic-bench case forcing a high failure.
     - pending (model, logic bench); the pump's isel port is built
   * - R9
     - A ratio write at 25 us into the 85 us cold-start calibration leaves codes at their reset
       value, mixes counts or raises cal_fail falsely.
     - breaks bandwidth_low silently
     - Writes during calibration are latched; a valid bit per ratio, reset value 3; a ratio
       without a valid code calibrates first.
     - Logic-bench case writing ratio 4 at 25 us and ratio 0 at 60 us.
     - pending (logic bench)
   * - R10
     - Starting model and transistors from "the same" state: a 0.1 % start-frequency offset alone
       gives 20 % disagreement, and a two-point fit misses the bow.
     - breaks model_agreement
     - Let both settle, step the reference 100 ps in both and compare from each one's pre-step
       phase; fit at the operating codes over five or more vctrl points.
     - Known-answer pytest of the agreement measure; the loop bench prints the pre-step frequency
       error. The five-point fit at the operating codes is in the loop bench now.
     - partly covered (five-point fit); agreement pending (model)
   * - R11
     - Minimum-size PFD paths at ss, -40 C: 3 sigma skew 18 to 24 ps before the pump's term.
     - breaks static_phase_error
     - Both paths symmetric and sized to fins x L/20 nm >= 4; input stages in the bench.
     - pfdcp at both temperature ends with skew and current terms printed apart; pytest planting a
       10 ps skew in each path in turn.
     - covered: skew 3 sigma 2.1 to 3.4 ps; the row itself is open for the pump's current term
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
     - The ring bench keeps the codes found at one temperature end and finds the vctrl that holds
       6.0 GHz at the other; the margin left in the window after half a band of search residual is
       a project row. Where it is short, the logic steps FTRIM in lock from a vctrl window
       detector (not built yet).
     - ring bench, project row temp_hold_margin
     - open: -0.89 to -1.01 V, the ring drifts about 20 % at fixed codes (pending)
   * - S2
     - cpen rises about 100 ps after a reference edge, so a lagging divider's edge is the first the
       PFD sees: a 3.7 ns down pulse slips a cycle and lock may never be declared.
     - breaks lock
     - At release the divider restarts on a reference rising edge, then cpen rises and hold drops
       on the following falling edge. The transistor loop run enables the pump between edges.
     - logic-bench cases with the divider leading and lagging, routed delays
     - pending (release-sequence)
   * - S3
     - The search tries code 16 at 6.7 GHz for at least 16 reference cycles, and the ring drives
       the tile with no gate.
     - breaks the tile's timing
     - A glitch-free clock gate ahead of clkbuf, closed before a search first changes FTRIM and
       opened after lock.
     - clock-gate bench and logic-bench sequence
     - pending (clkgate)
   * - S4
     - The power manager rewrites the same ratio after a supply change of 10 %; without a search
       the loop cannot hold 6 GHz.
     - breaks lock
     - Every accepted ratio write starts a search, also when the value is unchanged.
     - model case with a supply step and an equal write
     - pending (equal-ratio-write)
   * - S5
     - At N = 16 and W = 32 one count is five bands, so the counts cannot show the nearer band;
       latency and ring phase can leave the search 1.3 bands off.
     - degrades lock, breaks the residual claim
     - Keep the slower band of the flip pair, bound the restart latency so that its count error
       stays under one band, and budget drift and acquisition for a one-band residual.
     - logic-bench row on the residual
     - pending (search-residual)
