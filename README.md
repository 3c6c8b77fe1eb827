# tintrim

tintrim is the per-tile clock PLL of a many-core accelerator. It makes 4.0 to 6.0 GHz in 500 MHz
steps (N = 16, 18, 20, 22, 24) from a 250 MHz reference, on ASAP7 FinFETs at 0.7 V ±5 % and −40 to
105 °C. The design is pre-layout, on the kit's predictive models. The power manager rewrites the
divide ratio on every voltage and frequency change, so the loop is built around fast, steady relock.

The oscillator is a three-stage inverter ring that we tune the way a digitally controlled LC
oscillator is tuned. A 7-bit switched-capacitor bank (FTRIM) on each ring node sets the band, and a
3-bit array of switchable MOS varactor segments (KVCO) on the tuning node sets the gain, so that the
loop gain Kvco/N can be held near one value across ratios and corners. The bank is built of
identical unit cells (bit k is 2^k of them), and two fine bits switch one more cell onto one or two
of the three ring nodes, for steps of a third of a band with carries of the same size. The
controller does not drive the fine bits yet; the loop runs with them low.

```
 ref 250M ─►┌─────┐ up/dn ┌──────┐ vctrl ┌──────────────────────────┐ ring ┌─────────┐ ┌────────┐
            │ pfd ├──────►│  cp  ├───┬──►│ vco: 3-stage ring        ├──┬──►│ clkgate ├►│ clkbuf ├─► clk (50 fF)
     div ──►└─────┘       └──▲───┘   │   │  capbank 7b FTRIM ×3     │  │   └────▲────┘ └────────┘
      ▲                  ibias│   ┌──┴─┐ │  varbank 3b KVCO ×3      │  │  ┌──────┐ ┌────────────┐
      │                ┌──────┴┐  │ lf │ └─────▲────────▲───────────┘  └─►│ div2 ├►│ divm 8..12 ├─┐
      │                │ bias  │  │+hold│     FTRIM    KVCO      clk_en   └──────┘ └────────────┘ │
      │                └───────┘  └─▲─┬┘       ▲        ▲         │       m[2:0], divrstb ▲      │
      │                   ┌──────┐  │ │vctrl   │        │         │                       │      │
      │                   │ vwin │◄─┼─┘        │        │         │                       │      │
      │                   └──┬───┘  │ hold, vtap, cpen, isel      │                       │      │
      │              vhi, vlo│  ┌───┴──────────┴────────┴─────────┴───────────────────────┴──┐   │
      └──────────────────────┴─►│ tintrim_ctrl (SystemVerilog): sequencer, band search, gain │◄──┘
                                │ calibration, lock detector, tracking, clock gate, registers │◄── bus
                                └─────────────────────────────────────────────────────────────┘
```

`vwin` and `clkgate` exist so far only as behavioural parts of the model; every other block is
transistors.

## How the loop works

The band search holds vctrl at the hold tap with the pump off and runs a binary search of FTRIM,
counting divider edges against the reference, as in the automatic band switching of Yasunaga et al.
("A Fully Integrated PLL Frequency Synthesizer LSI for Mobile Communication System", section
III.A). The gain calibration then measures the frequency step for a known vctrl step at KVCO 7 and
stores, per ratio, the KVCO code whose Kvco/N is nearest 44 MHz/V. On a ratio change the stored
code is loaded and the search runs, so the loop gain, and with it relock, stays nearly the same at
every ratio and corner.

The ring's tuning slope falls about six-fold from the bottom of the old window (vdd/2 -+ 3 vdd/14)
to its top, so in lock the loop is kept in a narrow window about the calibration chord
(vdd/2 -+ vdd/14) and moves in thirds of a band. Each FTRIM bit is built of 2^k identical unit
cells, and a two-bit fine bank switches one more unit cell onto one (fine0) or two (fine1) of the
three ring nodes, so the position 3 FTRIM + fine steps the ring by a third of a band with every
carry the same size. The search ends with two decisions of 64 cycles at a tap half a fine step
above the hold, which pick the position nearest the target at the hold; the hold tap sits at
vdd/2 - vdd/56, the window's frequency centre, because the ring tunes faster below vdd/2 than
above it.

The controller `tintrim_ctrl` (`rtl/`) does all of this on the reference clock. At cold start it
calibrates the five ratios in about 87 us. Once a loop has run, a ratio write starts its search
at the new ratio's stored FTRIM code moved by how far the running loop has drifted from its own
calibration, and walks one-band steps to the flip; the binary search runs only when four steps
find none. The loop is then released and settles to 100 ppm and 50 ps. In lock, a window
comparator on C1's top plate lets the controller step the position one third of a band at a time
as the tile heats or cools, with the tile clock gated around each step. The register map and the
sequences are in the datasheet (`doc/datasheet.rst`).

