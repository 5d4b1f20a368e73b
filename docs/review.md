# tahgm: review table

One row for each finding of the design review of the plan (R1 to R11, in
the architecture's review). Each row names the bench, run or test case that
shows the finding handled in this design, or says plainly that it is open.
"Run" means a `signoff sim` or `signoff run` of `signoff/tahgm.toml` on the
schematic netlists (no layout exists yet).

| id | finding | how it is handled here | shown by |
|---|---|---|---|
| R1 | start-up senses the node it drives | `tahgm_startup` senses an NMOS copy on vng behind a cascode on vnc; while en = 1 it holds vpc low and vnc high; pd arms st and gates off injection and hold | bench `restart` (release from the real pd state, then a 20 ns pd pulse) and `startup` at both ramps, all corners in `signoff run` |
| R2 | `inj` listed as a core port that is also vpg | `tahgm_core` has no inj port; `ip/tahgm.spice` joins the start-up's inj to vpg; the idle bench wires the leaf blocks with a 0 V ammeter there | `benches/idle.sp`, row injection_leak |
| R3 | t0 never occurs at ss | t0 = start + ramp·1.62/vdd from the source's own waveform, not the pin | `tests/test_startup_timing.py::test_t0_from_the_source_ramp` (supplies ending at exactly 1.62 V and 1.98 V, both ramps) |
| R4 | bias-ready asserts falsely | ready is masked by std (st delayed by a kit RC into a Schmitt, and held by a headroom replica); the window comparator is built from unit counts (0.8 to 1.2 of the core current over corners); a keeper holds ready low at near-zero current; pd drops ready at once; t_ready is the last rising edge, and ready high while an output is off by > 1 % fails | `tests/test_startup_timing.py` (chattering ready, ready held through a glitch); bench `restart` (20 ns pulse); the planted fault run, in which ready stays low with the core stuck at 5 nA |
| R5 | a hang reads as settled | final value must be ≥ 2 µA, flat within 0.2 % over the last 5 %, and within 1 % of the DC operating point of the same circuit | `tests/cases/startup_hang`, `tests/cases/startup_chatter`, `test_hung_start_up_fails`, `test_starved_core_fails` |
| R6 | restart starts from the easy state | `benches/restart.sp` takes the DC point with pd = 1 (no .ic), releases pd at 1 µs, pulses it for 20 ns at 10 µs and times both releases | bench `restart` at every corner |
| R7 | headroom budgeted at the wrong end | PMOS Vov 0.08 V, M1 Vov 0.14 V; the core's current reaches 99 % of final at 1.29–1.49 V over the corners and crossings run (schematic dc sweeps; design notes, note 2) | bench `line` at every corner (1.62 to 1.98 V) |
| R8 | filter τ ignores the gates it drives | Cf 8 pF, Rf 33 kΩ (lowered from 36 kΩ once τ was measured); the gates on vngf are 18 output units of 15 µm² | an ac deck of the whole circuit outside CI (vngf/iref at −3 dB, schematic): τ = 0.32 µs at tt, 0.42 µs (ss) and 0.43 µs (ff) with res/cap high at 125 °C; no bench in CI measures τ yet |
| R9 | noise budgeted at typical | output units at Vov 0.2 V, Cf 8 pF | bench `noise` at every corner |
| R10 | output mismatch needs its own cascode bias | the mirror block has its own cascode bias leg (icas, 2 µA) at the output density; outputs of 4 units (50 µm²) at Vov ≈ 0.2 V | row mismatch (stretch, 30 fixed-seed samples) and gmr_mismatch |
| R11 | start-up time budget did not add up | the outputs settle with the core while std closes the bypass; std falls ~1 µs after st | rows startup_fast_*, startup_slow_*, restart_* |
