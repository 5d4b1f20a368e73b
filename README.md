# tahgm: constant-gm bias generator on SKY130

tahgm is a bias generator for the ADC comparators, clock buffers and link
receivers of an accelerator die. It holds the transconductance of a
consumer's NMOS, matched to its core and biased by one of its outputs, at
gm = 1/R, and it always starts from the zero-current state. It has four
cascoded 10 µA NMOS sink outputs, a bias-ready output and a power-down
pin, and runs from 1.62 to 1.98 V over −40 to 125 °C. It is built from
the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only, as
hand-written SPICE, one block a file in `ip/`; the core, start-up, filter
and mirror are drawn by one klayout.db script (`layout/`), and every row
below is simulated on their extracted netlists.

## Block diagram

```
          vpg vpc vng vnc (core gate lines)
 vdd ──┬──────────────┬──────────────────────────┬───────────────────┐
 pd ───┤ tahgm_core   │ vng,vnc ──► tahgm_startup │                   │
       │ k=4 beta     │ vpc,vnc ◄── hold (st)     │ inj ──► vpg       │
       │ multiplier,  │  sense copy, Schmitt, RC delay (cleared by st │
       │ wide-swing   │  or by the headroom replica), pd ──► st, std  │
       │ cascodes, R, │                           │                   │
       │ vdd─C─n2     │                           │                   │
       │ iref 10 µA ──┼──► tahgm_filter (Rf ∥ bypass on std, Cf) ──► vngf
       │ icas  2 µA ──┼──► tahgm_mirror: reference (4 units), cascode  │
       └──────────────┘    bias, 4 outputs of 4 units, 2 sense legs    │
                             iout1..iout4 (10 µA sinks)               │
                             isense1,2 ──► tahgm_ready ◄── vpg,vpc,std,pd
                                             └──► ready
```

Top: `ip/tahgm.spice`, `tahgm vdd vss pd iout1 iout2 iout3 iout4 ready`
(wiring, and the estimated loads of the routes between the blocks, which
are not drawn). Leaf blocks: `tahgm_core`, `tahgm_startup`,
`tahgm_filter`, `tahgm_mirror` (drawn) and `tahgm_ready` (schematic).

| port | direction | what it is |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | in | power-down, active high: core off, outputs off, ready low |
| iout1..iout4 | out | 10 µA NMOS sinks, cascoded; output 1 biases the consumer's replica |
| ready | out | bias-ready: high once the outputs agree with the core current |

## Results