The loop itself is a tristate PFD, a current-steering pump of 45 uA with a replica amplifier that
holds the dummy node at vctrl, and a second-order filter (22 kOhm, 5.2 pF, 130 fF) with hold
switches and a 14-resistor ladder for the search and calibration voltages, whose step below vdd/2
is split in four for the hold tap. The pump's reference current is (vdd/14)/Rb, with Rb of the
filter's resistor kind, so Icp R follows only vdd. A TSPC divide-by-2 and three 2/3 cells divide by
N = 2 (8 + m).

## Results

Every figure below is from one clean-clone run of `.ci/run` at commit ce71ce9 on this machine
(empty HOME, `make test`, which ran pytest and `signoff run signoff/tintrim.toml`). Its last line
was `SIGNOFF FAIL`, and only because nine entries of the pending list had nothing left to fail:
the rows that this run measured for the first time at ff_cold and at −40 °C were met. The list
was mended in the next commit, which changes nothing that the benches run. The ring bench's rows
are the exception: they come from ring bench runs on the bank of unit cells (the design of commit
0950ed3), at tt, ss_hot and ff_cold and both temperature ends, outside CI, and the closed-loop rows
have not been run on that bank yet. Rows marked transistors are schematics, pre-layout; rows marked model come from
the behavioural loop fitted to transistor benches at the same corner. The closed loop uses the
specification's two-run form, because the whole transistor loop needs about 12 CPU seconds a
nanosecond at a 2 ps step:

- the settling run: transistor detector, pump, bias and filter, with the ring and dividers as
  the model's Verilog-A oscillator, fitted at that corner to the ring at the loop's codes over five
  vctrl points; it starts from the preset codes and lock voltage with the reference 100 ps early,
  lock is judged over the 25 reference cycles before 0.43 us, and then the reference steps 100 ps
  late and the response runs on for 100 cycles; its time step is held at 2 ps around every
  reference and divider edge and at most 50 ps between them;
- the transistor run: the whole `pll` deck, started near lock with the reference early, for ten
  reference cycles, which must show exactly N ring periods in every divider period and a phase
  error that moves towards zero;
- the model: the same Verilog-A oscillator with the measured pump, detector, divider latency,
  filter and hold, and the shipped controller through d_cosim, given the same 100 ps step after
  it has locked; `agree_pct` compares the two responses, each from its own pre-step phase.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 3.865 GHz | ff_cold, −40 °C | transistors, ring bench | met |
| range_high | ≥ 6.0 GHz | 6.340 GHz | ff_cold, −40 °C | transistors, ring bench | met |
| band_overlap | ≥ 25 % | 124.2 % | ss_hot, 105 °C | transistors, ring bench | met |
| bandwidth_low | ≥ 5 MHz | 7.81 MHz | ff_cold | model | met |
| bandwidth_high | ≤ 20 MHz | 17.11 MHz | ss_hot | model | met |
| phase_margin | ≥ 55° | 58.8° | ff_cold | model | met |
| relock | ≤ 4 us | 1.79 us | ss_hot, 24 → 16 | model with the controller | met |
| jitter | ≤ 5 ps | | | model estimate | open: not built |
| ref_spur | ≤ −35 dBc | −69.5 dBc | ss_hot, N = 24 | transistors, settling run (vctrl ripple through the fitted Kvco) | met |
| static_phase_error | ≤ 20 ps | 21.9 ps | ss_hot, −40 °C | transistors, pfdcp bench, 16 seeds | open: missed at ss_hot and −40 °C |
| power | ≤ 13 mW | 1.16 mW | tt, N = 24 | transistors, transistor run | met |
| model_agreement | ≤ 20 % | 5.54 % | ff_cold, N = 16 | model and transistors | met |
| lock_typical | ≤ 50 ps | 1.98 ps | tt, N = 24 | transistors, settling run | met |
| lock_corners | ≤ 50 ps | 3.05 ps | ss_hot, N = 16 | transistors, settling run | met |
| logic_bench | 0 | 0 failures of 236 checks | | RTL in the model | met |
| logic_reset | 0 | 0 unknown outputs | | RTL, Icarus | met |
| logic flow rows | | | | OpenROAD | open: not built |
| relock_fast (stretch) | ≤ 2 us | 1.79 us | ss_hot | model with the controller | met |
| fallback_bandwidth_low, _high (stretch) | 5 to 20 MHz | 9.52 to 17.9 MHz | tt, ss_hot | model | met |
| fallback_phase_margin (stretch) | ≥ 55° | 54.8° | ss_hot | model | missed |
| fallback_relock (stretch) | ≤ 4 us | 1.59 us | ss_hot | model with the controller | met |
| range rows with wire load ×2 (stretch) | | 3.854 / 6.354 GHz, 109.6 % | ff_cold, −40 °C; ss_hot, −40 °C | transistors, ring bench | met |
| divider_margin (project) | ≥ 1.0 | 1.3 (top of the tested ladder) | every point | transistors, divider bench | met |
| clock_edge (project) | ≤ 15 ps | 12.4 ps | ss_hot | transistors, clkbuf bench | met |
| temp_hold_margin (project) | ≥ 0 mV | −1113 mV | ff_cold | transistors, ring bench | open: missed at fixed codes |
| fine_step_low, _high (project) | 0.5 to 1.5 fine steps | 0.915 to 1.164 | ff_cold, −40 °C | transistors, ring bench | met |
| the same with wire load ×2 (project) | 0.5 to 1.5 fine steps | 0.919 to 1.140 | ff_cold, −40 °C | transistors, ring bench | met |
| window_top_room (project) | ≥ 25 mV | 6.6 mV | ss_hot, −40 °C | transistors, ring bench | open: missed at ss_hot, −40 °C |
| window_bottom_room (project) | ≥ 25 mV | 170 mV | ss_hot | transistors, ring bench | met |
| loop_count, loop_correction (project) | 0 | 0 | every point | transistors, transistor run | met |
| pump_charge (project) | ≤ 10 % | 7.77 % | ff_cold, 105 °C | transistors, pfdcp bench | met |
| ramp_relock (project) | ≤ 4 us | 1.73 us | ss_hot | model with the controller | met |

