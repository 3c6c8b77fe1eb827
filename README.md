# tintrim

tintrim is the per-tile clock PLL of a many-core accelerator. It makes 4.0 to 6.0 GHz in 500 MHz
steps (N = 16, 18, 20, 22, 24) from a 250 MHz reference, on ASAP7 FinFETs at 0.7 V ±5 % and −40 to
105 °C. The design is pre-layout, on the kit's predictive models. The power manager rewrites the
divide ratio on every voltage and frequency change, so the loop is built around fast, steady relock.

The oscillator is a three-stage inverter ring that we tune the way a digitally controlled LC
oscillator is tuned. A binary-weighted 7-bit switched-capacitor bank (FTRIM) on each ring node sets
the band, and a 3-bit array of switchable MOS varactor segments (KVCO) on the tuning node sets the
gain, so that the loop gain Kvco/N can be held near one value across ratios and corners.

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

The band search holds vctrl at vdd/2 with the pump off and runs a binary search of FTRIM, counting
divider edges against the reference, as in the automatic band switching of Yasunaga et al. ("A Fully
Integrated PLL Frequency Synthesizer LSI for Mobile Communication System", section III.A). The gain
calibration then measures the frequency step for a known vctrl step at KVCO 7 and stores, per ratio,
the KVCO code whose Kvco/N is nearest 44 MHz/V. On a ratio change the stored code is loaded and the
search runs, so the loop gain, and with it relock, stays nearly the same at every ratio and corner.

The controller `tintrim_ctrl` (`rtl/`) does all of this on the reference clock. At cold start it
calibrates the five ratios in about 88 us; after that a ratio write searches (1.0 us when no
one-band step is needed) and releases the loop, which settles to 100 ppm and 50 ps within about
0.5 us. In lock, a window comparator on C1's top plate lets the controller step FTRIM one code at
a time as the tile heats or cools, with the tile clock gated around each step. The register map
and the sequences are in the datasheet (`doc/datasheet.rst`).

The loop itself is a tristate PFD, a current-steering pump of 45 uA with a replica amplifier that
holds the dummy node at vctrl, and a second-order filter (22 kOhm, 5.2 pF, 130 fF) with hold switches
and a 14-resistor ladder for the search and calibration voltages. The pump's reference current is
(vdd/14)/Rb, with Rb of the filter's resistor kind, so Icp R follows only vdd. A TSPC divide-by-2 and
three 2/3 cells divide by N = 2 (8 + m).

## Results

Every figure below is from one clean-clone run of `.ci/run` at commit 5501837 on this machine
(empty HOME, `make test`, which ran pytest and `signoff run signoff/tintrim.toml`; its last line
was `SIGNOFF OPEN`). Rows marked transistors are schematics, pre-layout; rows marked model come from
the behavioural loop fitted to transistor benches at the same corner. The closed loop uses the
specification's two-run form, because the whole transistor loop needs about 12 CPU seconds a
nanosecond at a 2 ps step:

- the settling run: transistor detector, pump, bias and filter, with the ring and dividers as
  the model's Verilog-A oscillator, fitted at that corner to the ring at the loop's codes over five
  vctrl points; it starts from the preset codes and lock voltage with the reference 100 ps early,
  lock is judged over the 25 reference cycles before 0.43 us, and then the reference steps 100 ps
  late and the response runs on for 100 cycles;
- the transistor run: the whole `pll` deck, started near lock with the reference early, for ten
  reference cycles, which must show exactly N ring periods in every divider period and a phase
  error that moves towards zero;
- the model: the same Verilog-A oscillator with the measured pump, detector, divider latency,
  filter and hold, and the shipped controller through d_cosim, given the same 100 ps step after
  it has locked; `agree_pct` compares the two responses, each from its own pre-step phase.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 3.884 GHz | ff_cold, −40 °C | transistors, ring bench | met |
| range_high | ≥ 6.0 GHz | 6.252 GHz | tt, −40 °C | transistors, ring bench | met |
| band_overlap | ≥ 25 % | 34.4 % | ss_hot, −40 °C | transistors, ring bench | met |
| bandwidth_low | ≥ 5 MHz | 7.83 MHz | ss_hot and ff_cold | model | met |
| bandwidth_high | ≤ 20 MHz | 14.95 MHz | tt | model | met |
| phase_margin | ≥ 55° | 58.8° | ff_cold | model | met |
| relock | ≤ 4 us | 1.82 us | ss_hot, 24 → 16 | model with the controller | met |
| jitter | ≤ 5 ps | | | model estimate | open: not built |
| ref_spur | ≤ −35 dBc | −67.6 dBc where measured | ss_hot, N = 24 | transistors, settling run (vctrl ripple through the fitted Kvco) | open: no value at ff_cold |
| static_phase_error | ≤ 20 ps | 17.3 ps at 105 °C | ss_hot, 105 °C | transistors, pfdcp bench, 16 seeds | open: no value at −40 °C |
| power | ≤ 13 mW | 1.16 mW | tt, N = 24 | transistors, transistor run | met |
| model_agreement | ≤ 20 % | 4.26 % where measured | ss_hot, N = 24 | model and transistors | open: no value at ff_cold |
| lock_typical | ≤ 50 ps | 1.83 ps | tt, N = 24 | transistors, settling run | met |
| lock_corners | ≤ 50 ps | 8.7 ps where measured | ss_hot, N = 24 | transistors, settling run | open: no value at ff_cold |
| logic_bench | 0 | 0 failures of 236 checks | | RTL in the model | met |
| logic_reset | 0 | 0 unknown outputs | | RTL, Icarus | met |
| logic flow rows | | | | OpenROAD | open: not built |
| relock_fast (stretch) | ≤ 2 us | 1.82 us | ss_hot | model with the controller | met |
| fallback_bandwidth_low, _high (stretch) | 5 to 20 MHz | 9.51 to 18.0 MHz | tt, ss_hot | model | met |
| fallback_phase_margin (stretch) | ≥ 55° | 54.7° | ss_hot | model | missed |
| fallback_relock (stretch) | ≤ 4 us | 3.03 us | ss_hot | model with the controller | met |
| range rows with wire load ×2 (stretch) | | 3.899 / 6.249 GHz, 26.2 % | ff_cold and ss_hot, −40 °C | transistors, ring bench | met |
| divider_margin (project) | ≥ 1.0 | 1.3 (top of the tested ladder) | every point | transistors, divider bench | met |
| clock_edge (project) | ≤ 15 ps | 12.4 ps | ss_hot | transistors, clkbuf bench | met |
| temp_hold_margin (project) | ≥ 0 mV | −1013 mV | ff_cold | transistors, ring bench | open: missed at fixed codes |
| loop_count, loop_correction (project) | 0 | 0 | tt, ss_hot | transistors, transistor run | open: no value at ff_cold |
| pump_charge (project) | ≤ 10 % | 9.6 % at 105 °C | tt, 105 °C | transistors, pfdcp bench | open: no value at −40 °C |
| ramp_relock (project) | ≤ 4 us | no relock in 5 us | tt | model with the controller | open: missed; no value at ss_hot and ff_cold |

The codes the loop bench chose at tt are FTRIM 25, KVCO 1 at N = 24 (Kvco/N 44.8 MHz/V, lock
voltage 0.346 V) and FTRIM 54, KVCO 3 at N = 16 (43.1 MHz/V, 0.355 V), the same as the
controller's cold start in the model. The model and the settling run agree within 1.9 to 2.0 %
at tt and 3.1 to 4.3 % at ss_hot. After the pump's start-up was fixed, the settling run at tt and
N = 24 undershoots to −18 ps after a 156 ps start error, where its linear loop gives −21 ps. The
reference spur is an estimate from the ripple on vctrl in the settling run (sideband = Kvco A /
2 fref), not a spectrum of the transistor ring. No jitter figure is given, because the jitter
budget is not built.

In the model at tt the cold start calibrates all five ratios in 88 us and picks KVCO 3, 2, 2, 1, 1
for N = 16 to 24. Relock takes 1.45 us at tt (1.43 us for 16 → 24, 1.26 us back), about 1.0 us of
it the search. An equal ratio write after a 25 mV supply step searches once and relocks in 1.72 us.
With calibration forced to fail high, every ratio runs with all segments on and the pump at 3/4 or
1/2 current, at 9.5 to 18 MHz and at least 54.7°. The logic bench runs the shipped controller
around the model through 236 checks, each named after the review finding it covers; the gain
calibration at each code boundary is also checked on the RTL alone in pytest and through the model
by `make logic-boundaries` (0 failures of 56 checks, 698 CPU s, run at commit bfca1eb).

The open rows stand in `signoff/pending` with their reasons. In short:

- At −40 °C the pfdcp bench stops with "timestep too small" at every corner (at ss_hot since the
  pump's start-up fix; it gave 38 ps there before), and at ff_cold the loop bench's settling run
  stops in every setting it tries. These stalls are the next thing to find.
- After calibration at −40 °C and a ramp to 105 °C with tracking, the model's relock at the hot end
  picks a band that the fitted ring cannot bring to 6.0 GHz at KVCO 0, so it does not relock. At
  ss_hot and ff_cold the ramp run stops in the co-simulation near the end of the ramp
  ("XSPICE time is behind vtime"): at ff_cold ngspice aborts by itself, and at ss_hot it repeated
  the message without end, so in this run both ss_hot ramp runs were ended from outside after
  they hung. Commit 35ed800 stops such a run after 20,000 repeats of the message, which the other
  runs of this sign-off never reached (a ramp that finished showed 1784).
- The ring moves about 20 % between −40 and 105 °C at fixed codes (the temp_hold_margin row); the
  controller follows it by FTRIM steps in lock, and during the model's ramp at tt the tile clock
  never ran faster than 166.63 ps while clk_en was high, with 3.5 us gated in all.

The plots are `plots/tuning_tt.png` (tuning curves at tt, made by `plots/tuning.py`) and
`plots/lock_tt.png` (the lock transient and the 100 ps step response of model and settling run at
tt and N = 24 from the run above, made by `plots/lock.py`).

## Benches and CPU

CPU seconds of each bench point in the same run (one core a point, 8 cores). The sign-off took
75 minutes of wall time, 58 for the benches and 17 for the logic fault, and about 25 of them went
to the ss_hot ramp run that hung. It is well over the 30 minutes CI aims at, mostly because of the loop
bench (six points of 20 to 30 CPU minutes), the model bench and the logic bench, which signoff runs
twice (once more for the logic fault).

| bench | points | CPU a point |
|---|---|---|
| ring | 15 (3 corners × −40 and 105 °C × wire ×1 and ×2, and the drift row at each corner) | 90 to 225 s |
| pfdcp | 6 (3 corners × −40 and 105 °C) | 456 to 493 s where it finished |
| divider | 6 (3 corners × −40 and 105 °C) | 325 to 385 s |
| clkbuf | 3 | 2 to 3 s |
| loop | 6 (3 corners × N = 16 and 24) | 1185 to 1453 s where it finished |
| model | 3 | 1377 to 1778 s (ss_hot 3327 s, of which about 1900 s went to two ramp runs that hung in the co-simulation, see below) |
| logic | 1, and once more for the logic fault | 1076 s |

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
| `make logic-boundaries` | the gain calibration one count either side of each code boundary, through the model (about 12 CPU minutes) |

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
