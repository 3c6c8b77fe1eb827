# tintrim

tintrim is the per-tile clock PLL of a many-core accelerator. It makes 4.0 to 6.0 GHz in 500 MHz
steps (N = 16, 18, 20, 22, 24) from a 250 MHz reference, on ASAP7 FinFETs at 0.7 V ±5 % and −40 to
105 °C. The design is pre-layout, on the kit's predictive models. The power manager rewrites the
divide ratio on every voltage and frequency change, so the loop is built around fast, steady relock.

The design is judged by `signoff`, the machine's sign-off command (`signoff run
signoff/tintrim.toml`), whose last line decides: only `SIGNOFF PASS` is signed off. Today it ends
`SIGNOFF OPEN`, with every row that is not met on the pending list (`signoff/pending`); the table
under Results gives each row's figure.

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

Every figure below is from one clean-clone run of `.ci/run` at commit 85e93d3 on this machine
(empty HOME, `make test`, which ran pytest beside `signoff run signoff/tintrim.toml`), unless its
row names another run. Its last line was `SIGNOFF OPEN`: every row that failed stands in the
pending list, and all three faults were caught. Rows marked transistors are schematics,
pre-layout; rows marked model come from the behavioural loop fitted to transistor benches at the
same corner. Rows under mismatch (the static phase error, the pump current's seeds and the window
comparators' offset) use the threshold offset that the datasheet states under operating
conditions, over fixed seeds. The closed loop uses the specification's two-run form, because
the whole transistor loop needs about 12 CPU seconds a nanosecond at a 2 ps step:

- the settling run: transistor detector, pump, bias, filter and window comparators, with the ring
  and dividers as the model's Verilog-A oscillator, fitted at that corner to the ring at the
  loop's codes and the two codes either side; it starts from the position at which the model's
  own search ends (which must equal the bench's own code choice, row loop_position) and its lock
  voltage, with the reference 100 ps early, lock is judged over the 25 reference cycles before
  0.43 us, and then the reference steps 100 ps late and the response runs on for 100 cycles; its
  time step is held at 2 ps around every reference and divider edge and at most 100 ps between
  them (reltol 1e-3);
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
| range_low | ≤ 4.0 GHz | 3.869 GHz | ff_cold, −40 °C | transistors, ring bench (each band one FTRIM code at fine 0, vctrl over vdd/2 ± 0.15 V) | met |
| range_high | ≥ 6.0 GHz | 6.350 GHz | ff_cold, −40 °C | transistors, ring bench (each band one FTRIM code at fine 0, vctrl over vdd/2 ± 0.15 V) | met |
| band_overlap | ≥ 25 % | 124.2 % | ss_hot, 105 °C | transistors, ring bench (each band one FTRIM code at fine 0, vctrl over vdd/2 ± 0.15 V; over the tracking window, vdd/2 ± vdd/14, adjacent bands do not meet at ss_hot, and the fine positions cover the gaps) | met |
| bandwidth_low | ≥ 5 MHz | 3.23 MHz | ss_hot, N = 24, −40 °C, high trip point | model | open: missed at ss_hot and tt (4.57 MHz), met at ff_cold (6.13 MHz) |
| bandwidth_high | ≤ 20 MHz | 27.49 MHz | ss_hot, N = 20, 105 °C, low trip point | model | open: missed at ss_hot and tt (20.70 MHz), met at ff_cold (19.56 MHz) |
| phase_margin | ≥ 55° | 50.4° | ss_hot, N = 20, 105 °C, low trip point | model | open: missed at ss_hot, met at tt (59.4°) and ff_cold (55.7°) |
| relock | ≤ 4 us | 1.37 us | ss_hot, 16 → 24 | model with the controller | met |
| jitter | ≤ 5 ps | 4.08 ps | ss_hot, N = 24, 105 °C, high trip point | model estimate from simulated sensitivities and device noise | met (3.46 ps at tt, 3.26 ps at ff_cold) |
| ref_spur | ≤ −35 dBc | −67.8 dBc | ss_hot, N = 24 | transistors, settling run (vctrl ripple through the fitted Kvco) | met |
| static_phase_error | ≤ 20 ps | 16.0 ps | ss_hot, −40 °C | transistors, pfdcp bench, 16 seeds | met |
| power | ≤ 13 mW | 0.85 mW | tt, N = 24 | transistors, transistor run | met |
| model_agreement | ≤ 20 % | 3.51 % | ss_hot, N = 16 | model and transistors | met |
| lock_typical | ≤ 50 ps | 1.91 ps | tt, N = 24 | transistors, settling run | met |
| lock_corners | ≤ 50 ps | 5.35 ps | ss_hot, N = 16 | transistors, settling run | met |
| logic_bench | 0 | 0 failures of 373 checks | | RTL in the model | met |
| logic_reset | 0 | 0 unknown outputs | | RTL, Icarus | met |
| logic flow rows | | | | OpenROAD | open: not built |
| relock_fast (stretch) | ≤ 2 us | 1.37 us | ss_hot | model with the controller | met |
| fallback_bandwidth_low, _high (stretch) | 5 to 20 MHz | 8.24 to 32.4 MHz | tt; ff_cold, N = 18, 105 °C, low trip point | model | high row missed |
| fallback_phase_margin (stretch) | ≥ 55° | 39.7° | ss_hot, N = 18, 105 °C, low trip point | model | missed |
| fallback_relock (stretch) | ≤ 4 us | 1.55 us | ss_hot | model with the controller | met |
| range rows with wire load ×2 (stretch) | | 3.858 / 6.362 GHz, 109.7 % | ff_cold, −40 °C; ss_hot, −40 °C | transistors, ring bench | met |
| divider_margin (project) | ≥ 1.0 | 1.3 (top of the tested ladder) | every point | transistors, divider bench | met |
| clock_edge (project) | ≤ 15 ps | 12.4 ps | ss_hot | transistors, clkbuf bench | met |
| temp_hold_margin (project) | ≥ 0 mV | −1112 mV | ff_cold | transistors, ring bench | open: missed at fixed codes |
| fine_step_low, _high (project) | 0.5 to 1.5 fine steps | 0.921 to 1.148 | ff_cold, −40 °C | transistors, ring bench | met |
| the same with wire load ×2 (project) | 0.5 to 1.5 fine steps | 0.922 to 1.143 | ff_cold, −40 °C | transistors, ring bench | met |
| window_top_room (project) | ≥ 25 mV | 99.5 mV | tt, −40 °C | transistors, ring bench | met |
| window_bottom_room (project) | ≥ 25 mV | 271 mV | ss_hot | transistors, ring bench | met |
| window_step_room (project) | ≥ 0 mV | 11.9 mV | ss_hot, −40 °C | transistors, ring bench | met |
| loop_count, loop_correction (project) | 0 | 0 | every point | transistors, transistor run | met |
| loop_position (project) | 0 | 0 | every point | the model's search against the loop bench's code choice | met |
| bandwidth_lock_low, _high (project) | 5 to 20 MHz | 9.82 to 13.65 MHz | ss_hot, N = 16 and 24 | transistors, linear bench | met |
| phase_margin_lock (project) | ≥ 55° | 61.2° | ff_cold, N = 16 | transistors, linear bench | met |
| pump_charge (project) | ≤ 10 % | 7.52 % | ff_cold, 105 °C | transistors, pfdcp bench | met |
| pump_range (project) | ≤ 10 % | 1.49 % | ff_cold, 105 °C | transistors, pfdcp bench | met |
| slow_relock (project) | ≤ 4 us | 2.73 us | ss_hot, 16 → 24, N = 24's codes from −40 °C | model with the controller | met |
| ramp_relock (project) | ≤ 4 us | 1.40 us | ss_hot, −40 to 105 °C | model with the controller | met |
| ramp_period (project) | ≥ 166.667 ps | 166.626 ps | tt, −40 to 105 °C | model with the controller | open: out of reach for any locked loop (design review V4) |
| fast_release_cycles, _min (project) | 246 | 246 in all 10 fast starts | | RTL in the model | met |
| clkgate_min_pulse, clkgate_count, clkgate_off (project) | ≥ 45 %, 0, ≤ 10 % | 49.05 %, 0, 0.12 % | ss_hot, 105 °C; every point; ff_cold | transistors, clkgate bench | met |
| vwin_offset, vwin_hysteresis (project) | ≤ 8 mV, ≥ 5 mV | 7.25 mV, 8.41 mV | ss_hot, 105 °C | transistors, vwin bench, 16 seeds | met |
| vwin_response, vwin_kickback (project) | ≤ 50 ns, ≤ 0.5 mV | 40.3 ns, 0.028 mV | ss_hot, 105 °C; ff_cold, −40 °C | transistors, vwin bench | met |
| vwin_load (project) | ≤ 5 fF | 5.32 fF | ff_cold, 105 °C | transistors, vwin bench | open: missed at ff_cold and 105 °C alone |

The loop bench makes the controller's search decisions from its own ring runs by the
controller's own counts: a window reads fast when it gives W divider edges in W reference
cycles after a restart, with the divider's restart latency measured at the bench's N (265 to
394 ps) and the ring's phase at half a period. At N = 24 it runs (34, 0) with KVCO 0 at tt
(lock voltage 0.319 V), (16, 1) at ss_hot and (65, 2) at ff_cold. The model's ring is fitted with
the flip's two bands weighted at the fine tap, its own search ends at the same position at every
loop point, and the settling run takes that position, so the agreement compares one loop:
1.52 to 3.51 %. Where the ring's frequency lies within the spread of its phase at the restart
from the count's edge (fine_margin_ppm, 30 ppm at tt and N = 16), the count could go either way
in silicon as well. The reference spur is an estimate from the ripple on vctrl in the settling
run (sideband = Kvco A / 2 fref), not a spectrum of the transistor ring.

The jitter is a model estimate from simulated sensitivities and device noise, made by the model
bench at N = 24 at the position of its own search: the ring's impulse sensitivity from 24 charge
kicks in one transient at 200 steps a cycle, `.noise` with the ring's nodes held at 16 points of
the cycle, the pump's `.noise` scaled by the share of each reference period in which it
conducts, the filter resistor's 4kTR and a −150 dBc/Hz reference floor, each through the linear
loop at that corner, integrated from 10 kHz to 125 MHz. The worst point is always the high trip
point, where the bandwidth is lowest: 3.46 ps at tt (ring 3.45, pump 0.15, resistor 0.18,
reference 0.08 ps), 4.08 ps at ss_hot and 3.26 ps at ff_cold; at the lock voltage it is 2.30 to
2.59 ps. The ring's stages alone give 2.25, 3.66 and 1.19 ps. The rest is the bias block's noise,
which the header mirrors 200 times onto the ring's supply with no filter on its gate; a low-pass
there would leave the stages' own share. The plot of phase noise by source at tt is
`plots/phase_noise_tt.png`.

In the model at tt the cold start calibrates all five ratios and picks KVCO 2, 1, 1, 0, 0 for
N = 16 to 24. Relock takes 1.26 us at tt, 1.37 us at ss_hot and 1.22 us at ff_cold. The search
after a ratio change starts at the new ratio's stored code moved by the running loop's drift, and
ends with two decisions at the fine tap. An equal ratio write after a 25 mV supply step searches
once and relocks in 1.40 to 1.59 us. With N = 24's codes restored from a calibration at the far
temperature end (8, 9 and 18 bands off at tt, ss_hot and ff_cold), the fast start's four steps
find no flip and the binary search runs: the release comes 547 to 585 reference cycles after
the write, and relock takes 2.48 us at tt, 2.73 us at ss_hot and 2.49 us at ff_cold. With
calibration forced to fail high, every ratio runs with all segments on and the pump at 3/4 or
1/2 current and relocks within 1.55 us. After a calibration at one temperature end and a ramp
to the other with tracking in thirds, the loop holds lock over the ramp and relocks in 1.40 us
at most (ss_hot, heating). The logic bench runs the shipped controller around the model through
373 checks, each named after the review finding it covers; every fast start in it releases the
loop 246 reference cycles after the edge that takes the write.

The open rows stand in `signoff/pending` with their reasons. In short:

- The bandwidth and margin rows are met at every lock voltage (the linear bench's rows, 9.82 to
  13.65 MHz and 61.2° at least) and at ff_cold, but not at the window's outer trip points at tt
  and ss_hot, which lie 14 mV outside the thresholds, the window comparators' furthest measured
  trip. The loop's bandwidth falls 3.4 to 5.4 times from the low trip point to the high one, more
  than the factor of 4 the two rows allow, because the window sits on the steepest flank of the
  tuning curve (design review V6). Three attempts are recorded (design failure notes); the next
  one, which moves the window to the flat top of the slope, waits until the specification stands.
  The fallback stretch rows miss likewise.
- The shortest tile period while clk_en is high during the temperature ramps is 0.02 % short of
  the 6.0 GHz period at every corner (ramp_period). The row's limit is the locked loop's mean
  period, so any ripple on vctrl makes some periods shorter, and no locked loop can meet it.
- The detector's reset pulse is 26.2 ps at ff_cold and −40 °C, under the 30 ps of its budget,
  the hold settles in 49.6 ns at ss_hot, over its 40 ns, and the static phase error of 16.0 ps
  at ss_hot and −40 °C is over its 15 ps budget, though within the specification's 20 ps
  (clean-clone run of 65d15a1). The ring's share of the jitter (3.25 to 4.07 ps) is over its
  1.2 ps budget, from the bias block's noise. These budgets stand in the pending list.
- The window comparators' input load is 5.32 fF at ff_cold and 105 °C, over its 5 fF; a shorter
  input pair would cost offset, which is already 7.25 of its 8 mV at ss_hot.
- The ring moves about 20 % between −40 and 105 °C at fixed codes (the temp_hold_margin row); the
  controller follows it by steps of a third of a band in lock.
- The whole CI run took 34.7 minutes on 8 cores (clean-clone run of 85e93d3), within the 60 it
  must stay within. A second clean-clone run at 65d15a1, after the window comparator bench's
  wrdata change and the sweep records, gave the same figures at every row, SIGNOFF OPEN and all
  three faults caught, in 31.9 minutes (1916 s).

The plots are `plots/tuning_tt.png` (tuning curves at tt, made by `plots/tuning.py`),
`plots/phase_noise_tt.png` (phase noise by source at tt and N = 24 from the model bench's run at
cb5c8c7, whose jitter figures equal those of the run above, made by `plots/phase_noise.py`) and
`plots/lock_tt.png` (the lock transient and the 100 ps step response of model and settling run at
tt and N = 24 from the sign-off of ce71ce9, made by `plots/lock.py`; it has not been made again).

## Runs outside CI

These runs are make targets, run once and recorded with the commit they ran at, failures too.

The five-ratio sweep (`make ratio-sweep` at 5c674a8, `doc/ratio_sweep.txt`) runs the closed loop
at tt for every ratio. Every loop row is met at every ratio, but the model's position at N = 20:

| N | lock_ps | agree_pct | spur_dbc | count errors | wrong sign | power (mW) | position, bench (model) | CPU s |
|---|---|---|---|---|---|---|---|---|
| 16 | 2.72 | 1.55 | −73.2 | 0 | 0 | 0.74 | 60/1 (60/1) | 765 |
| 18 | 2.25 | 1.64 | −73.1 | 0 | 0 | 0.77 | 52/0 (52/0) | 782 |
| 20 | 2.38 | 1.82 | −72.6 | 0 | 0 | 0.79 | 45/0 (49/2) | 772 |
| 22 | 2.03 | 2.09 | −73.1 | 0 | 0 | 0.82 | 39/1 (39/1) | 777 |
| 24 | 1.91 | 1.60 | −72.6 | 0 | 0 | 0.85 | 34/0 (34/0) | 789 |

At N = 20 the model's own search ends at (49, 2), 14 fine steps from the bench's (45, 0), so
loop_position misses there (it is a CI row at N = 16 and 24 alone); the settling run follows the
model's position, where the fitted ring locks too, so the agreement still compares one loop. It
stands in the pending list (ratio-sweep-position). Before the code choice was mended (design
review V1), the sweep at 443dadb ended both at (45, 0) at N = 20, and a fine step apart at
N = 22 and 24 (agreement 11.0 and 11.9 %). The loop bench measures the divider's restart
latency at its own N alone; the first sweep found that N = 18 and 22 counted N − 1 in the first
period after a release that fell at a clock edge, and the deck now phases each ratio's clock so
that the release falls between edges (design failure notes: divider restart at N = 18 and 22).

With every wire load doubled (`make wire-loop` at 5c674a8, `doc/wire_loop.txt`) the loop at tt
and N = 24 locks within 2.06 ps, with a spur of −70.9 dBc, no count error, 0.88 mW and an
agreement of 2.47 %, at position (32, 1) in the bench and the model. The ring with its bank and
varactors at wire load ×1 and ×2 at every corner and temperature end is in
`doc/wire_report.rst`, made by `doc/wire_report.py` from the ring bench's logs of the
clean-clone run of 85e93d3.

The corner crossings (`make crossings` at b136278, `doc/crossings.csv`) run each block's short
bench at slow and cold (ss, −40 °C, 0.735 V, R and C 1.2), fast and hot at the low supply
(ff, 105 °C, 0.665 V, R and C 0.8), and passives against transistors (ss at 105 °C and 0.665 V
with R and C 0.8; ff at −40 °C and 0.735 V with R and C 1.2). The ring, detector and pump,
divider, clock buffer and clock gate meet every row at all four. The window comparators miss
their input load at fast and hot (5.33 fF against 5), as at ff_cold and 105 °C, and at ss,
105 °C with R 0.8 they miss their hysteresis (1.80 mV at the worst seed), offset (8.55 mV) and
load (5.33 fF), because the comparators' bias follows the resistor spread through Rb. There the
crossing run stopped on repeated time stamps at the triangle's turn; the bench now writes
15 digits, and these figures are from `signoff sim` of the vwin bench at that crossing at
83e6649. Both misses stand in the pending list (crossings-vwin). At ff, −40 °C with R 1.2 the divider's
margin is 1.0 (the ladder's lowest rung, still met) against 1.3 at every CI point.

## Faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the tree, and it
must turn a passing row into a failing one:

| fault | slip | row that catches it |
|---|---|---|
| `logic_short_windows.patch` | the first plan's short search windows (1, 2, 4, 8 cycles at the top bits) | logic_bench |
| `pump_mirror_ratio.patch` | the pump's reference diode drawn with the replica source's 120 fins instead of 24, so Icp is about 1 × ibias | bandwidth_lock_low (linear bench, every corner) |
| `clkgate_one_flop.patch` | the clock gate's second retiming flop fed from en, as the first is, so en reaches the gate a ring cycle early | clkgate_count (every corner and temperature end) |

The fourth, a slip in the logic's layout flow, comes with the flow, which is not built yet. The
clock gate's latch made transparent on the wrong phase was tried as the second circuit fault
first, and the gate bench caught it at tt alone: at the sweep's 6.6 and 11.6 GHz of ss_hot and
ff_cold the change passes the latch only near the clock's falling edge and cuts no pulse.

## Benches and CPU

CPU seconds of each bench point in the same run, on 8 cores. The whole run took 34.7 minutes of
wall time (2080 s, pytest and the model build included), within the 60 minutes CI must stay
within: the benches took 229 CPU minutes and the sign-off's spec check 1803 s of wall, and the
three faults 241 s of wall after it. The benches are listed longest first in
`signoff/tintrim.toml`, so that the loop and model points start first and the short benches fill
the cores at the end. The clean-clone run of 5918c63, with the ring bench first and fewer
benches, took 58.9 minutes and about twice the CPU a point; which part of the difference comes
from the order and which from the load on the machine was not measured. The loop bench runs its transistor run
in a second process beside the model's fit and the settling run. The logic bench runs its 47
model runs in 8 worker processes and the model bench its independent runs in 4 (`TINTRIM_JOBS`
sets either count); every ngspice run keeps one thread. The oscillator's OSDI and the
controller's d_cosim library are built once for each set of sources in `build/model-cache` and
shared by every bench (`make model-build`).

| bench | points | CPU a point |
|---|---|---|
| loop | 6 (3 corners × N = 16 and 24) | 824 to 924 s: fit 112 to 137 (the divider's latency at the bench's N alone), settling run 284 to 297, pre-run 47 to 73, transistor run 349 to 426, model 3 to 6 |
| model | 3 | 816 to 909 s: block measurements 252 to 353, cold start 83 to 90, relock 24 to 31, slow-path relock 6 to 11, fallback 36 to 40, each ramp 117 to 127, jitter budget 141 to 163 (in the pool beside the ramps) |
| logic | 1 | 503 s (47 runs, 172 s of wall) |
| ring | 15 (3 corners × −40 and 105 °C × wire ×1 and ×2, and the drift row at each corner) | 200 to 294 s at wire ×1, 176 to 272 s at ×2 (the window's rooms and tracking steps now run at ×2 too); 52 to 58 s for the drift row |
| pfdcp | 6 (3 corners × −40 and 105 °C) | 204 to 228 s |
| divider | 6 (3 corners × −40 and 105 °C) | 89 to 106 s |
| linear | 3 | 104 to 125 s (divider 13 to 16, ring 66 to 76, pump 10, varactor load 4 to 11) |
| clkgate | 6 (3 corners × −40 and 105 °C) | 18 to 48 s |
| vwin | 6 (3 corners × −40 and 105 °C) | 23 to 46 s |
| clkbuf | 3 | 1.7 to 1.8 s |
| fault logic_short_windows | the logic bench once | 485 s (108 s of wall, 7 failures) |
| fault pump_mirror_ratio | the linear bench at 3 corners | 96 to 121 s a corner (bandwidth_lock_low 2.38 to 3.23 MHz) |
| fault clkgate_one_flop | the clock gate bench at 6 points | 15 to 39 s a point (clkgate_count 73 to 140) |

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
| `make ratio-sweep` | the closed loop at tt for N = 16, 18, 20, 22 and 24, two points at once (about 800 CPU s a point); writes `doc/ratio_sweep.txt` |
| `make wire-loop` | the closed loop at tt and N = 24 with every wire load doubled; writes its record beside the sweep's |
| `make crossings` | each block's short bench at the four corner crossings, three at once (about 10 CPU minutes a crossing); writes `doc/crossings.csv` |

It also needs OpenVAF, Verilator and Icarus Verilog, which the model and the logic bench use.
CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Repository

| folder | contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: leaves `pfd`, `cp`, `lf`, `bias`, `ring_inv`, `capbank`, `varbank`, `div2`, `div23`, `clkgate`, `clkbuf`, `vwin`; parents `vco`, `divm`, `pll` |
| `rtl/` | the controller `tintrim_ctrl` and its submodules, and its Icarus reset test |
| `benches/` | command benches that signoff runs at each corner; each prints `name = number` figures and its CPU seconds |
| `tintrim/` | the Python behind the benches: ngspice runs, waveform measurements, ring sweeps, detector and pump arithmetic, the model's fit, the agreement measure, the jitter budget, the sweep's record and the logic bench's checks |
| `model/` | the behavioural loop: Verilog-A ring and divider, detector, pump and filter, the controller through d_cosim, and the linear loop |
| `signoff/` | `tintrim.toml` (cells, benches, the project's own rows, the faults), the locked `tintrim.limits.toml`, and `pending` |
| `doc/` | design review table, design failures, datasheet, the wire load report and the crossing, sweep and wire-loop records, each with the script that writes it |
| `plots/` | the plots and their generators |
| `tests/` | pytest, with inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
