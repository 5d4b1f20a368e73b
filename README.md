# tahgm: constant-gm bias generator on SKY130

tahgm is a bias generator for the ADC comparators, clock buffers and link
receivers of an accelerator die. It holds the transconductance of a
consumer's NMOS, drawn as 5 units of its core's M1 unit and biased at 10 µA
by output 1, at gm = 1/R, and it always starts from the zero-current state.
It has four cascoded NMOS sink outputs, each set by its own 3-bit ratio code
to 0 to 17.5 µA in steps of 2.5 µA (code 4 is the specification's 10 µA), a
bias-ready output and a power-down pin, and runs from 1.62 to 1.98 V over
−40 to 125 °C. Its outputs hold against supply noise up to 100 MHz. It is
built from the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1
only, as hand-written SPICE, one block a file in `ip/`; all five blocks are
drawn by one klayout.db script (`layout/`), which also assembles them into
one macro, the cell `tahgm`, with the straight routes between them and its
ports at its edge (GDS by `make layout`, LEF by `make lef`). Every row below
is simulated on extracted netlists: the macro's, blocks and routes together,
or each block's with the macro's extracted route capacitance.

## Block diagram

```
          vpg vpc vng vnc (core gate lines)
 vdd ──┬──────────────┬──────────────────────────┬───────────────────┐
 pd ───┤ tahgm_core   │ vng,vnc ──► tahgm_startup │                   │
       │ k=4 beta     │ vpc,vnc ◄── hold (st)     │ inj ──► vpg       │
       │ multiplier,  │  sense copy, Schmitt, delay charged by a core │
       │ wide-swing   │  current copy (cleared by st or by the        │
       │ cascodes, R, │  headroom replica), pd ──► st, std            │
       │ vdd─C─n2     │                           │                   │
       │ iref 10 µA ──┼──► tahgm_filter (Rf ∥ bypass on std, Cf) ──► vngf
       │ icas  2 µA ──┼──► tahgm_mirror: reference (4 units), cascode  │
       └──────────────┘    bias (icas pre-charged by the start-up),  │
                           4 outputs of 7 units in switched groups   │
                           of 1, 2, 4 ◄── c1_0..c4_2 (ratio codes),  │
                           each cascode gate behind 100 kΩ, 2 sense  │
                             iout1..iout4 (code × 2.5 µA sinks)      │
                             isense1,2 ──► tahgm_ready ◄── vpg,vpc,std,pd
                                             └──► ready
```

Top: `ip/tahgm.spice`, `tahgm vdd vss pd iout1 iout2 iout3 iout4 ready
c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2` (the blocks'
wiring only: the routes are drawn). Leaf blocks: `tahgm_core`,
`tahgm_startup`, `tahgm_filter`, `tahgm_mirror` and `tahgm_ready`, all
drawn.

| port | direction | what it is |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | in | power-down, active high: core off, outputs off, ready low; hold it high for at least 20 ns (tahgm_ready below) |
| iout1..iout4 | out | NMOS sinks, cascoded, output k sinks code_k × 2.5 µA at tt (code 4: 10 µA); output 1 at code 4 biases the consumer's replica, 5 units of W = 4 µm, L = 4 µm (0.5 µA per µm of width; tahgm_core below) |
| ready | out | bias-ready: high once the outputs agree with the core current; low from a supply of 0.4 V until then, whatever its load; not a supply monitor (tahgm_ready below) |
| ck_0, ck_1, ck_2 (k = 1..4) | in | output k's ratio code, code_k = 4·ck_2 + 2·ck_1 + ck_0, CMOS levels on vdd; written while pd = 1 (or before power-up) and taken at pd's release; a weak pull-down (0.6 µA at tt) reads a floating pin as 0, but unused pins are to be tied low, and the code drivers' supply must be up before pd falls. A change while running is outside the specification (bench recode) |

### The macro

`make layout` draws the five blocks and places them as subcells of one
cell, `tahgm` (`layout/macro.py`), in `build/gds/tahgm.gds`; `make lef`
writes its LEF abstract, `build/lef/tahgm.lef`, by Magic from the GDS
(every port a PIN, the inside an obstruction). Neither file is
committed. The macro is 253.7 × 282.1 µm, 71 572 µm² (`signoff run
signoff/tahgm_macro.toml`, figure tahgm.area_um2), over the project's
goal of 25 000 µm²: the five blocks' boxes alone add up to 37 037 µm²
(pending, with the reason). Floorplan, bottom row first; a channel of
horizontal met4 tracks runs below and above each row, the spine of
vertical met3 tracks at the left edge joins the channels, and isense1
and isense2 have their own two tracks at the right edge:

```
 top edge:  vss vdd  pd  ready
 +-------+-------------------------------+----+
 |       | tahgm_ready  124.0 x 25.9     |    |  row 2
 | spine |========== channel ============|    |
 |       | tahgm_core   | tahgm_startup  | is |  row 1
 | vss   | 91.8 x 74.3  | 94.6 x 68.3    | en |
 | vdd   |========== channel ============| se |
 | vpg.. | tahgm_mirror | tahgm_filter   | 1, |  row 0
 |       | 129.8 x 108.1| 96.0 x 67.8    | 2  |
 +-------+===== channel =================+----+
 bottom edge: iout1 iout2 iout3 iout4
 left edge, from the channel above row 0: c1_0 .. c4_2 (met4)
```

There is no router. From each block port (its label on met1 or met2) a
via stack rises to met3, and a straight met3 lane leaves the block up or
down, in a column where the block has no met3 (or in the gap beside it),
to its net's track in the channel; of the free columns a lane takes the
one with the least of the block's met1 and met2 under it. vpg and vpc
run beside the vdd track over a met2 vdd shield, and the analog lines
keep a 2 µm gap from vdd's track; the lines that swing rail to rail
(isense1, isense2, pd, std, ready, then the code pins) run last, behind
a 3 µm gap and a vss guard track; vngf's lanes keep 3 µm from every lane
but vss's. The outputs leave straight down to the bottom edge under the
mirror (*tahgm: design notes*, note 41). The ratio code pins leave the
mirror's top edge into the channel above it and run on their met4
tracks over the spine to the left edge, away from the outputs (design
review R33); isense1 and isense2 leave the mirror's bottom edge right of
the outputs and run right, to their tracks at the right edge, so that
no rail-to-rail line crosses or runs beside an output's lane (note 52).
`signoff run signoff/tahgm_macro.toml` judges the macro: drc (KLayout and
Magic), lvs against the top's and the blocks' netlists, pex, the LEF, and
the row macro_gmr (gm·R on the macro alone).

Pins (from `build/lef/tahgm.lef`, µm, origin at the lower left corner):

| pin | metal | edge | x | y |
|---|---|---|---|---|
| vss | met3 | top | 2.00–3.00 | 238.61–282.14 |
| vdd | met3 | top | 3.40–4.40 | 232.99–282.14 |
| pd | met3 | top | 13.20–13.60 | 276.90–282.14 |
| ready | met3 | top | 21.42–21.82 | 255.00–282.14 |
| iout1 | met3 | bottom | 53.11–53.51 | 0–16.73 |
| iout2 | met3 | bottom | 73.88–74.28 | 0–16.73 |
| iout3 | met3 | bottom | 94.65–95.05 | 0–16.73 |
| iout4 | met3 | bottom | 115.42–115.82 | 0–16.73 |
| c1_0, c1_1, c1_2 | met4 | left | 0 to 40.97, 46.47, 51.97 | 140.93–141.33, 141.73–142.13, 142.53–142.93 |
| c2_0, c2_1, c2_2 | met4 | left | 0 to 57.47, 62.97, 68.47 | 143.33–143.73, 144.13–144.53, 144.93–145.33 |
| c3_0, c3_1, c3_2 | met4 | left | 0 to 73.97, 79.47, 84.97 | 145.73–146.13, 146.53–146.93, 147.33–147.73 |
| c4_0, c4_1, c4_2 | met4 | left | 0 to 90.47, 95.97, 101.47 | 148.13–148.53, 148.93–149.33, 149.73–150.13 |

## Results

Every figure below is from one run of `.ci/run` (`make check`: the tests,
then `signoff run` on each configuration in `signoff/`) in a fresh clone of
commit 8828569, 2026-12-26 05:08 to 05:24 UTC, in which every bench that
instantiates the IP runs on the **extracted macro** (the five drawn blocks
and the routes between them, extracted together), and the benches that
wire the blocks themselves (idle, loopgain, the model bench) on the
**extracted blocks** (each block's own extraction with the macro's route
capacitances, `benches/route_caps.inc`); the bench column names which.
`signoff run signoff/tahgm.toml` ended **SIGNOFF PASS** (39 of 39 rows,
3 of 3 faults caught). "tt" is the typical corner (1.8 V, 27 °C); "worst"
is over tt, ss (1.62 V, −40 °C, passives high), ff (1.98 V, 125 °C,
passives low) and the project's corners ff_cold (ff, 1.98 V, −40 °C,
passives high), ss_cold_low (ss, 1.62 V, −40 °C, passives low) and
ss_hot_low (ss, 1.62 V, 125 °C, passives low); the gm rows add −40, 27 and
125 °C at each. Every output is at code 4 (10 µA) unless a row says
otherwise. The schematic view was not run whole on this design: the
schematic figures met while it was built are in *tahgm: design notes*
(notes 47 and 49 to 51).

