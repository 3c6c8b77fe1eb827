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
 ref 250M ─►┌─────┐ up/dn ┌──────┐ vctrl ┌──────────────────────────┐ ring ┌────────┐
            │ pfd ├──────►│  cp  ├───┬──►│ vco: 3-stage ring        ├──┬──►│ clkbuf ├─► clk (50 fF)
     div ──►└─────┘       └──▲───┘   │   │  capbank 7b FTRIM ×3     │  │   └────────┘
      ▲                 ibias│   ┌───┴──┐│  varbank 3b KVCO ×3      │  │  ┌──────┐ ┌────────────┐
      │                ┌─────┴─┐ │  lf  ││                          │  └─►│ div2 ├►│ divm 8..12 ├─┐
      │                │ bias  ├─┤ hold ││                          │     └──────┘ └────────────┘ │
      │                └───────┘ └──────┘└──────▲────────▲──────────┘                             │
      │                                       FTRIM     KVCO                                      │
      └───────────────────────────────────────────────────────────────────────────────────────────┘
```

## How the loop works

The band search holds vctrl at vdd/2 with the pump off and runs a binary search of FTRIM, counting
divider edges against the reference, as in the automatic band switching of Yasunaga et al. ("A Fully
Integrated PLL Frequency Synthesizer LSI for Mobile Communication System", section III.A). The gain
calibration then measures the frequency step for a known vctrl step at KVCO 7 and stores, per ratio,
the KVCO code whose Kvco/N is nearest 44 MHz/V. On a ratio change the stored code is loaded and the
search runs, so the loop gain, and with it relock, stays nearly the same at every ratio and corner.
The controller that does this in SystemVerilog is the next part to be built; today the benches set
the codes the same way (search at vdd/2, gain measured at KVCO 7).

The loop itself is a tristate PFD, a current-steering pump of 45 uA with a replica amplifier that
holds the dummy node at vctrl, and a second-order filter (22 kOhm, 5.2 pF, 130 fF) with hold switches
and a 14-resistor ladder for the search and calibration voltages. The pump's reference current is
(vdd/14)/Rb, with Rb of the filter's resistor kind, so Icp R follows only vdd. A TSPC divide-by-2 and
three 2/3 cells divide by N = 2 (8 + m).

## Results

Every figure below is from the CI run of commit c411c6c (`make test` in a clean clone, which
ran `signoff run signoff/tintrim.toml`; its last line was `SIGNOFF OPEN`). A second such run, of
commit 5574146, gave the same figures. All are transistors,
schematic (pre-layout), unless the row says otherwise. The closed loop uses the specification's
two-run form, because the whole transistor loop needs about 12 CPU seconds a nanosecond at a 2 ps
step, so the 0.4 us it takes to settle would cost about 80 CPU minutes a point:

- the settling run: transistor detector, pump, bias and filter, with the oscillator and dividers
  as a behavioural source (`model/osc_div.sp`) fitted to the ring at that corner over five vctrl
  points at the chosen codes; it starts from the preset codes and lock voltage with the reference
  100 ps early, and lock is judged over the last 25 of its reference cycles;
- the transistor run: the whole `pll` deck, started near lock with the reference early, for ten
  reference cycles, which must show exactly N ring periods in every divider period and a phase
  error that moves towards zero.

| row | limit | worst figure | where | run | status |
|---|---|---|---|---|---|
| range_low | ≤ 4.0 GHz | 3.884 GHz | ff_cold, −40 °C | ring bench | met |
| range_high | ≥ 6.0 GHz | 6.252 GHz | tt, −40 °C | ring bench | met |
| band_overlap | ≥ 25 % | 34.4 % | ss_hot, −40 °C | ring bench | met |
| lock_typical | ≤ 50 ps | 0.94 ps | tt, N = 24 | loop, settling run | met |
| lock_corners | ≤ 50 ps | 7.4 ps where measured | ss_hot, N = 24 | loop, settling run | open: no value at ff_cold |
| power | ≤ 13 mW | 1.15 mW | tt, N = 24 | loop, transistor run | met |
| ref_spur | ≤ −35 dBc | −70.3 dBc where measured | ss_hot, N = 24 | loop, settling run (vctrl ripple through the fitted Kvco) | open: no value at ff_cold |
| static_phase_error | ≤ 20 ps | 38.0 ps | ss_hot, −40 °C | pfdcp bench, 16 seeds | open: missed; no value at tt and ff_cold, −40 °C |
| model_agreement, bandwidth, phase_margin, relock, jitter | | | | model bench | open: not built |
| logic rows | | | | logic bench and flow | open: not built |
| range rows with wire load ×2 (stretch) | | 3.899 / 6.249 GHz, 26.2 % | ff_cold and ss_hot, −40 °C | ring bench | met |
| divider_margin (project) | ≥ 1.0 | 1.3 (top of the tested ladder) | every point | divider bench | met |
| clock_edge (project) | ≤ 15 ps | 12.4 ps | ss_hot | clkbuf bench | met |
| temp_hold_margin (project) | ≥ 0 mV | −1013 mV | ff_cold | ring bench | open: missed |
| loop_count, loop_correction (project) | 0 | 0 | tt, ss_hot | loop, transistor run | open: no value at ff_cold |

At tt the loop bench chose FTRIM 25, KVCO 1 at N = 24 (Kvco/N 44.8 MHz/V, lock voltage 0.346 V)
and FTRIM 54, KVCO 3 at N = 16 (43.1 MHz/V, 0.355 V). In the ten-cycle transistor run at tt and
N = 24 the phase error fell by 60 ps and every divider period held 24 ring periods. The reference
spur is an estimate from the ripple on vctrl in the settling run (sideband = Kvco A / 2 fref); it
is not a spectrum of the transistor ring. No jitter figure is given: the jitter budget is not built.

The open rows stand in `signoff/pending` with their reasons. In short:

- At ff_cold the settling run stops with "timestep too small" in the detector and pump, in all four
  settings it tries. The BSIM-CMG devices' gate-tunnelling currents come out in steps of about
  0.1 pA, so a node held by leakage alone has no stable solution; the same stalls end the pfdcp
  bench at tt and ff_cold at −40 °C.
- The static phase error at ss_hot and −40 °C is 38 ps, almost all of it from the pump's up/down
  current match under mismatch (the path skew is 2.9 ps).
- At fixed codes the ring moves about 20 % between −40 and 105 °C, so a loop locked cold cannot
  follow the tile as it heats without a new search. The logic must step FTRIM in lock.

The plots are `plots/tuning_tt.png` (tuning curves at tt, made by `plots/tuning.py`),
`plots/lock_tt.png` (the lock transient at tt and N = 24 from the run above, made by
`plots/lock.py`) and `plots/lock_behav.png` (the behavioural loop of `model/`, made by
`model/run_behav.py --plot`).

## Benches and CPU

CPU seconds of each bench point in the same run (one core a point, 8 cores; the sign-off took
26 minutes of wall time after 1 minute of set-up).

| bench | points | CPU a point |
|---|---|---|
| ring | 15 (3 corners × −40 and 105 °C × wire ×1 and ×2, and the drift row at each corner) | 113 to 223 s |
| pfdcp | 6 (3 corners × −40 and 105 °C) | 283 to 336 s where it finished |
| divider | 6 (3 corners × −40 and 105 °C) | 397 to 459 s |
| clkbuf | 3 | 4 s |
| loop | 6 (3 corners × N = 16 and 24) | 955 to 1174 s where it finished |

## Using it

The project needs `signoff`, the machine's sign-off command: it runs every bench at the typical,
slow and fast corners and holds each figure to the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list
(`signoff/pending`), which CI prints. It also needs ngspice with OSDI, the ASAP7 kit under
`$PDK_ROOT`, and Python 3 with the packages in `requirements.txt` (installed into `build/venv` by
`make setup`).

| command | what it does |
|---|---|
| `make` | the typical-corner transistor loop at N = 24, then the plots |
| `make test` | pytest on the measurement code, then `signoff run signoff/tintrim.toml` whole |
| `make ring` (`pfdcp`, `divider`, `clkbuf`, `loop`) | one bench at `CORNER=tt` (or `ss_hot`, `ff_cold`) |
| `make behav` | the behavioural loop of `model/`, the seed of the model |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: leaves `pfd`, `cp`, `lf`, `bias`, `ring_inv`, `capbank`, `varbank`, `div2`, `div23`, `clkbuf`; parents `vco`, `divm`, `pll` |
| `benches/` | command benches that signoff runs at each corner; each prints `name = number` figures and its CPU seconds |
| `tintrim/` | the Python behind the benches: ngspice runs, waveform measurements, ring sweeps, detector and pump arithmetic |
| `model/` | behavioural loop, fitted oscillator and divider, linear loop analysis |
| `signoff/` | `tintrim.toml` (cells, benches, the project's own rows), the locked `tintrim.limits.toml`, and `pending` |
| `doc/` | design review table, design failures, datasheet |
| `plots/` | the plots and their generators |
| `tests/` | pytest, with inputs we wrote in `tests/cases/` |
