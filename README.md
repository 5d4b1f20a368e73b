# tahgm: constant-gm bias generator on SKY130

tahgm is a bias generator for the ADC comparators, clock buffers and link
receivers of an accelerator die. It holds the transconductance of a
consumer's NMOS, matched to its core and biased by one of its outputs, at
gm = 1/R, and it always starts from the zero-current state. It has four
cascoded 10 µA NMOS sink outputs, a bias-ready output and a power-down
pin, and runs from 1.62 to 1.98 V over −40 to 125 °C. It is built from
the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only, as
hand-written SPICE, one block a file in `ip/`.

## Block diagram

```
          vpg vpc vng vnc (core gate lines)
 vdd ──┬──────────────┬──────────────────────────┬───────────────────┐
 pd ───┤ tahgm_core   │ vng,vnc ──► tahgm_startup │                   │
       │ k=4 beta     │ vpc,vnc ◄── hold (st)     │ inj ──► vpg       │
       │ multiplier,  │  sense copy, Schmitt, RC delay, headroom     │
       │ wide-swing   │  replica ──► st, std                          │
       │ cascodes, R  │                           │                   │
       │ iref 10 µA ──┼──► tahgm_filter (Rf ∥ bypass on std, Cf) ──► vngf
       │ icas  2 µA ──┼──► tahgm_mirror: reference (4 units), cascode  │
       └──────────────┘    bias, 4 outputs of 4 units, 2 sense legs    │
                             iout1..iout4 (10 µA sinks)               │
                             isense1,2 ──► tahgm_ready ◄── vpg,vpc,std,pd
                                             └──► ready
```

Top: `ip/tahgm.spice`, `tahgm vdd vss pd iout1 iout2 iout3 iout4 ready`
(wiring only). Leaf blocks: `tahgm_core`, `tahgm_startup`, `tahgm_filter`,
`tahgm_mirror`, `tahgm_ready`.

## Results

All figures are from the **schematic** netlists (with junction areas and
estimated wire loads; no block is drawn yet), from one
`signoff run signoff/tahgm.toml` (the run that `make check` makes). "tt" is
the typical corner (1.8 V, 27 °C); the last column is the worst over tt,
ss (1.62 V, −40 °C, res/cap high), ff (1.98 V, 125 °C, res/cap low) and
the project's own crossing ff_cold (ff, 1.98 V, −40 °C, res/cap high).

| row | limit | tt | worst (where) | bench |
|---|---|---|---|---|
| gm·R of the replica | 0.9–1.1 | 0.996 | 0.980 (ff 125 °C) to 1.016 (ff_cold 125 °C) | gm |
| gm·R spread against tt | ±10 % | | −1.6 % / +2.0 % | gm |
| gm·R, 30 fixed-seed mismatch samples at tt | 0.9–1.1 | | 0.962–1.037 | gm |
| output current | 9.5–10.5 µA | 10.08 µA | (tt only) | gm |
| line, 1.62–1.98 V | < 1 % | 0.15 % | 0.38 % (ff_cold) | line |
| start-up, 1 µs ramp: outputs / ready | < 5 µs | 0.58 / 1.82 µs | 1.05 / 2.40 µs (ss) | startup |
| start-up, 100 µs ramp: outputs / ready | < 5 µs | 0 / 0 µs | 0 / 0 µs at every corner (settled before the supply passes 1.62 V) | startup |
| restart from power-down, then after a 20 ns pd pulse: outputs / ready | < 5 µs | 1.11, 0.81 / 1.76, 1.79 µs | 1.90 / 2.39 µs (ss) | restart |
| released injection device at 125 °C | < 10 nA | 0.021 nA | 0.026 nA (ff_cold) | idle |
| quiescent current, outputs excluded | < 70 µA | 46.8 µA | (tt only) | idle |
| output noise 1 kHz–10 MHz | < 20 nA | 8.4 nA | 10.6 nA (ff) | noise |
| output compliance 0.45–1.62 V | < 1 % | | 0.039 % (ss, the row's only corner) | compliance |
| core loop gain | < 1 | 0.57 | 0.58 (ff) | loopgain |
| model agreement | < 3 % | not built | | model (pending) |
| mismatch, output 2 against 3, 3σ of 30 samples (stretch) | ±2 % | 1.67 % | (tt only) | gm |
| supply rejection at 1 MHz (stretch) | ≥ 30 dB | 25.3 dB | 23.0 dB (ff_cold): missed | psrr |

What is still open, and why, is listed in `signoff/pending`, which CI
prints: the Verilog-A model and its agreement row, the layouts of the
core, start-up, filter and mirror, the datasheet, the model's and the
layout's planted faults, and the missed supply-rejection stretch row. Design failures
met so far, with cause and fix: `docs/design-notes.md`. The design
review's findings (R1–R11) and where each is shown: `docs/review.md`;
the second review's cases: `doc/design_review.rst`.

## Set-up

Needs ngspice, the SKY130 kit in `$PDK_ROOT` (`$PDK_ROOT/sky130A`), Python 3
with numpy and pytest, GNU make, and **signoff**, the project's sign-off
command (`signoff help`). signoff's last line is its verdict, and only
**SIGNOFF PASS** is signed off; while anything stands in `signoff/pending`
the run ends SIGNOFF OPEN at best, as it does now.

    make sim        # the main job at typical: gm, line, idle, loopgain, compliance, psrr (CORNER=tt)
    make check      # the tests (pytest), then signoff run on each configuration in signoff/

More: `make sim CORNER=ss TEMP=-40`, `make startup RAMP=1u` and
`make startup RAMP=100u`, `make restart`, `make noise`, `make mismatch`,
`make test`. Each bench is a plain ngspice deck in `benches/` run through
`signoff sim`, which supplies models, corner and cells; runs land in
`build/signoff/`. CI is `.ci/run`.

## Files

`ip/` blocks and top · `benches/` decks · `tools/` post scripts (gm·R,
start-up timing, noise integration) with their tests in `tests/` ·
`tests/cases/` the project's own test inputs (generated by
`tests/make_cases.py`) · `tests/faults/` planted faults · `signoff/`
`tahgm.toml` (cells, benches, faults, the ff_cold corner),
`tahgm.limits.toml` (the locked limits, copied), `pending` · `docs/`,
`doc/` notes and reviews.
