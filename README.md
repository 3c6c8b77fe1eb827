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
controller drives the fine bits beside FTRIM: the search's last two decisions place the position
3 FTRIM + fine, and each tracking step moves it by one fine step.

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

Every block is transistors. The window comparators (`vwin`) sit on C1's top plate in `pll` and in
the loop's settling run, and the clock gate (`clkgate`) between the ring's tap and `clkbuf` in
`pll`; each has its own bench. The model and the logic bench carry behavioural copies of both,
with the comparators' measured response time.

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
is split in four for the hold tap. The ladder draws current only while hold is high; vmid (also
the off varactor segments' level) and the window thresholds come from a 140 kOhm divider. The pump's reference current is (vdd/14)/Rb, with Rb of the
filter's resistor kind, so Icp R follows only vdd. A TSPC divide-by-2 and three 2/3 cells divide by
N = 2 (8 + m).

## Results

Every figure below is from one clean-clone run of `.ci/run` at commit 5918c63 on this machine
(empty HOME, `make test`, which ran pytest beside `signoff run signoff/tintrim.toml`), unless its
row names another run. Its last line was `SIGNOFF OPEN`: every row that failed stands in the
pending list. Rows marked transistors are schematics, pre-layout; rows marked model come from
the behavioural loop fitted to transistor benches at the same corner. The closed loop uses the
specification's two-run form, because the whole transistor loop needs about 12 CPU seconds a
nanosecond at a 2 ps step:

- the settling run: transistor detector, pump, bias and filter, with the ring and dividers as
  the model's Verilog-A oscillator, fitted at that corner to the ring at the loop's codes and the
  two codes either side; it starts from the preset position and lock voltage with the reference
  100 ps early, lock is judged over the 25 reference cycles before 0.43 us, and then the reference
  steps 100 ps late and the response runs on for 100 cycles; its time step is held at 2 ps around
  every reference and divider edge and at most 100 ps between them (reltol 1e-3);
- the transistor run: the whole `pll` deck, started at the ring's own lock voltage at the loop's
  codes (from the ring runs of the code choice) with the reference early, for ten reference
  cycles, which must show exactly N ring periods in every divider period and a phase error that
  moves towards zero; it needs nothing from the settling run, so it runs beside the model's fit
  and the settling run in a second process;
- the model: the same Verilog-A oscillator with the measured pump, detector, divider latency,
  filter and hold, and the shipped controller through d_cosim, given the same 100 ps step after
  it has locked; `agree_pct` compares the two responses, each from its own pre-step phase.

The bandwidth and margin rows are judged for every ratio at three operating points (the lock
voltage and C1's top plate at each window threshold's outer trip point, 3-sigma offset and
hysteresis included) at the corner's temperature and at both temperature ends.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 3.869 GHz | ff_cold, −40 °C | transistors, ring bench | met |
| range_high | ≥ 6.0 GHz | 6.350 GHz | ff_cold, −40 °C | transistors, ring bench | met |
| band_overlap | ≥ 25 % | 124.2 % | ss_hot, 105 °C | transistors, ring bench | met |
| bandwidth_low | ≥ 5 MHz | 3.23 MHz | ss_hot, N = 24, −40 °C, high trip point | model | open: missed at ss_hot and tt (4.57 MHz), met at ff_cold (6.13 MHz) |
| bandwidth_high | ≤ 20 MHz | 27.49 MHz | ss_hot, N = 20, 105 °C, low trip point | model | open: missed at ss_hot and tt (20.70 MHz), met at ff_cold (19.56 MHz) |
| phase_margin | ≥ 55° | 50.4° | ss_hot, N = 20, 105 °C, low trip point | model | open: missed at ss_hot, met at tt (59.4°) and ff_cold (55.7°) |
| relock | ≤ 4 us | 1.40 us | ss_hot, 16 → 24 | model with the controller | met |
| jitter | ≤ 5 ps | | | model estimate | open: not built |
| ref_spur | ≤ −35 dBc | −66.2 dBc | ss_hot, N = 24 | transistors, settling run (vctrl ripple through the fitted Kvco) | met |
| static_phase_error | ≤ 20 ps | 16.0 ps | ss_hot, −40 °C | transistors, pfdcp bench, 16 seeds | met |
| power | ≤ 13 mW | 0.85 mW | tt, N = 24 | transistors, transistor run | met |
| model_agreement | ≤ 20 % | 15.0 % | ss_hot, N = 24 | model and transistors | met |
| lock_typical | ≤ 50 ps | 1.61 ps | tt, N = 24 | transistors, settling run | met |
| lock_corners | ≤ 50 ps | 5.81 ps | ss_hot, N = 16 | transistors, settling run | met |
| logic_bench | 0 | 0 failures of 371 checks | | RTL in the model | met |
| logic_reset | 0 | 0 unknown outputs | | RTL, Icarus | met |
| logic flow rows | | | | OpenROAD | open: not built |
| relock_fast (stretch) | ≤ 2 us | 1.40 us | ss_hot | model with the controller | met |
| fallback_bandwidth_low, _high (stretch) | 5 to 20 MHz | 8.24 to 32.4 MHz | tt; ff_cold, N = 18, 105 °C, low trip point | model | high row missed |
| fallback_phase_margin (stretch) | ≥ 55° | 39.7° | ss_hot, N = 18, 105 °C, low trip point | model | missed |
| fallback_relock (stretch) | ≤ 4 us | 1.57 us | ss_hot | model with the controller | met |
| range rows with wire load ×2 (stretch) | | 3.858 / 6.362 GHz, 109.7 % | ff_cold, −40 °C; ss_hot, −40 °C | transistors, ring bench | met |
| divider_margin (project) | ≥ 1.0 | 1.3 (top of the tested ladder) | every point | transistors, divider bench | met |
| clock_edge (project) | ≤ 15 ps | 12.4 ps | ss_hot | transistors, clkbuf bench | met |
| temp_hold_margin (project) | ≥ 0 mV | −1112 mV | ff_cold | transistors, ring bench | open: missed at fixed codes |
| fine_step_low, _high (project) | 0.5 to 1.5 fine steps | 0.921 to 1.148 | ff_cold, −40 °C | transistors, ring bench | met |
| the same with wire load ×2 (project) | 0.5 to 1.5 fine steps | 0.922 to 1.143 | ff_cold, −40 °C | transistors, ring bench | met |
| window_top_room (project) | ≥ 25 mV | 99.5 mV | tt, −40 °C | transistors, ring bench | met |
| window_bottom_room (project) | ≥ 25 mV | 271 mV | ss_hot, −40 °C | transistors, ring bench | met |
| window_step_room (project) | ≥ 0 mV | 11.9 mV | ss_hot, −40 °C | transistors, ring bench | met |
| loop_count, loop_correction (project) | 0 | 0 | every point | transistors, transistor run | met |
| pump_charge (project) | ≤ 10 % | 7.52 % | ff_cold, 105 °C | transistors, pfdcp bench | met |
| pump_range (project) | ≤ 10 % | 1.49 % | ff_cold, 105 °C | transistors, pfdcp bench | met |
| ramp_relock (project) | ≤ 4 us | 1.40 us | ss_hot, −40 to 105 °C | model with the controller | met |
| ramp_period (project) | ≥ 166.667 ps | 166.627 ps | tt, −40 to 105 °C | model with the controller | open: missed at every corner, from the pump's ripple in steady tracking |
| clkgate_min_pulse, clkgate_count, clkgate_off (project) | ≥ 45 %, 0, ≤ 10 % | 49.05 %, 0, 0.12 % | ss_hot, 105 °C; every point; ff_cold | transistors, clkgate bench | met |
| vwin_offset, vwin_hysteresis (project) | ≤ 8 mV, ≥ 5 mV | 7.25 mV, 8.41 mV | ss_hot, 105 °C | transistors, vwin bench, 16 seeds | met |
| vwin_response, vwin_kickback (project) | ≤ 50 ns, ≤ 0.5 mV | 40.3 ns, 0.028 mV | ss_hot, 105 °C; ff_cold, −40 °C | transistors, vwin bench | met |
| vwin_load (project) | ≤ 5 fF | 5.32 fF | ff_cold, 105 °C | transistors, vwin bench | open: missed at ff_cold and 105 °C alone |

The loop bench makes the controller's last search decision from its own ring runs: at tt it runs
(34, 1) with KVCO 0 at N = 24 (Kvco/N 43.7 MHz/V, lock voltage 0.350 V), and at ss_hot (16, 1)
with KVCO 0 (53.7 MHz/V, 0.323 V). The model's own search ends a third of a band lower, at fine 0,
at both, so the agreement there is 11.9 and 15.0 %, against 1.8 % at tt and N = 16 where both end
at (60, 2); it is 7.6 % and 1.4 % at ff_cold and 14.8 % at ss_hot and N = 16. The reference spur is an estimate from the ripple on vctrl in the settling run
(sideband = Kvco A / 2 fref), not a spectrum of the transistor ring. No jitter figure is given,
because the jitter budget is not built.

In the model at tt the cold start calibrates all five ratios and picks KVCO 2, 1, 1, 0, 0 for
N = 16 to 24. Relock takes 1.26 us at tt, 1.40 us at ss_hot and 1.22 us at ff_cold. The search
after a ratio change starts at the new ratio's stored code moved by the running loop's drift, and
ends with two decisions at the fine tap. An equal ratio write after a 25 mV supply step searches
once and relocks in 1.41 to 1.53 us. With calibration forced to fail high, every ratio runs with
all segments on and the pump at 3/4 or 1/2 current and relocks within 1.57 us. After a
calibration at one temperature end and a ramp to the other with tracking in thirds, the loop
holds lock over the ramp and relocks in 1.40 us at most (ss_hot, heating). The logic bench runs the shipped controller around
the model through 371 checks, each named after the review finding it covers.

The open rows stand in `signoff/pending` with their reasons. In short:

- The bandwidth and margin rows are met at every lock voltage and at ff_cold, but not at the
  window's outer trip points at tt and ss_hot, which lie 14 mV outside the thresholds, the window
  comparators' furthest measured trip. The model's ring follows the ring bench's slope there
  (within 8 % at tt and 13 % at ss_hot in the run of 5912275), and what is left is the ring's own spread of
  gain: the loop's bandwidth falls 3.4 to 5.4 times from the low trip point to the high one,
  more than the factor of 4 the two rows allow. Three attempts are recorded (design failure
  notes): the third, the pump at 1/2 below vdd/2 and 3/4 above it by a zone comparator, met the
  three rows on the model at ss_hot (5.34 to 19.73 MHz, 56.2 deg), but the pump at 1/2 gave a
  static phase error of 31.7 ps at ss_hot and −40 °C against the 20 ps limit, so it is not
  merged; it needs a pump whose fixed charge errors at half current are about half of today's.
  The fallback stretch rows miss likewise.
- The shortest tile period while clk_en is high during the temperature ramps is 0.01 to 0.02 %
  short of the 6.0 GHz period at every corner (ramp_period). The catch-up after a tracking step
  now ends before clk_en rises; what is left is the pump's ripple while the loop follows the
  drifting ring between steps, which no gate can remove.
- The detector's reset pulse is 26.2 ps at ff_cold and −40 °C, under the 30 ps of its budget,
  and the hold settles in 49.6 ns at ss_hot, over its 40 ns. The static phase error is met at
  every corner (16.0 ps at most), because the narrow window keeps vctrl nearer vdd/2, where the
  pump's up and down currents match better.
- The window comparators' input load is 5.32 fF at ff_cold and 105 °C, over its 5 fF; a shorter
  input pair would cost offset, which is already 7.25 of its 8 mV at ss_hot.
- The ring moves about 20 % between −40 and 105 °C at fixed codes (the temp_hold_margin row); the
  controller follows it by steps of a third of a band in lock.
- The whole CI run took 58.9 minutes on 8 cores (clean-clone run of 5918c63), within the 60 it
  must stay within; the CI run of 55eb610 took 3561 s (59.4 minutes) when it landed.

The plots are `plots/tuning_tt.png` (tuning curves at tt, made by `plots/tuning.py`) and
`plots/lock_tt.png` (the lock transient and the 100 ps step response of model and settling run at
tt and N = 24 from the sign-off of ce71ce9, made by `plots/lock.py`; it has not been made again).

## Benches and CPU

CPU seconds of each bench point in the same run, on 8 cores. The whole run took 58.9 minutes of
wall time and 426 CPU minutes, within the 60 minutes CI must stay within, of which the logic fault
took 3.8 (227 s). The loop bench runs its transistor run in a second process beside the model's
fit and the settling run. Signoff runs the logic bench twice (once more for
the logic fault). The logic bench runs its 45 model runs in 8 worker processes and the model
bench its independent runs in 4 (`TINTRIM_JOBS` sets either count); every ngspice run keeps one
thread. The oscillator's OSDI and the controller's d_cosim library are built once for each set
of sources in `build/model-cache` and shared by every bench (`make model-build`).

| bench | points | CPU a point |
|---|---|---|
| ring | 15 (3 corners × −40 and 105 °C × wire ×1 and ×2, and the drift row at each corner) | 399 to 551 s at wire ×1, 260 to 418 s at ×2; 89 to 115 s for the drift row |
| pfdcp | 6 (3 corners × −40 and 105 °C) | 390 to 444 s |
| divider | 6 (3 corners × −40 and 105 °C) | 180 to 197 s |
| clkbuf | 3 | 2.5 to 3.0 s |
| clkgate | 6 (3 corners × −40 and 105 °C) | 36 to 87 s (this run also ran the three corners without a temperature, for a row that lacked its temperature list) |
| vwin | 6 (3 corners × −40 and 105 °C) | 38 to 75 s |
| loop | 6 (3 corners × N = 16 and 24) | 1511 to 1855 s: fit 220 to 313, settling run 530 to 606, pre-run 89 to 137, transistor run 627 to 788 |
| model | 3 | 1338 to 1563 s: block measurements 533 to 755, cold start 178 to 180, relock 45 to 47, fallback 72 to 79, each ramp 247 to 268 |
| logic | 1, and once more for the logic fault | 1242 s (longest case 203 s) |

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
| `make test` | pytest on the measurement code, the RTL checks and the model, beside `signoff run signoff/tintrim.toml` whole |
| `make ring` (`pfdcp`, `divider`, `clkbuf`, `linear`, `loop`, `model`, `logic`) | one bench at `CORNER=tt` (or `ss_hot`, `ff_cold`) |
| `make logic-boundaries` | the gain calibration one count either side of each code boundary, through the model (about 11 CPU minutes, in 8 worker processes) |
| `make ratio-sweep` | the closed loop at tt for N = 16, 18, 20, 22 and 24, two points at once (about 15 CPU minutes a point); writes `doc/ratio_sweep.txt` |
| `make wire-loop` | the closed loop at tt and N = 24 with every wire load doubled; writes its record beside the sweep's |
| `make crossings` | each block's short bench at the four corner crossings, three at once (about 10 CPU minutes a crossing); writes `doc/crossings.csv` |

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