The codes the loop bench chose at tt are FTRIM 25, KVCO 1 at N = 24 (Kvco/N 44.8 MHz/V, lock
voltage 0.346 V) and FTRIM 54, KVCO 3 at N = 16 (43.1 MHz/V, 0.355 V), the same as the
controller's in the model. The loop bench makes the controller's last search decision from its
own ring runs, so at ss_hot and N = 24 it runs FTRIM 6 with KVCO 0 (63.1 MHz/V, 0.237 V), the
faster of the two bands at the flip with one segment fewer, as the controller does. At ff_cold it
runs FTRIM 65, KVCO 2 at N = 24 (46.0 MHz/V, 0.376 V) and FTRIM 120, KVCO 4 at N = 16, where the
controller in the model ends its search one code lower, at 119. The model and the settling run
agree within 1.4 to 1.6 % at tt, 1.6 to 1.9 % at ss_hot and 2.4 % at ff_cold and N = 24, and within
5.5 % at ff_cold and N = 16, where they run one code apart. The reference spur is an
estimate from the ripple on vctrl in the settling run (sideband = Kvco A / 2 fref), not a
spectrum of the transistor ring. No jitter figure is given, because the jitter budget is not
built.

In the model at tt the cold start calibrates all five ratios in 88 us and picks KVCO 3, 2, 2, 1, 1
for N = 16 to 24. Relock takes 1.44 us at tt (1.44 us for 16 → 24, 1.27 us back), about 1.0 us of
it the search. An equal ratio write after a 25 mV supply step searches once and relocks in 1.70 us.
With calibration forced to fail high, every ratio runs with all segments on and the pump at 3/4 or
1/2 current, at 9.5 to 17.9 MHz and at least 54.8°. After calibration at −40 °C and a ramp to
105 °C with tracking, the loop relocks at N = 24 in 1.73 us at tt and at ss_hot and 1.26 us at
ff_cold. The logic bench runs the shipped controller around the model through 236 checks, each
named after the review finding it covers; the gain calibration at each code boundary is also
checked on the RTL alone in pytest and through the model by `make logic-boundaries` (0 failures of
56 checks, 626 CPU s and 170 s on four workers, run on the sources of commit 85dc050).

The open rows stand in `signoff/pending` with their reasons. In short:

- The static phase error misses at ss_hot and −40 °C (21.9 ps against 20), nearly all of it the
  pump's up/down match under mismatch; three attempts at the match are recorded in the failure
  notes. The detector's reset pulse is 26.2 ps at ff_cold and −40 °C, under the 30 ps of its budget,
  and the hold settles in 54.5 ns at ss_hot, over its 40 ns.
- Until this run the pfdcp bench stopped with "timestep too small" at −40 °C and the settling run
  at ff_cold. The cause was long time steps landing in switching edges, which ngspice cannot
  retry from with these device models; a Verilog-A step guard (`tintrim/step.va`) now holds the
  step at 2 ps around every edge (failure notes: long steps into switching edges). The same long
  steps had made the pump's charge, and with it the static phase error, depend on the step by up
  to 3 ps.
