# tahgm: design notes

Each design failure met so far, with its cause and its fix. Figures come
from the schematic netlists (no block is drawn yet), from the runs named.
"dc sweep" means a plain ngspice deck outside CI that sweeps the supply of
the whole circuit at one corner.

## 1. std never held: the delay capacitor could not charge during the ramp

- Seen: first start-up run at tt, 1 µs ramp: t_ready_us = 999; std fell as
  soon as st fell, at VDD ≈ 1.17 V.
- Cause: the first delay charged its capacitor while st = 1 and discharged
  it through Rd after; during the ramp the logic runs below |Vtp|, so the
  capacitor never charged and the "delay" had already run out.
- Fix: polarity inverted. The capacitor is cleared by an NMOS while st = 1
  (it starts at 0 V from the zero-current state, which is the safe value)
  and charges through Rd only after st falls.

## 2. Ready asserted on the 100 µs ramp with the outputs 3.4 % low

- Seen: `make startup RAMP=100u` at tt: ready rose at VDD = 1.37 V with
  output 1 at 96.6 % of final; t_ready_us = 999. This is the failure that
  the second review's case 2 predicted.
- Cause: the first headroom replica (a PMOS diode at 6 times the core's
  density against a 70 % comparator) tripped at 1.36 V, while the core's
  current reaches 99 % of final only at 1.43 V (tt, dc sweep).
- Fix: the replica's PMOS diode runs at the core's density behind a
  res_high_po resistor (Rh ≈ 71 kΩ at 2.5 µA, about 0.11 V more supply than
  the core needs), with a matching resistor in its copy, against a 90 %
  comparator. In dc sweeps (schematic) it trips at 1.46–1.58 V over tt,
  ss −40 °C, ss 125 °C, ff −40 °C, ff 125 °C and res/cap crossed against the
  transistors, 0.09–0.19 V above the supply at which the core's current
  reaches 99 %, and below 1.62 V at each.

## 3. Ready window ratios drifted with the corner

- Seen: op of the whole circuit with every comparator leg held at 0.9 V:
  isense1 / copy A = 0.98 at tt, 0.84 at ff −40 °C with R high, 1.08 at ff
  125 °C; at 0.84 the window's low side never passes and ready never rises.
- Cause: the sense legs were narrow NMOS (W = 2.9 and 2.2 µm against the
  10 µm output unit) and the copies narrow PMOS (W = 4 against the core's
  W = 40); narrow-width effects differ between n and p and with the corner.
- Fix: both sides are built from units. The core's 10 µA PMOS legs are 10
  units of W = 4 L = 2; the ready copies are 2 and 3 of the same unit. The
  mirror's reference and outputs are 4 units of W = 2.5 µm each (L = 5, now 6: note 12) and
  each sense leg is 1 unit. The ratios (0.25 out / 0.2 core, 0.25 out /
  0.3 core) are unit counts: the window is 0.8 to 1.2 of the core current,
  measured 1.18 and 0.82 (with the keeper) at tt, ss −40 °C and ff 125 °C,
  1.09 and 0.82 at ff −40 °C, R high.

## 4. Ready high with the core creeping at 5 nA

- Seen: with the planted Schmitt fault, restart at tt: the core stayed at
  5 nA after the 20 ns pd pulse and ready went high.
- Cause: the window comparator is ratio-based and works at any current;
  the first keepers were off devices, leakage only.
- Fix: a keeper of six W = 0.5 L = 20 PMOS in series (gates at vss, about
  0.10 µA at tt, schematic op) into isense1: the window needs isense1 to beat copy A by
  more than that, so near zero current ready stays low. The fault run then
  shows ready low.

## 5. Restart figures failed on a steady output: integration ringing

- Seen: restart at tt, second release: t_out_us = 999 with the outputs at
  10.07 µA; the tail of the run alternated between 10.056 and 10.090 µA at
  every time step (0.34 % peak to peak against the 0.2 % flatness rule).
- Cause: the trapezoidal method rings on the 0.5 pF wire load that sits
  across each ideal 1.0 V bench source (the ammeter).
- Fix: the transient benches (startup, restart, idle) use `.option
  method=gear`. A tighter reltol (1e-4) did not remove it.

## 6. The start-up table had no sample at 0 V

- Seen: `tools/startup_timing.py` rejected the first start-up run: the
  supply source did not ramp from 0 V in the table.
- Cause: with `uic`, ngspice's first written point is after t = 0, already
  on the ramp.
- Fix: the bench holds the source at 0 V for 0.1 µs before the ramp; the
  script finds the ramp's start from the last 0 V sample.

## 7. DC sweeps fell back to ngspice's transient operating point

- Seen: `make sim` at tt took about 6 minutes, nearly all in the
  compliance bench (4 .dc sweeps of 118 points); its log showed "Dynamic
  gmin stepping failed" at every point. The first full `signoff run`
  (schematic) then gave compliance at ss of 1.52, 0.04, 2.08 and 0.90 %
  for four identical outputs, with "source stepping failed" and
  "Transient op started" at 238 points: those points were not operating
  points of the circuit. The line bench did the same.
