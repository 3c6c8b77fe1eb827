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

RESULTS_TABLE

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