- The ring moves about 20 % between −40 and 105 °C at fixed codes (the temp_hold_margin row); the
  controller follows it by FTRIM steps in lock. During the model's ramp the tile clock never ran
  faster than 166.63 ps at tt and 166.48 ps at ss_hot while clk_en was high. At ff_cold it ran
  at 165.63 ps, 0.6 % short, because the high window threshold sits at the ring's tuning top
  there, so a tracking step comes only after the loop has reached the rail. This waits for the
  transistor window comparators.
- On the bank of unit cells the tuning top at the calibrated N = 24 codes moved: 0.629 V at
  ff_cold and −40 °C, 84 mV above the high threshold's outer trip point, but 0.502 V at ss_hot and
  −40 °C, only 6.6 mV above it (window_top_room). Everywhere the slope at that trip point is under a
  tenth of the calibration chord. The window is to be narrowed about the chord when tracking in
  thirds of a band lands. The same bank raised Kvco at KVCO 0 by about a third (1.08 against
  0.80 GHz/V at tt), which the loop's bandwidth and margin rows have not yet been run against.
- The whole CI run takes about 64 minutes on 8 cores, against the 30 it aims at (below).

The plots are `plots/tuning_tt.png` (tuning curves at tt, made by `plots/tuning.py`) and
`plots/lock_tt.png` (the lock transient and the 100 ps step response of model and settling run at
tt and N = 24 from the run above, made by `plots/lock.py`).

## Benches and CPU

CPU seconds of each bench point in the same run, on 8 cores. The whole run took 64 minutes of wall
time: 55 for the benches, 4.8 for the logic fault and about 2 for pytest, with 383 CPU minutes in
all, so it is bound by CPU and stays well over the 30 minutes CI aims at. Most of it goes to the
loop bench (the settling run and the transistor run of about 10 CPU minutes each at every point),
the model bench, the pfdcp bench and the logic bench, which signoff runs twice (once more for the
logic fault). The run at b464b4f took 45 minutes, before the ff_cold loop points and the −40 °C
pfdcp points ran to the end and before the pfdcp decks took the step guard.
The logic bench runs its 36 model runs in 8 worker processes and the model bench its independent
runs in 4 (`TINTRIM_JOBS` sets either count); every ngspice run keeps one thread.

| bench | points | CPU a point | wall a point |
|---|---|---|---|
| ring | 15 (3 corners × −40 and 105 °C × wire ×1 and ×2, and the drift row at each corner) | 530 to 1090 s (runs outside CI on the bank of unit cells) | same |
| pfdcp | 6 (3 corners × −40 and 105 °C) | 683 to 743 s | same |
| divider | 6 (3 corners × −40 and 105 °C) | 310 to 363 s | same |
| clkbuf | 3 | 2 s | same |
| loop | 6 (3 corners × N = 16 and 24) | 1245 to 1552 s | same |
| model | 3 | 1369 to 1431 s | 1254 to 1375 s |
| logic | 1, and once more for the logic fault | 1194 s | 385 s (288 s for the fault run alone) |

## Using it

The project needs `signoff`, the machine's sign-off command: it runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list
(`signoff/pending`), which CI prints. It also needs ngspice with OSDI, the ASAP7 kit under
`$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (installed into `build/venv` by
`make setup`).

| command | what it does |
|---|---|
| `make` | the typical-corner transistor loop at N = 24 (fails when lock_typical is not met), then the plots |
| `make test` | pytest on the measurement code, the RTL checks and the model, then `signoff run signoff/tintrim.toml` whole |
| `make ring` (`pfdcp`, `divider`, `clkbuf`, `loop`, `model`, `logic`) | one bench at `CORNER=tt` (or `ss_hot`, `ff_cold`) |
| `make logic-boundaries` | the gain calibration one count either side of each code boundary, through the model (about 11 CPU minutes, in 8 worker processes) |

It also needs OpenVAF, Verilator and Icarus Verilog, which the model and the logic bench use.
CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: leaves `pfd`, `cp`, `lf`, `bias`, `ring_inv`, `capbank`, `varbank`, `div2`, `div23`, `clkbuf`; parents `vco`, `divm`, `pll` |
| `rtl/` | the controller `tintrim_ctrl` and its submodules, and its Icarus reset test |
| `benches/` | command benches that signoff runs at each corner; each prints `name = number` figures and its CPU seconds |
| `tintrim/` | the Python behind the benches: ngspice runs, waveform measurements, ring sweeps, detector and pump arithmetic, the model's fit, the agreement measure and the logic bench's checks |
| `model/` | the behavioural loop: Verilog-A ring and divider, detector, pump and filter, the controller through d_cosim, and the linear loop |
| `signoff/` | `tintrim.toml` (cells, benches, the project's own rows, the faults), the locked `tintrim.limits.toml`, and `pending` |
| `doc/` | design review table, design failures, datasheet |
| `plots/` | the plots and their generators |
| `tests/` | pytest, with inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