Two views of the same design. **Extracted**: one
`signoff run signoff/tahgm.toml --only spec -j 8` (the spec part of the run
that `make check` makes), with the core, start-up, filter and mirror
simulated from the netlists that signoff extracts from their layouts and
tahgm_ready from its schematic; signoff's own table calls this mix "the
schematic" because one block is not drawn. **Schematic**: `signoff sim
signoff/tahgm.toml BENCHES --schematic -j 8`, every block from its
schematic. "tt" is the typical corner (1.8 V, 27 °C), extracted; "worst"
is over tt, ss (1.62 V, −40 °C, passives high), ff (1.98 V, 125 °C,
passives low) and the project's corners ff_cold (ff, 1.98 V, −40 °C,
passives high), ss_cold_low (ss, 1.62 V, −40 °C, passives low) and
ss_hot_low (ss, 1.62 V, 125 °C, passives low); the gm rows add −40, 27 and
125 °C at each.

| row | limit | tt | worst, extracted (where) | worst, schematic (where) | bench |
|---|---|---|---|---|---|
| gm·R of the replica | 0.9–1.1 | 0.996 | 0.965 (ss_cold_low 125 °C) to 1.016 (ff_cold 125 °C) | 0.965 to 1.016 (same) | gm |
| gm·R spread against tt | ±10 % | | −3.1 % / +2.0 % | −3.1 % / +2.0 % | gm |
| gm·R, 30 fixed-seed mismatch samples at tt | 0.9–1.1 | | 0.919–1.032 | 0.966–1.027 | gm |
| output current | 9.5–10.5 µA | 10.08 µA | (tt only) | 10.08 µA | gm |
| line, 1.62–1.98 V | < 1 % | 0.14 % | 0.37 % (ff_cold) | 0.32 % (ff_cold) | line |
| start-up, 1 µs ramp: outputs / ready | < 5 µs | 0.47 / 2.90 µs | 1.19 (ss_cold_low) / 4.00 µs (ss) | 0.99 / 3.38 µs (ss) | startup |
| start-up, 100 µs ramp: outputs / ready | < 5 µs | 0 / 0 µs | 0 / 0 µs at every corner (settled before the supply passes 1.62 V) | 0 / 0 µs | startup |
| restart from power-down, then after a 20 ns pd pulse: outputs / ready | < 5 µs | 1.04 / 2.86 µs | 1.78 / 4.00 µs (ss) | 1.75 / 3.38 µs (ss) | restart |
| brown-out recovery (dips to 1.1 V and 1.25 V): outputs / ready (project rows) | < 5 µs | 0.34 / 2.63 µs | 0.79 / 3.53 µs (ss) | 0.76 / 3.09 µs (ss) | brownout |
| headroom replica: rising trip (project row) | < 1.62 V | 1.517 V | 1.574 V (ss_hot_low) | 1.567 V (ss_hot_low) | headroom |
| headroom replica: falling trip above the outputs' 99 % point (project row) | > 0 mV | 71 mV | 29 mV (ss) | 29 mV (ss) | headroom |
| headroom replica: hysteresis (project row) | ≥ 15 mV | 43 mV | 39 mV (ss_cold_low) | 28 mV (ss_cold_low) | headroom |
| released injection device at 125 °C | < 10 nA | 0.021 nA | 0.026 nA (ff_cold) | 0.026 nA (ff_cold) | idle |
| quiescent current, outputs excluded | < 70 µA | 46.4 µA | (tt only) | 46.4 µA | idle |
| output noise 1 kHz–10 MHz | < 20 nA | 8.4 nA | 11.2 nA (ss_hot_low) | 11.3 nA (ss_hot_low) | noise |
| output compliance 0.45–1.62 V | < 1 % | | 0.039 % (ss, the row's only corner) | 0.039 % (ss) | compliance |
| core loop gain | < 1 | 0.57 | 0.59 (ss_hot_low) | 0.59 (ss_hot_low) | loopgain |
| model agreement | < 3 % | not built | | | model (pending) |
| mismatch, output 2 against 3, 3σ of 30 samples (stretch) | ±2 % | 1.84 % | (tt only) | 1.41 % | gm |
| supply rejection at 1 MHz (stretch) | ≥ 30 dB | 37.4 dB | 29.9 dB (ss_hot_low): missed | 24.8 dB (ff_cold): missed | psrr |

The drawn blocks, each judged alone by its own configuration
(`signoff run signoff/CELL.toml`: drc in KLayout and Magic, lvs, pex, and
one row on the block's extracted netlist at tt, ss and ff):

| block | area | row | limit | worst, extracted | picture |
|---|---|---|---|---|---|
| tahgm_core | 5 788 µm² | core loop gain at −40 and 125 °C | < 1 | 0.584 (ff 125 °C) | `doc/tahgm_core.png` |
| tahgm_startup | 30 069 µm² | released injection device at 125 °C, sense inputs at the running levels | < 10 nA | 0.026 nA (ff) | `doc/tahgm_startup.png` |
| tahgm_filter | 6 506 µm² | time constant at −40 and 125 °C, loaded with its gates | < 0.5 µs | 0.399 µs (ss 125 °C) | `doc/tahgm_filter.png` |
| tahgm_mirror | 3 622 µm² | output compliance at ss, −40 °C, fed from its reference and cascode legs | < 1 % | 0.035 % | `doc/tahgm_mirror.png` |

Planted faults, each a patch applied to a copy: the start-up's Schmitt
feedback drain tied to its input, in the schematic and the layout script
(caught by restart_out); a dummy of the core's 1:4 array strapped to vng in
the layout script (caught by lvs of tahgm_core).

What is still open, and why, is listed in `signoff/pending`, which CI
prints: the Verilog-A model, its agreement row and its planted fault, the
datasheet, and the supply-rejection stretch row, missed by 0.1 dB after
three recorded attempts. The crossings of the specification's ranges
(`make crossings`, outside CI) all pass; their table, and every design
failure met so far with its cause and fix, are in `doc/design-notes.md`.
The review findings (R1–R16 and the review cases) with the test or run
that shows each: `doc/design_review.rst`.

## Set-up

You need ngspice, the SKY130 kit in `$PDK_ROOT` (`$PDK_ROOT/sky130A`),
Magic, netgen and KLayout with a Python that imports `klayout`
(`$PYTHON_EXE`, or `pip install klayout`), Python 3 with numpy and pytest,
GNU make, and **signoff**, the project's sign-off command (`signoff
help`). signoff's last line is its verdict, and only **SIGNOFF PASS** is
signed off; while anything stands in `signoff/pending` the run ends
SIGNOFF OPEN at best, as it does now.

    make sim        # the main job at typical: gm, line, idle, loopgain, compliance, psrr (CORNER=tt)
    make check      # the tests (pytest), the layout, then signoff run on each configuration in signoff/

More: `make sim CORNER=ss TEMP=-40`, `make startup RAMP=1u` and
`make startup RAMP=100u`, `make restart`, `make brownout`, `make noise`,
`make mismatch`, `make test`; `make layout` (GDS into `build/gds/`),
`make drc`, `make lvs`, `make pex` (signoff's checks on the four drawn
blocks), `make layout-png` (the pictures in `doc/`), `make crossings`.
Each bench is a plain ngspice deck in `benches/` run through `signoff
sim`, which supplies models, corner and cells (the drawn blocks from
their extracted layouts); runs land in `build/signoff/`. CI is `.ci/run`.

## Files

`ip/` blocks and top · `layout/` the drawing script (`tahgm_layout.py`,
with one module a drawn block and `wiring.py`) · `benches/` decks ·
`tools/` post scripts (gm·R, start-up, restart and brown-out timing,
noise integration) with their tests in `tests/` · `tests/cases/` the
project's own test inputs (generated by `tests/make_cases.py`) ·
`tests/faults/` planted faults · `signoff/` `tahgm.toml` (cells and their
layouts, benches, faults, the project's corners and rows),
`tahgm_core.toml`, `tahgm_startup.toml`, `tahgm_filter.toml`,
`tahgm_mirror.toml` (the drawn blocks), the locked limits (copied),
`pending` · `crossings/` the configuration that `make crossings` runs ·
`doc/` design notes, review table, layout pictures.