The datasheet, `doc/datasheet.md` (written by `make datasheet` from the last
`signoff run` of each configuration and the datasheet's own runs; its first
sentence names the CI run that made the committed one), has every row with
its view, the output current over corners and temperature, the ratio codes
(their pins and rules of use, and each output's current at codes 0 to 7 at
every corner, from its own run of the ratio bench), start-up, noise, the
supply rejection from 1 kHz to 100 MHz at tt and ff_cold
(`datasheet/psrr_sweep.sp`), the supply current in power-down, the model's
fit at each corner, the drawn blocks and the macro with its pins, and the
plots.

| row | limit | tt | worst (where) | bench (view) |
|---|---|---|---|---|
| gm·R of the replica | 0.9–1.1 | 0.994 | 0.969 (ss_cold_low 125 °C) to 1.014 (ff_cold 125 °C) | gm (macro) |
| gm·R spread against tt | ±10 % | | −2.5 % / +2.0 % | gm (macro) |
| gm·R, 30 fixed-seed mismatch samples at tt | 0.9–1.1 | | 0.965–1.009 | gm (macro) |
| output current | 9.5–10.5 µA | 10.08 µA | (tt only) | gm (macro) |
| line, 1.62–1.98 V | < 1 % | 0.11 % | 0.31 % (ff_cold) | line (macro) |
| start-up from the zero-current state, 1 µs ramp: outputs / ready | < 5 µs | 1.21 / 2.30 µs | 1.95 / 3.55 µs (ss) | startup (macro) |
| start-up from the zero-current state, 100 µs ramp: outputs / ready | < 5 µs | 0 / 0 µs | 0 / 0 µs at every corner (settled before the supply passes 1.62 V) | startup (macro) |
| ready held low through the supply ramp: ready / supply from 0.4 V until the outputs are within 1 %, 1 µs / 100 µs ramp (project rows) | ≤ 0.2 | 0.010 / 0.0001 | 0.021 (ff) / 0.013 (ff) | startup (macro) |
| restart from power-down, then after a 20 ns pd pulse: outputs / ready | < 5 µs | 1.08 / 2.06 µs | 1.85 / 3.36 µs (ss) | restart (macro) |
| brown-out recovery (dips to 1.1 V and 1.25 V): outputs / ready, and ready never high while an output is off by more than 1 %, judged from the supply's return above 1.62 V; during the fast fall itself ready stays high while the outputs drop, which fails that test, and after the return from a dip below 1.1 V ready can be high with an output still more than 1 % off, which fails it too (project rows) | < 5 µs | 0.36 / 1.81 µs | 1.66 / 3.06 µs (ss) | brownout (macro) |
| headroom replica: rising trip (project row) | < 1.62 V | 1.506 V | 1.556 V (ss_cold_low) | headroom (macro) |
| headroom replica: falling trip above the outputs' 99 % point (project row) | > 0 mV | 62 mV | 24 mV (ss) | headroom (macro) |
| headroom replica: hysteresis (project row) | ≥ 15 mV | 42 mV | 39 mV (ss_cold_low) | headroom (macro) |
| released injection device at 125 °C | < 10 nA | | 0.026 nA (ff_cold) | idle (blocks) |
| quiescent current, outputs excluded, ready high, codes 4 (their pull-downs counted) | < 70 µA | 53.7 µA | (tt only) | idle (blocks) |
| the same on the macro (project row iq_macro) | < 70 µA | 53.7 µA | (tt only) | macro_idle (macro) |
| output noise 1 kHz–10 MHz | < 20 nA | 9.0 nA | 11.3 nA (ss_hot_low) | noise (macro) |
| output compliance 0.45–1.62 V | < 1 % | | 0.099 % (ss, the row's only corner) | compliance (macro) |
| core loop gain | < 1 | 0.56 | 0.59 (ss_hot_low) | loopgain (blocks) |
| a clocked consumer on output 2: the other outputs' peak-to-peak (project row) | ≤ 10 % | 0.020 % | 0.020 % (tt) | kickback (macro) |
| a clocked consumer on output 2: the other outputs' mean shift (project row) | ≤ 0.1 % | 5·10⁻⁵ % | 0.00017 % (ss_hot_low) | kickback (macro) |
| model agreement: Verilog-A model against the transistors, worst output over points the fit did not use, codes 1, 3, 5, 7, 0, 2, 6 among them | ≤ 3 % | 0.27 % | 1.21 % (ss_cold_low) | model (blocks) |
| ratio error: every output through codes 0 to 7, and released from a long pd at codes 1, 2, 4, 7: the largest \|I(code)/I(4) − code/4\| (project row) | ≤ 0.5 % of I(4) | 0.022 % | 0.041 % (ff_cold) | ratio (macro) |
| code-0 current at 125 °C (project row) | < 10 nA | | 1.55 nA (ff) | ratio (macro) |
| step mismatch: the worst step's 3σ of 30 fixed-seed samples, in the output's own step (project row) | ≤ 0.1 step | 0.069 (output 1, code 3 to 4) | (tt only) | step_mismatch (macro) |
| the same samples with any step ≤ 0 (project row) | 0 | 0 | (tt only) | step_mismatch (macro) |
| a code pin of output 4 at vdd/2 through 100 kΩ: outputs 1 to 3 (project row) | ≤ 0.1 % | 0.0002 % | 0.0005 % (ss_cold_low) | code_midrail (macro) |
| output compliance 0.45–1.62 V at code 7 (project row) | < 1 % | | 0.060 % (ss, the row's only corner) | compliance (macro) |
| codes changed while pd is high, then released: outputs / ready (project rows) | < 5 µs | 1.10 / 1.96 µs | 1.90 / 3.20 µs (ss) | recode (macro) |
| the same: outputs whose codes stay at 4 (project row) | ≤ 0.1 % | 0.0002 % | 0.0005 % (ss_cold_low) | recode (macro) |
| supply rejection at 10 MHz (project row) | ≥ 20 dB | 36.3 dB | 32.6 dB (ss_cold_low) | psrr (macro) |
| supply rejection at 100 MHz (project row) | ≥ 20 dB | 35.5 dB | 32.5 dB (ff_cold) | psrr (macro) |
| mismatch, output 2 against 3, 3σ of 30 samples (stretch) | ±2 % | −1.66 % / +1.48 % | (tt only) | gm (macro) |
| supply rejection at 1 MHz (stretch) | ≥ 30 dB | 33.3 dB | 28.0 dB (ff_cold), 28.5 dB (ss_cold_low), 28.5 dB (ss_hot_low): missed | psrr (macro) |

Output current against code, the mean of the four outputs, each
`ratio_codeN` operating point of the same run (the ratio bench, every
output at code N; the table was assembled from those files by a script run
once outside the project):

| code | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low |
|---|---|---|---|---|---|---|
| 0 | 0.01 nA | 0.007 nA | 1.55 nA | 0.006 nA | 0.007 nA | 0.88 nA |
| 1 | 2.519 µA | 1.772 µA | 3.856 µA | 1.730 µA | 2.648 µA | 3.959 µA |
| 2 | 5.038 µA | 3.545 µA | 7.712 µA | 3.458 µA | 5.297 µA | 7.919 µA |
| 3 | 7.557 µA | 5.317 µA | 11.566 µA | 5.188 µA | 7.945 µA | 11.877 µA |
| 4 | 10.079 µA | 7.093 µA | 15.425 µA | 6.922 µA | 10.597 µA | 15.840 µA |
| 5 | 12.598 µA | 8.865 µA | 19.280 µA | 8.652 µA | 13.245 µA | 19.798 µA |
| 6 | 15.117 µA | 10.637 µA | 23.136 µA | 10.380 µA | 15.894 µA | 23.758 µA |
| 7 | 17.636 µA | 12.409 µA | 26.990 µA | 12.110 µA | 18.542 µA | 27.716 µA |

The current follows the corner as gm = 1/R requires (it is set by R and
the mobility); the codes scale it, and gm·R holds at each code's own
consumer size. A code change while running (bench recode, output 1 from
code 7 to 3, outside the specification): the other outputs move by up to
18.6 % peak (ss) and are back within 0.1 % after 1.3 to 1.9 µs; hence
codes are written while pd = 1.

σ(gm·R) over 300 fixed-seed samples at tt was last read on the macro
before the codes (`signoff sim signoff/tahgm.toml gm --corner tt --samples
300 -j 8`, 2026-12-26 00:26 UTC): 0.948–1.024, mean 0.993, σ 1.31 %; it
was not rerun with the codes, which changed no device of the core.

The start-up rows start from the true zero-current state: the deck holds no
nodeset, sets `.ic` 0 V on every gate line and latch node, and the timing
script refuses a run whose gate lines are not at 0 V before the ramp
(note 30). Ready is held by a delay that tracks the core's settling (note
36; its capacitor grown with the codes' load on vngf, note 47), and held
low through the supply ramp by a pull-down that needs no working logic
(note 39).

The drawn blocks and the macro, each judged alone by its own
configuration (`signoff run signoff/CELL.toml`, `signoff/tahgm_macro.toml`
for the macro: drc in KLayout and Magic, lvs, pex, and one row on its
extracted netlist at tt, ss and ff; the macro also its LEF), in the same
CI run:

| block | area | row | limit | worst, extracted | verdict | picture |
|---|---|---|---|---|---|---|
| tahgm_core | 6 821 µm² | core loop gain at −40 and 125 °C | < 1 | 0.586 (ff 125 °C) | PASS | `doc/tahgm_core.png` |
| tahgm_startup | 6 462 µm² | released injection device at 125 °C, sense inputs at the running levels | < 10 nA | 0.026 nA (ff) | PASS | `doc/tahgm_startup.png` |
| tahgm_filter | 6 506 µm² | time constant at −40 and 125 °C, loaded with its gates at the worst code (every output at 0) | < 0.5 µs | 0.430 µs (ss 125 °C) | PASS | `doc/tahgm_filter.png` |
| tahgm_mirror | 14 037 µm² | output compliance at ss, −40 °C, fed from its reference and cascode legs | < 1 % | 0.036 % | PASS | `doc/tahgm_mirror.png` |
| tahgm_ready | 3 211 µm² | lower trip of the ready comparator (ready_trip_low), the sense sinks swept down slowly | 0.7–0.9 of their share | 0.823 (ss) to 0.862 (ff) | PASS | `doc/tahgm_ready.png` |
| tahgm (the macro) | 71 572 µm² (goal 25 000) | gm·R on the macro alone (macro_gmr) | 0.9–1.1 | 0.978 (ff) | OPEN: the area goal, pending | `doc/tahgm.png` |

ready_trip_low sits above the design's 0.8 because the keeper on isense1
adds to copy A: 0.156 µA against the share's 2.5 µA at ff, 125 °C (the
block's schematic, a deck copy with the keeper removed).

Planted faults, each a patch applied to a copy (`tests/faults/`); `make
layout` rebuilds the leaves and the macro, so the circuit faults reach the
macro's extraction too:

| fault | what it plants | caught by |
|---|---|---|
| schmitt_feedback_to_input | the start-up's Schmitt feedback drain tied to its input, in the schematic and the layout script | restart_out on the macro (999 µs at tt) |
| output2_width_slipped | output 2's seven mirror units 10 % wider (W 2.75 µm), in the schematic and the layout script | model_agreement (9.4 to 10.3 % over the corners) |
| output3_bits_swapped | output 3's bits 0 and 1 swapped at its groups, in the schematic and the layout script | ratio_err (25.0 % at every corner) |
| core_dummy_on_gate | a dummy of the core's 1:4 array strapped to vng, in the layout script | lvs of tahgm_core (its build redraws the core alone, `make layout CELLS=tahgm_core`) |

What is still open, and why, is listed in `signoff/pending`, which CI
prints: the supply-rejection stretch row at 1 MHz, 28.0 dB at ff_cold
against 30 dB (24.7 dB before the codes; what bounds it is the core's own
1 MHz rejection and the filter's pole, which the specification holds below
0.5 µs: note 42 and design review R28), and the macro's area goal,
71 572 µm² against 25 000 µm² (the five blocks' boxes alone add up to
37 037 µm², the mirror with its codes 14 037 µm²); compacting the macro
comes next. You find every design failure met so far with its cause and
fix, and the crossings of the specification's ranges (`make crossings`,
outside CI), in *tahgm: design notes*, and the review findings (R1–R33,
and the review cases), each with the test or run that shows it, in
*tahgm: review table* (both in `doc/`).

## Model

`model/tahgm.va` is a Verilog-A model of the whole IP, with the top's ports,
for system simulations of the die; `make model` compiles it with OpenVAF
into `build/model/tahgm.osdi`. In ngspice:

    .control
    pre_osdi build/model/tahgm.osdi
    .endc
    n1 vdd vss pd iout1 iout2 iout3 iout4 ready
    + c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm_m
    .model tahgm_m tahgm i0=10.077u vdd0=1.8 t0=27 av=3.045e-3 at=2.450e-3 ...

Each output k sinks

    I_k = c · r_k · (I0·(1 + aV·(VDD − VDD0))·(T/T0)^(aT·T0) + g_k·(V_k − 1.0 V)) · tanh(V_k / 0.1 V)
    r_k = (4·b_k2 + 2·b_k1 + b_k0) / 4,  b_kj = (1 + tanh((V(ck_j) − VDD/2) / vs)) / 2

with T in kelvin: aT is the fractional temperature coefficient at T0,
carried across the range as a power of absolute temperature, since the
current goes as 1/(µ·R²) (*tahgm: design notes*, note 25). r_k is output
k's ratio to the reference leg's 4 units, its code over 4 (code 4, r = 1,
the specification's current); each bit is a smooth threshold at VDD/2 of
its pin, 10 mV wide. g_k is the output's conductance at code 4 and scales
with r_k, since each group of units has its own cascode at the group's
density: on the schematic at tt the groups of 1, 2 and 4 units give 1.46,
2.78 and 4.70 nS (5.85, 5.55 and 4.70 nS per four units), and the model's
g_k·r_k misses the smaller groups' share by under 0.01 % of an output's
current over 0.45–1.62 V. c is the core's state, a first-order lag
(0.3 µs) of a smooth gate that is on while pd is below VDD/2 and VDD is
above 1.45 V; ready rises when a second lag (0.55 µs) of c is within
0.5 % of its final. The supply draws Ipd plus (Iq − Ipd)·c, scaled with
the core current. Each code pin sinks Ipin·tanh(V/0.1 V), its weak
pull-down (so a floating pin reads 0), scaled as the supply current is:
Ipin running, Ipin·Ipd/Iq in power-down. The outputs carry white and
flicker noise from one node, since their gates share one filtered line,
each scaled by its r_k (fitted at code 4; the noise at other codes is not
compared with the transistors).

The model bench (`signoff sim signoff/tahgm.toml model`, one command
bench, `tools/model_bench.py`) fits the parameters at each corner from the
five blocks (each extracted, with the macro's route capacitances): I0 from an ammeter in the reference
leg between the core and the mirror, never from an output; aV and aT from
the supply 50 mV and the temperature 10 °C towards the middle of their
ranges; g_k from each output at 1.3 V against 1.0 V; Sw and Kf from .noise
(the density at 1 kHz and the power over 1 kHz–10 MHz); Iq, Ipd and Ipin
(the current of a high code pin's driver) from operating points; every fit
point with all four outputs at code 4, each code pin driven by its own
source at the point's supply or 0 V. It then runs the compiled model and
the transistors at the points the fit did not use and prints err_pct, the
worst output-current error, output by output:

| check points | supply, temperature, outputs | codes of outputs 1, 2, 3, 4 |
|---|---|---|
| v1.62, v1.98 (those away from VDD0) | the other end(s) of the supply range | 4, 4, 4, 4 |
| t-40, t125 (those away from T0) | the other end(s) of the temperature range | 4, 4, 4, 4 |
| o0.45, o1.62 | outputs at 0.45 V and at 1.62 V | 4, 4, 4, 4 |
| k1375, k3751, k7513, k5137 | VDD0, T0, 1.0 V | 1, 3, 7, 5 and its rotations: each output at 1, 3, 5 and 7 |
| k2067 | VDD0, T0, 1.0 V | 2, 0, 6, 7 |

An output at code 0 sinks only leakage (9 pA on the schematic at tt), so
its error is counted against one code step, the transistors' reference-leg
current over 4, rather than against its own current.

Fitted at tt (in the `signoff run signoff/tahgm.toml` of the results,
extracted blocks):

| parameter | what it is | value at tt |
|---|---|---|
| i0 | reference-leg current at vdd0, t0 | 10.077 µA |
| vdd0, t0 | the corner's supply and temperature | 1.8 V, 27 °C |
| av | supply coefficient | 0.305 %/V |
| at | temperature coefficient at t0 | 2450 ppm/K |
| g1..g4 | output conductance at code 4 (scaled with r_k) | 4.65 nS each |
| sw | white current noise | (2.72 pA/√Hz)² |
| kf | flicker current noise, A² (S = kf/f) | (0.88 nA/√Hz at 1 Hz)² |
| iq, ipd | supply current running (outputs excluded, ready high, code pins apart), in power-down | 51.29 µA, 0.58 nA |
| ipin | current of a code pin held high, running (its pull-down) | 0.610 µA |
| vk, vmin, vs, tau, taur, rout | knee, headroom, gate width, lags, ready's resistance (fixed) | 0.1 V, 1.45 V, 10 mV, 0.3 µs, 0.55 µs, 1 kΩ |

err_pct at each corner (limit 3 %), from the same run (extracted blocks,
with the codes) and from `signoff sim signoff/tahgm.toml model --corner
tt,ss,ff,ff_cold,ss_cold_low,ss_hot_low --schematic -j 2` (2026-12-26
03:15 UTC, with the codes and the code points); the code points' own worst
in the last row:

| corner | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low |
|---|---|---|---|---|---|---|
| extracted, with the codes | 0.27 % | 0.07 % | 0.80 % | 0.05 % | 1.21 % | 0.92 % |
| schematic, with the codes | 0.27 % (t125) | 0.08 % (t125) | 0.79 % (t-40) | 0.15 % (t125) | 1.21 % (t125) | 0.97 % (o0.45) |
| schematic, code points alone | 0.017 % | 0.048 % | 0.024 % | 0.032 % | 0.037 % | 0.019 % |

What the model leaves out: the zero-current state (it always starts), the
start-up's and ready's timing (fixed lags, not fitted), mismatch, and the
shape of the noise spectrum: its integrated noise over 1 kHz–10 MHz
equals the transistors' (7.55 nA at tt), but its density lies below
theirs between about 10 kHz and 1 MHz and above it past 1 MHz, where the
gate filter rolls theirs off (note 26).

**Long records** (`make longrun`, outside CI) fit the model at tt, ss and ff
through the model bench, then run it on a 1 ms supply ramp (timed by
`tools/startup_timing.py`) and from −40 to 125 °C at 1.62, 1.8 and
1.98 V. Every result, a failure too, goes to `build/longrun/results.txt`.
Last run 2026-12-25 18:13 UTC, with the model fitted on the extracted
blocks: the outputs and ready were settled before the supply passed
1.62 V at every corner (t_out and t_ready 0 µs; the ramp starts from the
model's core state at 0, which the timing script checks as it checks the
transistors' gate lines); output 2 ran from 8.37 to 12.41 µA over −40 to
125 °C at tt and 1.8 V, with the ss fit 7.09 to 10.45 µA and the ff fit
10.41 to 15.42 µA over the three supplies.

## Blocks

Each leaf block is one subcircuit in `ip/`, one file a block. A bench
includes the top, `ip/tahgm.spice`, and signoff supplies the macro's
extracted netlist in its place; the benches that wire the blocks
themselves get each block's extracted netlist and the macro's route
capacitances (`benches/route_caps.inc`). The sizes, and the reason
for each, stand beside the devices in each file; what follows is what you
need in order to use a block, and the reasons that a device line cannot
carry. Currents are at tt; "logic" swings from vss to vdd.

**tahgm_core**, the k = 4 beta multiplier. M1 (4 units) would have
gm1 = 1/R in the square law. M2's body effect lowers it, so the consumer's
replica is 5 units at M1's current. M2 (16 units, k = 4) has R in its
source; the PMOS mirror on top forces equal currents in both legs, so the
square law gives I = 2/(β1 R²)·(1 − 1/√k)² and gm1 = 2/R·(1 − 1/√k) = 1/R.
Every mirror is a wide-swing cascode (M1 is diode-connected at the top of its
cascode, the PMOS side at the bottom of its own) whose cascode gates vnc and
vpc come from the core's own bias legs, never from the supply, so the leg
currents do not follow VDD. The PMOS-diode leg needs VDD ≥ V_SG,p +
V_DS(MNC2) + V_DS(M2) + I·R; the outputs reach 99 % of final at 1.30 to
1.50 V over the corners and crossings (bench headroom, v99_v; *tahgm: review
table*, R7). The devices are sized for gm·R under mismatch (*tahgm: design
notes*, note 31): M1 and M2 units W = 4 L = 4, the PMOS unit of every leg
W = 6 L = 3 (the ready block's copies use it too), R four res_high_po_2p85
segments; σ(gm·R) is 1.23 % over 300 fixed-seed samples at tt, extracted.
vpc is decoupled to vdd by a PMOS capacitor (XCPC, 0.84 pF), so the PMOS
cascodes keep their Vsd when the supply moves above 1 MHz (design review
R29); the start-up's hold pulls it low in tens of ns.

| port | direction | what it is | level |
|---|---|---|---|
| vdd, vss | supply | supply and ground | 1.62 to 1.98 V |
| pd | in | power-down, active high: vpg to vdd, vng and vnc to vss | logic |
| pdb | out | pd inverted (used inside the core only) | logic |
| vpg | out | PMOS mirror gate line, to the start-up (its inj) and the ready block | analog bias |
| vpc | out | PMOS cascode gate line, to the start-up and the ready block | analog bias |
| vng | out | NMOS mirror gate line (M1's gate), to the start-up | analog bias |
| vnc | out | NMOS cascode gate line, to the start-up | analog bias |
| iref | out | source into the mirror block's reference diode | 10 µA |
| icas | out | source into the mirror block's cascode-bias diode | 2 µA |

**tahgm_startup**, the start-up. It senses an NMOS copy of the core current
on vng behind a cascode on vnc, so only current that has passed the whole
loop counts, against a weak PMOS load. While that current is below the
threshold a Schmitt trigger holds st = 1: the injection device pulls vpg down
through inj, and small devices hold vpc low and vnc high so that every
cascode conducts. std is held for a delay that tracks the core's settling
once st falls: Cd is charged by a copy of the core current (Icore/20, taken
on vng behind vnc) until it passes the reference line's own Vgs, so the
delay goes as C/I, as the charge of the reference line does (*tahgm: design
notes*, note 36). Cd is cleared while st = 1, and while the headroom replica
(a copy of the core's PMOS-diode leg with Rh added to its supply need) lacks
headroom, so a brown-out re-arms std. pd arms st and std and gates off the injection and
the hold, so nothing fights the core's pd switches, and holds the
replica's comparator at "no headroom", so that in power-down the IP draws
leakage only (*tahgm: design notes*, note 29).

| port | direction | what it is | level |
|---|---|---|---|
| vdd, vss | supply | supply and ground | 1.62 to 1.98 V |
| pd | in | power-down, active high: st and std high, injection and hold off | logic |
| inj | out | injection drain, joined to vpg in the top; pulls vpg down while st = 1 | below 10 nA once released (row injection_leak) |
| vpc | out | hold of the core's PMOS cascode line: pulled low while st = 1, open otherwise | analog bias |
| vng | in | core's NMOS mirror gate: the sense copy and the replica's unit | analog bias |
| vnc | in, out | core's NMOS cascode gate: the sense and replica cascodes; pulled high while st = 1 | analog bias |
| icas | out | the mirror's cascode gate line: pulled to vdd while st = 1 (XMHI), pre-charging its decoupling and every output's cascode gate | analog bias |
| st | out | start-up active: high while the sensed current is below the threshold, or pd | logic |
| std | out | st delayed, also high while the replica lacks headroom, or pd: the filter's bypass and the ready block's mask | logic |

**tahgm_filter**, the gate filter. Rf from in to out and Cf from out to vss
keep the core's noise above the filter corner off the outputs; while std = 1
a transmission gate shorts Rf, so the outputs settle with the core; pd pulls
out to vss. τ = Rf·(Cf + the gates on vngf); its row (filter_tau, < 0.5 µs)
is in the drawn blocks' table above.

| port | direction | what it is | level |
|---|---|---|---|
| vdd, vss | supply | supply and ground (vdd also the transmission gate PMOS's well) | 1.62 to 1.98 V |
| pd | in | power-down, active high: out to vss | logic |
| in | in | filter input: the mirror block's reference gate (node iref in the top) | analog bias |
| out | out | filtered output gate line (vngf in the top) | analog bias |
| std | in | bypass control: 1 = Rf shorted | logic |

**tahgm_mirror**, the output mirror with its ratio codes. A wide-swing
cascoded reference diode takes the core current (10 µA into iref) and
copies it to four cascoded sinks and two cascoded 2.5 µA sense legs for the
ready comparator. Every current-setting device is one unit of W = 2.5 L = 6
(15 µm², 2.5 µA at tt), its own instance, so ratios are unit counts at every
corner. Output k has 7 units in groups of 1, 2 and 4; each group runs
through its own series NMOS switch, then its own cascode at the output's
density (W = 2.5, 5, 10 at L = 1), so the compliance does not depend on the
code; bit j of the code turns group j's switch on. The switches sit at
about 0.3 V, below the cascodes, where a gate at the supply turns them hard
on at every corner (design review R31); the reference and the sense legs
carry always-on copies, and since a switch's drop only moves its units'
drains, the ratio does not see it. Each code pin drives its switch through
two inverters, the second on vsw, the supply filtered by 100 kΩ and 1.8 pF:
an on switch's gate capacitance would otherwise carry the supply into its
output above a few MHz (*tahgm: design notes*, note 49). A pin between the
rails still gives a rail-level gate, and a pull-down on the pin (gate on
icas) reads a floating pin as 0, so a half-on bit stays within its own group
(R32). The cascode gate line is icas: 2 µA from the core into a weak diode,
decoupled by 0.91 pF and pre-charged to the supply by the start-up while it
injects. Each output's cascode gates reach icas through their own 100 kΩ and
are decoupled by 0.91 pF each, and each output's seven unit gates reach
vngf through their own 50 kΩ, so a consumer's kick and the supply's
coupling above 10 MHz stay on the output they reach (R20, R29). The units
are one common-centroid array of 3 × 14 with dummies at every row end:
every group of 2 and 4 units has its centroid on the array's centre, and
the six single units lie in symmetric pairs on its middle row (note 48).
With gm/I = 8.4 /V at tt a unit's σ(ΔI/I) is about 0.74 %; a step of the
code swaps at most seven units (3 to 4), 3σ about 0.064 of a step (R27).

| port | direction | what it is | level |
|---|---|---|---|
| vdd | supply | the code inverters' supply and vsw's source | 1.62 to 1.98 V |
| vss | supply | ground and body of every NMOS | 0 V |
| iref | in | reference input: drain of the reference cascode and gate of the reference units (the filter's input) | 10 µA in |
| icas | in | cascode bias input; the node is the cascode gate line | 2 µA in |
| vngf | in | filtered gate line of the outputs and sense legs | analog bias |
| iout1..iout4 | out | output sinks, the drains of the output cascodes | code × 2.5 µA each, 0.45 to 1.62 V |
| isense1 | out | sense sink, 1 unit = 0.25 × a code-4 output: the ready window's low side | 2.5 µA |
| isense2 | out | sense sink, 1 unit = 0.25 × a code-4 output: the ready window's high side | 2.5 µA |
| c1_0..c4_2 | in | the ratio code pins | logic |

**tahgm_ready**, the bias-ready comparator. Two PMOS copies of the core
current, on the core's own PMOS unit (copy A 2 units = 0.2 ×, copy B 3 units
= 0.3 × the core leg), are set against the mirror block's two sense legs
(one output unit each, 0.25 × an output): ok1 (outputs ≥ 0.8 × the core
current) and ok2 (outputs ≤ 1.2 × the core current) make the window, and
both ratios are unit counts, so they hold over corners. ready = window AND
NOT std AND NOT pd, buffered. A pd pulse of at least 20 ns drops ready and
re-arms the start-up's delay. A shorter pulse can leave ready high while the
outputs are off. Ready is not a supply monitor: when the supply falls below
1.62 V within microseconds, the outputs can drop by more than 1 % before
ready falls, since the window compares ratios and the core and the outputs
fall together. After the supply returns from a dip below 1.1 V, ready can
rise while an output is still more than 1 % off. After a dip that leaves the
core running, st does not fire, and the output cascode bias recovers more
slowly than std's delay. A keeper on isense1 keeps ready low when every
current is near zero (*tahgm: design notes*, note 4); std holds it low
through start-up, since the outputs and the core rise together and the
window alone cannot tell a settled output. Below about 0.7 V of supply no
gate of the chain has gain, so ready has a pull-down that needs none: 402 kΩ
of res_high_po_0p35 from ready to vss, which holds it below 0.02 of the
supply from 0.4 V up while the outputs rise, and below 0.05 with 20 fF more
from ready to the supply (*tahgm: design notes*, note 39). It draws the
copies' 2 + 3 µA, the keeper's current, and VDD/402 kΩ (4.5 µA at tt)
through the pull-down while ready is high; the logic draws nothing static.

| port | direction | what it is | level |
|---|---|---|---|
| vdd, vss | supply | supply and ground | 1.62 to 1.98 V |
| pd | in | power-down, active high: ready = 0 | logic |
| std | in | start-up mask: ready = 0 while std = 1 | logic |
| vpg, vpc | in | the core's PMOS mirror gate and cascode gate | analog bias |
| isense1, isense2 | in, out | comparator nodes: the copies source and the mirror's sense legs sink here | near vss or vdd |
| ready | out | bias-ready, drives the consumer's inverter input and wire | logic |

## Set-up

You need ngspice, the SKY130 kit in `$PDK_ROOT` (`$PDK_ROOT/sky130A`),
Magic, netgen and KLayout with a Python that imports `klayout`
(`$PYTHON_EXE`, or `pip install klayout`), OpenVAF (`openvaf`), Python 3
with numpy, pytest and matplotlib, GNU make, and **signoff**, the project's sign-off command (`signoff
help`). signoff's last line is its verdict, and only **SIGNOFF PASS** is
signed off; while anything stands in `signoff/pending` the run ends
SIGNOFF OPEN at best, as the macro's does now (its area goal).

    make sim        # the main job at typical: gm, line, idle, loopgain, compliance, psrr, ratio (CORNER=tt)
    make check      # the tests (pytest), the layout, then signoff run on each configuration in signoff/

You can also run `make sim CORNER=ss TEMP=-40`, `make startup RAMP=1u` and
`make startup RAMP=100u`, `make restart`, `make brownout`, `make kickback`, `make noise`,
`make ratio`, `make code-midrail`, `make recode`, `make step-mismatch` (the codes' benches; the
last runs its own 30 fixed seeds at tt), `signoff sim signoff/tahgm.toml psrr --at freq=10meg`
(supply rejection at any frequency),
`make mismatch`, `make test`; `make model` (the compiled Verilog-A model),
`make longrun` (long records on the model, outside CI), `make datasheet`
(`doc/datasheet.md` and its plots); `make layout` (the five blocks' GDS
and the macro's, `build/gds/tahgm.gds`), `make lef` (the macro's LEF
abstract, `build/lef/tahgm.lef`, written by Magic from the GDS), `make
route-caps` (`benches/route_caps.inc` from the macro's extraction),
`make drc`, `make lvs`, `make pex` (signoff's checks on the five blocks
and the macro), `make layout-png` (the pictures in `doc/`), `make
crossings`. None of the GDS, LEF or extracted netlists is committed.
Each bench is a plain ngspice deck in `benches/` run through `signoff
sim`, which supplies models, corner and cells (the drawn blocks from
their extracted layouts); runs land in `build/signoff/`. CI is `.ci/run`.

## Files

`ip/` blocks and top · `layout/` the drawing script (`tahgm_layout.py`,
with one module a drawn block, `wiring.py`, the macro's `macro.py` and
the LEF script `tahgm_lef.tcl`) · `benches/` decks (and
`route_caps.inc`, generated by `tools/route_caps.py`) ·
`tools/` post scripts (gm·R, start-up, restart, brown-out and recode timing, kickback,
noise integration, the ratio codes' error and step mismatch), the route capacitances, the model bench and its fit, the datasheet's
generator, with their tests in `tests/` · `tests/cases/` the
project's own test inputs (generated by `tests/make_cases.py`) ·
`tests/faults/` planted faults · `signoff/` `tahgm.toml` (cells and their
layouts, benches, faults, the project's corners and rows),
`tahgm_core.toml`, `tahgm_startup.toml`, `tahgm_filter.toml`,
`tahgm_mirror.toml`, `tahgm_ready.toml` (the drawn blocks),
`tahgm_macro.toml` (the macro), the locked limits (copied),
`pending` · `model/` the Verilog-A model · `crossings/` the configuration
that `make crossings` runs · `datasheet/` the configuration and benches that
`make datasheet` runs · `doc/` the datasheet and its plots, design notes,
review table, layout pictures.