- Causes found: in a core-and-mirror deck, the mirror's first cascode
  bias (a two-device self-cascode stack fed from the core's cascoded PMOS
  leg) caused it; replaced by one weak diode, which cleared that deck. In
  the whole circuit (31-point sweep at tt), taking out the start-up's
  first Schmitt feedback pair (XMQFP, XMQFN) cleared every point, and
  taking out its headroom replica all but 2; both are needed, so the
  benches changed instead.
- Fix: line and compliance are transient staircases (the supply, or each
  output in turn, held at each level and sampled at its end); a
  compliance run at ss takes 12 s instead of about 10 minutes and gives
  0.038 % on each output. The .op-based benches (gm, noise, psrr,
  loopgain, and the operating points that the start-up and restart
  benches write) start from a .nodeset near the running state, and
  `tools/gmr.py` fails a gm run whose four outputs differ by more than
  10 % (note 9).

## 8. Sense-leg currents off by the narrow-width effect

- Seen: first window sizing (sense W = 2.4 and 1.8 µm) gave 2.0 and 1.45 µA
  where 2.4 and 1.8 were meant.
- Fix: superseded by note 3 (units).

## 9. gm times R of 6.2 at ss, -40 °C: a failed operating point

- Seen: first full `signoff run`: gm at ss, -40 °C gave gmr = 6.23 and
  output 1 at 255 µA, outputs 2 to 4 at 7.26 µA.
- Cause: the .op failed (gmin and source stepping both failed) and ngspice
  silently used its transient fallback, which left the replica's source
  node wrong.
- Fix: a .nodeset near the running state in the .op-based benches (the
  run then converges: gmr = 1.009, outputs 7.26 µA); `tools/gmr.py` fails a
  run whose outputs differ by more than 10 %, tested in
  `tests/test_gmr.py`.

## 10. Outputs 1 % low when ready rose at ss: reference slew and a weak bypass

- Seen: `signoff sim ... restart --corner ss`: ready rose 2.8 µs after the
  release with output 1 at -1.09 %; before the bypass was widened the
  outputs needed 2.9 µs to settle.
- Cause: after the release the core settles in 0.1 µs, but the reference
  line (iref, joined to Cf through the bypass: about 10 pF) slews at the
  core current (7.3 µA at ss) and needs about 1 µs; the bypass gate (W = 1
  µm NMOS; its PMOS is off at mid-rail at ss) had ~55 kΩ, so vngf lagged
  iref. std fell 1.7 µs after st.
- Fix: bypass NMOS and PMOS W = 4 µm; Cd from 3.9 to 5.4 pF, so std falls
  about 2.3 µs after st at ss (1.6 µs at tt). Restart at ss: t_out 1.73 and
  1.22 µs, t_ready 2.33 and 2.39 µs.

## 11. Supply rejection at 1 MHz below the stretch row (open, attempt 1)

- Seen: psrr 23.7 (ss), 25.3 (tt), 26.8 (ff), 23.0 dB (ff_cold) against 30 dB
  (`signoff run`, schematic).
- Analysis (ac run at tt): at 1 MHz the output current follows vngf
  (3.2 mV/V), which follows iref (7.2 mV/V) through the filter; iref moves
  because the core current itself moves (vng 6.4 mV/V, about 0.85 µA/V).
  At 1 kHz the figure is 43 dB.
- Attempt 1: 1 pF to vss on vnc, icas, iref, vng or the start-up's sns,
  one at a time: 25.0 to 25.4 dB, no gain.
- Attempt 2 (ac runs at tt, one change at a time): 2 pF from vpg to vdd,
  25.7 dB; 2 pF from vpc to vdd, 25.1 dB; 2 pF more on vng, 25.6 dB; 4 pF
  more on vngf, 28.0 dB, but that puts the filter's τ over its budget.
  An ammeter in the iref leg shows 0.84 µA/V at 1 MHz against 38 nA/V at
  1 kHz: the core's own current moves, so the fix belongs in the core's
  loop, not in the filter. Open.

## 12. Output mismatch 3σ just over the stretch row

- Seen: `signoff run` (schematic, 30 fixed-seed samples at tt): output 2
  against 3, 3σ = 2.01 % against 2 %, with output units of W = 2.5 L = 5
  (50 µm² an output).
- Fix: unit L = 6 (60 µm² an output, Vgs − Vth 0.23 V, gm/I 8.4 /V):
  3σ = 1.67 % in the same 30-sample run (`signoff sim signoff/tahgm.toml gm
  --corner tt --samples 30`). Restart, start-up, noise and compliance
  were rerun at the corners after the change (see the README's table).

## 13. Filter time constant above its budget at res/cap high, 125 °C

- Seen: ac deck of the whole circuit (vngf/iref at −3 dB, outside CI,
  schematic) with Rf = 36 kΩ: τ = 0.35 µs at tt, 0.45 µs at ss 125 °C and
  0.47 µs at ff 125 °C with res/cap high, against the plan's 0.45 µs (the
  specification's bound is 0.5 µs).
- Cause: the output units grew (note 12), and with them the gates on vngf.
- Fix: Rf = 33 kΩ: τ = 0.32, 0.42 and 0.43 µs at the same points.
