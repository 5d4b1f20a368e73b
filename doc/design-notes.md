# tahgm: design notes

Each design failure met so far, with its cause and its fix, and the table of
the crossings run outside CI. Notes 1 to 13 come from the schematic netlists,
before any block was drawn; from note 14 on, each figure says whether it
comes from the schematic or from the extracted netlists of the four drawn
blocks (tahgm_ready stays a schematic), and names its run. "dc sweep" means
a plain ngspice deck outside CI that sweeps the supply of the whole circuit
at one corner.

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

## 11. Supply rejection at 1 MHz below the stretch row (attempts 1 and 2; attempt 3 in note 21)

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
  loop, not in the filter. You find the third attempt in note 21.

## 12. Output mismatch 3σ just over the stretch row

- Seen: `signoff run` (schematic, 30 fixed-seed samples at tt): output 2
  against 3, 3σ = 2.01 % against 2 %, with output units of W = 2.5 L = 5
  (50 µm² an output).
- Fix: unit L = 6 (60 µm² an output, Vgs − Vth 0.23 V, gm/I 8.4 /V):
  3σ = 1.67 % in the same 30-sample run (`signoff sim signoff/tahgm.toml gm
  --corner tt --samples 30`). Restart, start-up, noise and compliance
  were rerun at the corners after the change (you find them in the
  README's table).

## 13. Filter time constant above its budget at res/cap high, 125 °C

- Seen: ac deck of the whole circuit (vngf/iref at −3 dB, outside CI,
  schematic) with Rf = 36 kΩ: τ = 0.35 µs at tt, 0.45 µs at ss 125 °C and
  0.47 µs at ff 125 °C with res/cap high, against the plan's 0.45 µs (the
  specification's bound is 0.5 µs).
- Cause: the output units grew (note 12), and with them the gates on vngf.
- Fix: Rf = 33 kΩ: τ = 0.32, 0.42 and 0.43 µs at the same points.

## 14. Ready re-asserted after a brown-out with the outputs still low (design review R12)

- Seen: the `brownout` bench (supply from vdd to 1.1 V for 9 µs and to
  1.25 V for 3 µs, 1 µs edges, pd low) on the start-up as it stood before
  this fix, schematic, `signoff sim signoff/tahgm.toml brownout --corner tt`
  and `--corner ss`: t_ready_us = 999 at both (ready high while an output
  was more than 1 % off).
- Cause: during the dip the core keeps part of its current, so st stays 0;
  std was NAND(de, hd) with de from the delay capacitor, which nothing had
  cleared, so std fell the instant the headroom replica tripped on the way
  back up.
- Fix: Cd is cleared while st = 1 or the replica lacks headroom (XMDN2 on
  hdb), and charged through Rd only once both have released (XMDP2 in
  series). Same runs, extracted: t_ready 2.60–2.63 µs at tt; every corner
  and crossing in the table below (worst 3.53 µs at ss).

## 15. Extraction's resistor devices and MIM units; Rh, Rd, Rf re-derived (design review R14)

- Seen: Magic extracts res_high_po as the width-specific devices, and the
  kit generator's MIM unit is at most 30 × 30 µm, so the 63 × 63 µm Cf and
  52 × 52 µm Cd could not be drawn as one device each.
- Fix: every schematic and the gm bench's copy of R write
  res_high_po_0p35 / _0p69 / _1p41; under the models that signoff loads
  these are the kit's wrappers of the generic device, so the figures did
  not move (gm at tt, schematic: 10.082 µA before, 10.083 µA after).
  Cf is four 30 × 30 µm units (7.2 pF, from 7.9 pF) and Rf stays 33 kΩ:
  filter_tau on the extracted filter is 0.30–0.40 µs over tt, ss, ff at
  −40 and 125 °C (`signoff run signoff/tahgm_filter.toml`) and 0.41 µs at
  the worst crossing (ff, 125 °C, passives high). Cd became four units
  (note 16); Rd stays 4 × 75 µm; Rh was re-derived twice (notes 23 and 18).

## 16. Slow transistors with fast passives: the shortest delay against the slowest settling (design review R13)

- Seen: on the start-up before these fixes, schematic, `signoff sim
  signoff/tahgm.toml restart gm --corner ss_cold_low` (ss, −40 °C, 1.62 V,
  passives low): ready rose 1.45–1.50 µs after release, 0.1 µs after the
  outputs settled (1.34 µs); the gm bench's .op fell back at −40 °C
  (gmr 999, iout1 255 µA).
- Cause: with passives low Rd·Cd is shortest while ss transistors slew the
  reference line slowest.
- Fix: Cd from three to four 30 × 30 µm units (7.2 pF): restart at
  ss_cold_low, extracted, t_out 1.33–1.38 µs and t_ready 2.51–2.73 µs; the
  gm .op converges there at −40, 27 and 125 °C (gmr 0.965–0.991,
  `make crossings`). ss with passives low at −40 and 125 °C are corners of
  signoff/tahgm.toml.

## 17. A 20 ns pd pulse left ready high for 7 ns on the drawn start-up at ss

- Seen: with the start-up drawn, `signoff sim signoff/tahgm.toml restart
  --corner ss` (extracted): t_ready_us = 999 on the release after the
  pulse. pd fell 21.6 ns after it rose; std rose only at 26 ns (20.4 ns on
  the schematic), and in between the window comparator, with both of its
  currents collapsing together, let ready rise.
- Cause: pd reached std only through st, the clear of Cd (7.6 pF with its
  extracted plate capacitance, by a W = 2 µm NMOS) and the Schmitt; the
  drawn wires added 10–40 fF to each of those nets.
- Fix: std = NAND(de, hd, pdl), so pd sets std two gates after it rises,
  and the clear device is W = 8 µm, so d passes the Schmitt within the
  pulse and de is low when pd falls. Same run: std high 7 ns after pd
  rose; t_ready 3.77 and 4.00 µs.

## 18. The operating point rested in the no-headroom state at ff, −40 °C

- Seen: `signoff sim ... psrr --corner ff_cold` printed 14.3 dB
  (schematic) and 12.3 dB (extracted): its .op had hd = 0.76 V, hdb = 1,
  so std = 1 and the filter was bypassed. A transient from that point kept
  it for 20 µs: a stable state at 1.98 V, not a numerical one.
- Cause: the comparator's threshold devices (XMHK, and XMHS through its
  switch) had hd as drain voltage while the replica's unit sat behind a
  cascode: at ff, −40 °C XMHK carried 0.93 of the replica's current
  instead of 0.86, and XMHS another 0.07, so with hdb = 1 the two sides
  balanced.
- Fix: the threshold devices sit behind a cascode on vnc (XMHKC) like the
  replica's unit, and the hysteresis device is W = 0.5 L = 20 (≈ 0.03 of a
  unit); Rh from 65 to 88 µm puts the trip back above the core's 99 %
  point. The .op at ff_cold now has hd = 1.79 V, std = 0, and psrr there
  reads 19.6 dB before note 21's change.

## 19. Drawing: implants, grid and metal rules

- nsdm.1/psdm.1: tap strips 0.5 µm apart, and the generator's own n-implant
  on units at a 7 µm pitch, put implants 0.17–0.25 µm apart (rule 0.38 µm).
  Fix: strips 0.8 µm apart; one implant rectangle over each array row.
- Cuts off the 5 nm grid where a strip's ends did not add up to a multiple
  of 10 nm. Fix: the drawing base snaps every via and contact run to the
  grid inside its box.
- met1 minimum area on the generator's unused top gate contacts. Fix:
  topc = 0 where the gate is contacted at the bottom only.
- The base's via enclosure is the larger of the two metals' on every side,
  so met2 stripes under a via2 are at least 340 nm tall (kept: never
  illegal).

## 20. The mirror-alone compliance sweep stepped gmin at every point

- Seen: `signoff sim signoff/tahgm_mirror.toml mirror_compliance` with
  100 MΩ across the bench's current sources: every .dc point logged
  "Starting dynamic gmin stepping … completed" (none failed, no transient
  operating point) under signoff's ngspice settings.
- Cause: not found; a 10 µA source into the cascoded reference diode alone
  shows it, and small netlist changes turn it on and off. The results are
  solutions: dev_pct moves smoothly with the source resistance (0.0344 to
  0.0353 % from 10 MΩ to 1 GΩ).
- Fix: 1 GΩ across each bench source (about the output resistance of a
  cascoded PMOS leg); the logs at tt, ss −40 °C and ff are then clean.

## 21. Supply rejection at 1 MHz, attempt 3: the PMOS gate line's capacitance to ground

- Analysis (ac runs at tt, schematic, 0 V ammeters in the core's legs):
  at 1 MHz vpg − vdd moves 5.25 mV/V (0.20 mV/V at 1 kHz) and vpc − vdd
  40 mV/V; the ten-unit PMOS bank's gm × 5.25 mV/V and gds × 28 mV/V add up
  to the 0.78–0.84 µA/V measured in the PMOS legs, while M2's leg carries
  0.52 µA/V: the difference is the current that vpg's capacitance to
  ground (its 40 fF route estimate and junctions) takes. Taking the route
  capacitor out gave 33.9 dB; holding vpc on vdd, or taking the route
  capacitors off vng or icas, changed nothing. 2 pF from vpg to vdd (note
  11) barely helps because vpg sees gm·(1 − loop gain) ≈ 55 µS.
- Change: one MIM unit, XCN2, from vdd to n2 (M2's cascode source): a
  rising supply pushes C·dV/dt into n2, which MNC2 passes on as less M2
  current at vpg, cancelling the current lost to ground. Sized on the
  extracted core (`signoff sim signoff/tahgm.toml psrr --corner C`, w = l
  swept 5 to 7.5 µm): 6.7 µm gives the best worst corner.
- Result, extracted: 37.4 (tt), 34.2 (ss), 46.3 (ff), 30.1 (ff_cold), 30.5
  (ss_cold_low) and 29.9 dB (ss_hot_low); before the change 22.3 dB at tt.
  The stretch row stays missed by 0.1 dB at ss_hot_low: it is a
  cancellation, and the MIM follows the cap corner while the route
  estimate does not. Start-up, restart and loop gain at tt did not move
  (t_ready 2.88/2.85 µs, lg 0.568). It has to be re-tuned once the route
  of vpg between the blocks is drawn.

## 22. Mismatch on the drawn core and mirror

- `signoff sim signoff/tahgm.toml gm --corner tt` (30 fixed-seed samples)
  with the core and mirror drawn, before note 21's capacitor: output 2
  against 3, 3σ = 1.78 % extracted against 1.67 % on the schematic (note
  12); gm·R over the samples 0.957–1.039 against 0.962–1.037.
- With every change up to note 24, `signoff run signoff/tahgm.toml --only
  spec`: 3σ = 1.84 % extracted and 1.41 % on the schematic (`signoff sim
  ... gm --schematic`); gm·R 0.919–1.032 extracted (sample 9 low, output
  8.93 µA) and 0.966–1.027 on the schematic. Each added instance draws
  its own mismatch, so the samples' draws change with the netlist: the two
  views, and the runs before and after a change, are different sets of
  30. The extracted core draws its wide cascodes as several fingers, each
  its own draw. Both rows stay within their limits; gm·R's lowest sample
  has 2 % of margin.

## 23. The headroom replica tripped inside the supply range, with no hysteresis (design review R15)

- Seen: the `headroom` bench (supply 1.2 → 1.98 → 1.2 V at 13 mV/µs) on
  the start-up before this fix, schematic, `signoff sim signoff/tahgm.toml
  headroom --corner ss_cold_low`: the replica reported headroom at
  1.583 V on the way up and lost it at 1.581 V on the way down (1.4 mV of
  hysteresis; 1.7 mV at tt). Once the replica re-arms the delay (note 14),
  a supply resting near 1.58 V, or ripple on it, could hold std high.
- Fix: a switched threshold device adds a little more pull-down while hd
  = 0 (hysteresis), and Rh went from 75 to 65 µm; after note 18 the
  threshold devices sit behind a cascode and Rh is 88 µm. Extracted, same
  bench, every corner and crossing (`make crossings`): rising trip
  1.46–1.57 V, falling trip 29–138 mV above the supply at which the
  outputs reach 99 %, hysteresis 39–48 mV. The rows headroom_trip,
  headroom_margin and headroom_hysteresis hold it in CI.

## 24. The start-up benches' reference operating point fell to zero current at ss with passives low (schematic)

- Seen: `signoff sim signoff/tahgm.toml startup restart --schematic` after
  notes 17 and 18: t_out and t_ready 999 at ss_cold_low on both ramps and
  on restart, while the same runs on the extracted netlists passed. The
  run's .op had failed (gmin and source stepping) and ngspice's transient
  operating point had settled at 0.18 nA, so no output was within 1 % of
  the "operating point".
- Cause: the .nodeset guessed only the core's and filter's lines; the
  start-up's latches (two Schmitt triggers, the headroom comparator, the
  delay) were left for the solver to find.
- Fix: one nodeset file, `benches/running_state.inc`, included by every
  .op-based bench on the top (gm, noise, psrr, startup, restart,
  brownout), guesses the start-up's logic nodes at their running levels
  too; loopgain's own nodeset does the same. No run log of those benches
  at any corner, schematic or extracted, shows a transient operating
  point since.

## 25. The model's linear temperature law missed the far end of the range

- Seen: reference-leg current I0 of the whole circuit at tt, 1.8 V, from an
  operating-point deck on the extracted netlists at −40, −30, 0, 17, 27,
  37, 85, 115 and 125 °C: 8.478, 8.728, 9.453, 9.851, 10.082, 10.310,
  11.371, 12.006 and 12.214 µA. A coefficient a_T fitted 10 °C inside
  either end and carried linearly, I0·(1 + a_T·ΔT), gives 12.60 µA at
  125 °C from −40 °C (+3.2 %) and 8.778 µA at −40 °C from 125 °C
  (+3.5 %): over the model row's 3 % at the corners that sit at an end of
  the range.
- Cause: the current of a constant-gm reference goes as 1/(µ·R²), and
  the mobility is a power of absolute temperature; the current is concave
  in T, so a tangent at one end overshoots at the other.
- Fix: the model keeps a_T as the fractional coefficient at T0, and
  carries it as a power law, I0·(T/T0)^(a_T·T0) with T in kelvin. From
  the same currents: 12.275 µA at 125 °C from −40 °C (+0.5 %) and 8.498 µA
  at −40 °C from 125 °C (+0.2 %). The model bench (`signoff sim
  signoff/tahgm.toml model`, extracted) then gives err_pct 0.11 % at tt
  and at most 1.48 % (ss_cold_low, at its 125 °C check point).

## 26. The model's noise: a pole that ngspice's .noise does not apply

- Seen: the transistors' output-noise density at tt (extracted, model
  bench's .noise) falls about as f^−0.9 (power) below 100 kHz and rolls off
  above the gate filter's pole near 300 kHz (45.2, 8.6, 2.9 and
  1.7 pA/√Hz at 1 kHz, 100 kHz, 1 MHz and 10 MHz). White plus flicker
  through the densities at 1 kHz and 100 kHz gives a white level of
  7.4 pA/√Hz, about 24 nA over 1 kHz–10 MHz against the transistors'
  8.4 nA. A model with the filter's pole (an internal node with a ddt
  term, the noise injected there), fitted at 1 kHz, 30 kHz and 1 MHz,
  gave 29.3 nA in the model bench: ngspice's .noise left its density flat
  at any pole frequency; with fn = 1 kHz in a test deck its density
  was 10 pA/√Hz from 10 Hz to 1 MHz, while an .ac through a node of the
  same kind (pd to the outputs, through the core state's lag) rolled off
  as expected (−6.6 dB at 1 MHz for a 0.53 MHz pole).
- Cause: in this ngspice (45) with OpenVAF's OSDI, a noise source on an
  internal node is not shaped by that node's reactive part (seen here,
  in a one-node test module; not traced further).
- Fix: the model keeps white plus flicker, as the architecture gives it,
  and fits them to the two figures a user sizes against: the density at
  1 kHz and the power over 1 kHz–10 MHz, the band of the noise row. Its
  integrated noise then equals the transistors' (8.420 against 8.419 nA at
  tt; 6.85 to 11.20 nA over the corners). Its density is lower than the
  transistors' between about 10 kHz and 1 MHz and higher above; the
  datasheet says so. The four outputs share one noise node, since their
  gates share one filtered line.

## 27. The model's ready asserted with the outputs 8 % low on a 1 ms ramp

- Seen: first `make longrun`: t_ready_us 999 at tt, ss and ff;
  tools/startup_timing.py reported ready high while an output was outside
  ±1 % of its final.
- Cause: ready switched when the lagged core state passed 0.9, and the
  supply gate (width 20 mV about 1.45 V) let the outputs rise over about
  0.1 V of supply: on a slow ramp the state followed the gate, and ready
  rose with the outputs at 90 %.
- Fix: ready switches at 0.995 of the lagged state and the gates are
  10 mV wide. `make longrun`: t_out_us 0 and t_ready_us 0 at tt, ss and
  ff (the model settles before the supply passes 1.62 V, as the
  transistors do on the 100 µs ramp).

## 28. The model's operating point failed with ready's sharper switch

- Seen: after note 27, every operating point of the model deck failed
  (gmin and source stepping, then "Transient op failed").
- Cause: ready's logistic exp((0.995 − V(r))/5e-4) overflows when the
  state starts at 0, and its derivative is then not a number.
- Fix: the gates and ready's switch are written with tanh, which
  saturates; the model bench's operating points converge at every corner.

## 29. Supply current in power-down rose to 8.5 µA for tens of ms after power-up

- Seen: the datasheet's power-down bench (`signoff sim
  datasheet/tahgm_datasheet.toml pdcurrent`, extracted; pd high from the
  first instant, a 300 ms run): the supply current peaked at 8.5 µA at ff
  (125 °C) and 1.67 µA at tt before it settled at 377 nA and 0.55 nA.
- Cause: in power-down the headroom comparator is unbiased (vng = vnc =
  0), so nothing drives hd; it drifted by leakage and crossed the hdb
  inverter's threshold slowly, drawing its crowbar current for 10 to
  30 ms.
- Fix: XMHPD holds hd at 0 while pd is high: no headroom, so Cd stays
  cleared until the core runs, the safe state. The same bench at ff on the
  schematic: peak 0.378 µA, settled 0.377 µA (leakage at 125 °C).
  Start-up, restart, brown-out, headroom and idle rows on the schematic
  at every corner: the same figures as before (startup 0.99 / 3.39 µs,
  restart 1.75 / 3.38 µs, brown-out 0.76 / 3.09 µs, worst at ss). The
  device is drawn in tahgm_startup's row: drc, lvs, pex and its row pass
  (`signoff run signoff/tahgm_startup.toml`), 30 330 µm².
- After it, the whole circuit (`signoff run signoff/tahgm.toml`, extracted)
  passes every row; the added instance changes the mismatch samples'
  draws (3σ 1.75 % for 1.84 %), and the supply-rejection stretch row reads
  29.96 dB at ff_cold and 29.98 dB at ss_hot_low (29.9 dB before).

## 30. The start-up bench never started from the zero-current state (design review R17)

- Seen: the start-up deck ran `.tran ... uic` and included the running-state
  nodesets (`benches/running_state.inc`, note 24). SPICE's UIC loads nodesets
  as initial conditions, so every ramp began with vng near 0.71 V and vngf
  near 0.75 V while the supply was at 0 V; the sense saw the charged vng,
  and the datasheet's start-up plot showed outputs before the supply rose.
- Fix: the deck holds no nodeset. It sets `.ic` 0 V on every gate line
  (vpg, vpc, vng, vnc, iref, vngf, icas) and on the start-up's latch and
  delay nodes, runs `reset` after its reference operating point, and
  writes the gate lines into its table; `tools/startup_timing.py startup`
  refuses a table whose gate lines are more than 10 mV from 0 V at any
  sample before the supply ramps (tests, and the committed case
  `startup_charged`, which must fail). The reference operating point needs
  no nodeset: while the core is off the start-up injects, so zero current
  is no DC solution; a reference that fell elsewhere would fail the run,
  since every output must settle within 1 % of it. It converged to the
  running current at all six corners on the extracted blocks and on the
  schematic (the same values, to 0.03 %, as with the nodesets); after note
  31's larger core it needed `option noopiter` (note 33).
- A second failure on the way: the first zero-state run was refused by the
  new check, icas at 61 mV at the first sample (tt). The output pins step
  from 0 to their ammeters' 1.0 V at the first time point and couple
  through the output cascodes' gate-drain capacitance into icas. The pins
  now start at 1.0 V (`.ic`), and the largest gate line before the ramp
  is 16 µV (icas, ff).
- The other decks that run `.tran ... uic` (compliance, headroom, idle,
  line, startup_leak, the model's long ramp, the datasheet's pdcurrent)
  include no nodeset; read for this, not changed. The long ramp writes the
  model's core state (node n1#c) in place of the gate lines; its first try
  wrote no table at all, since a vector named `c` is ngspice's built-in
  speed of light, one value long; it is named `core`.
- Figures, t_out / t_ready in µs after the supply passes 1.62 V, 1 µs
  ramp, extracted blocks (`signoff sim signoff/tahgm.toml startup --at
  ramp=1u`, each corner); before, the deck with nodesets:

  | corner | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low |
  |---|---|---|---|---|---|---|
  | before (nodesets as initial conditions) | 0.47 / 2.90 | 1.17 / 4.05 | 0.67 / 2.33 | 0.69 / 3.41 | 1.20 / 2.77 | 0.94 / 2.71 |
  | from the zero state | 1.19 / 2.86 | 1.97 / 3.97 | 0.90 / 2.26 | 1.49 / 3.39 | 1.56 / 2.70 | 1.09 / 2.59 |

  The outputs take up to 0.8 µs longer from the true zero state; ready
  moves less, since std's delay starts when st falls in both. The 100 µs
  ramp gives 0 / 0 µs at every corner in both.

## 31. gm·R under mismatch, σ 2.0 % over 300 samples (design review R18)

- Seen: `signoff sim signoff/tahgm.toml gm --corner tt --samples 300`,
  extracted: gm·R 0.920–1.055, mean 0.998, σ 2.00 %; the lowest sample
  2 % from the 0.9 limit.
- The kit's mismatch model varies the threshold only: σVth = A/√(W·L) with
  A = 3.356 mV·µm for nfet_01v8 and 5.856 mV·µm for pfet_01v8; res_high_po
  2.06 %·µm for the body and 6.3 %·√µm for the contact head.
- Budget: each term is the sensitivity of gm·R to one group's threshold
  (±2 mV gate offsets on one group at a time, or ±1 % on a resistor, in
  copies of the gm bench's extracted tt deck run outside the project) times
  that group's σ. Square-law check: M1 against M2 ΔV/(I·R) = 1.43 %/mV
  (measured 1.02–1.03); MP1 against MP2 (gm/I)p = 12.9 /V, 1.29 %/mV
  (measured 1.04–1.05); MP5 against MP2 0.65 %/mV (measured 0.80, since gm
  goes as I^0.63 here); output 1 against the reference 0.42 %/mV (measured
  0.53).

  | term | sensitivity | σ before | term before | σ after | term after |
  |---|---|---|---|---|---|
  | M1 (4 units) | 1.02–1.03 %/mV | 0.946 mV | 0.96 % | 0.435 mV | 0.45 % |
  | M2 (16 units) | 1.02–1.03 %/mV | 0.473 mV | 0.48 % | 0.218 mV | 0.23 % |
  | MP1 (10 units) | 1.04–1.05 %/mV | 0.655 mV | 0.69 % | 0.436 mV | 0.46 % |
  | MP2 (10 units) | 1.85 %/mV | 0.655 mV | 1.21 % | 0.436 mV | 0.81 % |
  | MP5 (10 units) | 0.80–0.81 %/mV | 0.655 mV | 0.52 % | 0.436 mV | 0.35 % |
  | mirror reference, output 1 (4 units each) | 0.53 %/mV | 0.463 mV | 0.25 % each | 0.463 mV | 0.25 % each |
  | core R, bench copy of R | −0.90, +1.00 %/% | 0.447 % | 0.40, 0.45 % | 0.197 % | 0.18, 0.20 % |
  | cascodes, MP3, MP6, MN4, the replica | ≤ 0.03 %/mV | | < 0.05 % | | < 0.05 % |
  | root of the sum of squares | | | 1.96 % (measured 2.00 %) | | 1.19 % (measured 1.24 %) |

- Fix: M1, M2 and MN4 units W=2 L=2 to W=4 L=4; the PMOS unit of MP1,
  MP2, MP5, MP3, MP6 and the ready block's copies W=4 L=2 to W=6 L=3; R as
  four res_high_po_2p85 segments, l = 13.92 (was _1p41, l = 6.45), which
  halves its mismatch (the contact head is a smaller share) and brings the
  current back to 10.08 µA (the L=4 units alone gave 9.80 µA). Every W/L is
  kept; the gm bench's replica and copy of R follow the core's unit and R.
- Result, same command: 0.955–1.029, mean 0.995, σ 1.24 % (the lowest
  sample 3.2σ below the mean, 5.5 % above the limit). CI's 30 samples:
  0.970–1.017 (was 0.920–1.034). With notes 35 and 36 in (their devices
  draw their own samples, so the set differs), the same command gives
  0.963–1.027, mean 0.995, σ 1.23 %; CI's 30 samples 0.973–1.013.
- Cost: vpg's gates 1.59 to 3.47 pF, vng's 0.64 to 2.21 pF (tt operating
  point, extracted). Start-up ready at ss 3.97 to 4.07 µs, restart ready
  after the 20 ns pulse 4.03 to 4.10 µs; the outputs settle sooner (ss
  1.98 to 1.84 µs), since the core current and its gm rise with the
  larger vpg line's charge only at the start. The core's drawing is 6 821
  µm² (was 5 788). Supply rejection drops (note 34).

## 32. The headroom replica tripped 89 mV below the outputs' 99 % point once the core's units grew

- Seen: `signoff run signoff/tahgm.toml --only spec`, note 31's core with
  the start-up unchanged: headroom_margin −89 mV at ss and below zero at
  four of the six corners; brownout_ready 999 at ss, ff_cold and
  ss_cold_low.
- Cause: the start-up's copies of the M1 unit (W=2 L=2) sat on a vng set by
  W=4 L=4 units and carried 1.88 µA instead of 2.5 µA at tt; the core's
  PMOS at L=3 also needs 15 mV more source-gate voltage than the L=2
  replica.
- Fix: the sense copy XMS and the replica's unit XMHM on the new M1 unit
  (W=4 L=4), the threshold XMHK at W=3.44 L=4, the replica's PMOS XMHP and
  XMHQ at the core's L and density (W=15 L=3). Margin back to 25.5 mV
  worst (ss; it was 28.2 mV); brown-out rows met at every corner.

## 33. The start-up bench's operating point fell to 0.2 nA at ss on the schematic

- Seen: `signoff sim signoff/tahgm.toml startup --schematic` with notes 31
  and 32: both ramps at ss printed 999; ngspice's dynamic gmin, true gmin
  and source stepping all failed and it fell back to a transient operating
  point at 0.19 nA. The extracted runs passed. The replica's new size set
  it off: back at W=10 L=2 the solve converged.
- Cause: since note 30 the deck has no nodeset, so the solve depends on
  where the first Newton pass leaves it.
- Fix: `option noopiter` before the operating point, which goes straight
  to gmin stepping. The running point is found at all six corners in both
  views; the extracted figures are unchanged, and ss on the schematic reads
  1.68 / 3.47 µs.

## 34. Supply rejection at 1 MHz fell to 26.2 dB with the grown core (XCN2 re-sized)

- Seen: `signoff sim signoff/tahgm.toml psrr`, extracted, note 31's core
  with XCN2 at 6.7 µm: 24.6 dB (ss_cold_low), 25.5 dB (ss_hot_low), 35.1 dB
  (tt); 29.96 dB worst before.
- XCN2 w = l swept in copies of the psrr bench's extracted decks (worst
  corner): 0 µm 17.7 dB, 6.7 µm 24.6, 7.0 25.6, 7.1 26.0, 7.2 26.3, 7.25
  26.0, 7.3 25.7, 7.5 24.6, 8 22.0, 9 18.2 dB. ff_cold wants about 6.3 µm
  and the passives-low corners about 9 µm, so one value only balances them.
- Isolating the change (worst corner at 6.7 / 7.2 µm): the old PMOS unit
  with the grown NMOS 26.9 / 26.7 dB; the old NMOS and R with the grown
  PMOS 26.3 / 26.1 dB: the PMOS growth costs the most. An ideal 1 or 3 pF
  from vpg to vdd, tried in a copy, does not recover it (26.3 dB at best).
  The likely cause, not proven: vpg's pole (its conductance over its
  larger capacitance) now sits near 1 MHz, so the error to cancel scales
  with gm and moves with the corner.
- Drawn at 7.2 µm, extracted: tt 31.65, ss 28.74, ff 37.00, ff_cold 26.15,
  ss_cold_low 26.47, ss_hot_low 26.71 dB. The stretch row stays pending
  (it gates nothing); drawing vpg's and vpc's routes over a vdd shield is
  the planned cure (design review R21), with the macro.
- Drawing the grown core also met Magic's LU.2 (8 points of n-diffusion
  more than 15 µm from a p-tap in the 35 µm-wide array; a p-tap now runs
  across the array's middle, symmetric about its centre) and off-grid
  met3, via3 and met4 shapes from XCN2's placement (snapped to the 5 nm
  grid).

## 35. A clocked consumer on one output moved the others (design review R20)

- The case: output 2 sinks from a consumer's PMOS diode of the replica's
  size (5 units W=2 L=2, source on the consumer's 1.8 V supply), whose gate
  also drives the consumer's comparator tail (20 units, 4:1); a bench pulse
  source drives the tail's drain between 0.05 and 0.7 V at 200 MHz with
  50 ps edges through 100 Ω. Bench `kickback`; `tools/kickback.py` reads
  outputs 1, 3 and 4 against their currents before the clock: the largest
  peak-to-peak, and the largest mean shift over whole clock periods, each
  in % of the output's current. The pin sits at 0.47 to 0.64 V over the
  corners, inside the outputs' 0.45–1.62 V range.
- Seen on the mirror as it was (extracted, `signoff sim
  signoff/tahgm.toml kickback`, each corner): peak-to-peak 0.14 (tt), 0.17
  (ss), 0.19 (ff), 0.19 (ff_cold), 0.22 (ss_cold_low), 0.51 % (ss_hot_low);
  mean shift below 3·10⁻⁵ %. The review's 19 to 49 % was not reproduced by
  this bench. It was approached only by a reading that puts the replica's
  NMOS device between a supply and the pin with the "tail" below it: that
  tail conducts backwards (0.48 mA from the supply into the clock source)
  and drags the pin between 0.20 and 0.76 V, out of the outputs' range;
  there outputs 1, 3 and 4 swing 29.5, 29.3 and 41.5 % at tt, with a mean
  shift of 0.26 %. The committed bench is the in-range reading.
- The path, found in copies of the deck (extracted, tt) that hold icas,
  then vngf, at their operating values by an ideal source behind 1 Ω (an
  ideal source alone stopped at 0.96 µs, timestep too small): holding icas
  leaves 0.010, 0.009 and 0.003 % of the 0.131, 0.134 and 0.144 %; holding
  vngf changes nothing (vngf moves 0.6 µV). The kick travels through
  output 2's cascode gate capacitance into icas, the shared cascode gate
  line. In the out-of-range reading, holding icas still leaves 35.8, 33.3
  and 6.3 %: the rest crossed between the units' drain tracks, which ran
  side by side along the array and coupled 15 to 16 fF (extracted) to their
  neighbours.
- Fix: each output cascode's gate reaches icas through its own 100 kΩ
  res_high_po_0p35 (l = 100, ~10 ns with the gate), so a kick reaches the
  other outputs only through two RC sections; nothing is added on icas
  (each pF there would delay every start by ~0.7 µs at ss) or on vngf. The
  drawing puts the gate tracks and the units' drain tracks between vss
  shields (drain-to-drain coupling 1.3 fF). The mirror grows from 3 622 to
  6 706 µm².
- Result, same command: peak-to-peak 0.0089 (tt), 0.0087 (ss), 0.0132 (ff),
  0.0081 (ff_cold), 0.0175 (ss_cold_low), 0.0306 % (ss_hot_low), mean shift
  below 2·10⁻⁵ %; the project's rows kickback_pp (≤ 10 %) and
  kickback_mean (≤ 0.1 %) at every corner. In the out-of-range reading at
  tt: 41.5 to 12.0 % peak-to-peak, and the mean shift grows from 0.26 to
  0.96 % (vngf settles 0.86 mV above iref there; the source was not found,
  and the figure moves with reltol, so a numerical cause is not excluded).
  That reading is outside the outputs' compliance range and is not a row.
- Failures on the way: the resistors alone, before the shields, raised the
  out-of-range case from 30–42 % to 73–79 % (the drain tracks' coupling);
  LU.2 failed twice as the lanes and shields pushed rows away from the
  taps (li-only p-tap strips under the cascode row and across the middle
  channel, which met1 stubs cross); at ngspice's default reltol the
  ammeters carried 0.05 to 0.12 % of solver noise with the clock held still,
  as large as the disturbance (the bench runs at reltol 1e-4); the post
  script's first version refused ngspice's repeated time points (time must
  not decrease, and may repeat).

## 36. Ready waited on the passives' corner, not on the settling it guards (design review R19)

- Seen: extracted blocks, from the true zero state (note 30): ready 2.85 to
  3.97 µs after the supply passes 1.62 V, restart up to 4.03 µs and
  brown-out up to 3.55 µs (all at ss); std's delay was 2.05 (ss_cold_low)
  to 3.53 (ss_hot_low) times the outputs' settling after the release.
- Cause: std's delay was Rd·Cd, which follows the passives' corner, while
  the reference line charges as Cref·Vref/Icore. Not all of the settling is
  C/I either: its last percent is Cf through the filter bypass's
  on-resistance, which follows the transistors and the supply. On the
  schematic at ss, −40 °C, the cap corner high to low shortened the
  settling and a C/I delay by the same 1.26; the resistor corner high to
  low raised Icore 1.5 times (7.26 to 10.90 µA) and shortened the C/I delay
  1.41 times but the settling only 9 %.
- Fix: Cd (one MIM unit, 20.5 µm) is charged by Ic = Icore/20 once st and
  hdb have both released, until d passes the reference line's own Vgs: a
  detector NMOS of the mirror's unit (W=2.5 L=6) at a fifth of the
  reference's density, loaded by a copy of the core current, so db falls
  as d passes the reference's Vgs less 60 to 100 mV; a Schmitt trigger
  then gives de. t = Cd·Vtrip/Ic ≈ 1.1 pF (the MIM, the detector's gate,
  d's wiring, extracted) × 0.67 V / 0.5 µA ≈ 1.5 µs at tt: C/I like the
  settling, MIM against MIM at each cap corner, and a trip that follows
  Vref. The copy is five M1 units in series on vng behind a cascode on vnc
  (current that has passed the whole loop, as the sense) into a PMOS diode
  of the core's unit with 1:1 copies; it takes nothing from vpg. A keeper
  holds d at vdd once db has fallen, the detector's load is then off, and
  st, hdb and pd clear Cd as before (a 20 ns pd pulse: de falls in 14 ns
  at ss). The drawn start-up is 27 799 µm² (30 873 with Rd and four Cd
  units).
- Attempts, extracted unless said:
  1. A PMOS copy on vpg (W=4 L=4) charging Cd, a detector on 2 units behind
     vpc, which needed a vpg port. Cd 23 µm: ready 2.37 / 3.64 / 1.50 / 3.43
     / 2.31 / 1.78 µs (tt, ss, ff, ff_cold, ss_cold_low, ss_hot_low), restart
     up to 3.70: over 3.3 µs. Cd 20.5 µm met both targets (ready ≤ 3.11 µs
     over the three benches, at least 1.41 times the settling), but the
     supply-rejection stretch row fell to 24.1 dB (ss_cold_low): the copy's
     triode channel with Cd on its drain was capacitance from vpg to ground.
     Dropped.
  2. A copy on vng from single devices (schematic): one W=2 L=10 NMOS ran
     about 1.4 times its nominal share at ss and the delay's ratio drifted
     0.60 to 0.80 over the corners (ready 999 at ss and ss_cold_low); a
     W=20 L=2 PMOS diode against a W=4 L=2 copy gave 999 at four corners
     (the two widths likely sit in different model bins; not confirmed).
  3. The final structure with the copy switched off by db, Cd 24.5 µm: the
     100 µs ramp at ff_cold read 999, an output −1.22 % after ready, since
     the copy kicked vng as it turned off. Left on, Cd 24.5 µm: ready up to
     3.68 µs, restart 3.73 µs; Cd 21.5 µm on the first core met both
     (ready at most 3.05 µs).
  4. On note 31's grown core (more gate capacitance on vpg and vng), Cd
     21.5 µm gave ready 3.32 µs at ss on the 1 µs ramp; Cd 20.5 µm, with the
     copy on the grown core's units, gives the figures below.
- Result (`signoff sim signoff/tahgm.toml startup restart brownout`,
  extracted, each corner), ready in µs after the supply passes 1.62 V, the
  worst window of each bench; the outputs' settling beside it:

  | bench | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low |
  |---|---|---|---|---|---|---|
  | startup, 1 µs ramp: outputs / ready | 1.04 / 2.00 | 1.81 / 3.11 | 0.78 / 1.26 | 1.21 / 2.78 | 1.46 / 2.00 | 1.06 / 1.54 |
  | restart: ready | 1.79 | 2.94 | 1.11 | 2.35 | 2.02 | 1.58 |
  | brown-out: ready | 1.52 | 2.40 | 0.95 | 2.44 | 1.48 | 1.02 |

  Worst 3.11 µs (was 4.10 µs on the grown core with Rd·Cd); the 100 µs
  ramp 0 / 0 µs at every corner; ready was never high with an output off by
  more than 1 % (no 999). Iq at tt 46.8 µA (the copy and detector add
  0.5 µA). On the schematic ready follows the outputs by as little as
  0.11 µs at ss_cold_low (no wiring on d there, about 0.11 pF extracted);
  the targets are the extracted view's.

## 37. The start-up bench's reference point fell to a transient operating point at 0 V

- Seen: `signoff sim signoff/tahgm.toml startup --schematic` with attempt 1
  of note 36: 999 at ss and ss_cold_low, the outputs millions of percent
  from the "operating point".
- Cause: without a nodeset (note 30), gmin and source stepping converge or
  not depending on the netlist's order; ngspice's last resort, a transient
  operating point, evaluated the supply's PWL at t = 0 (0 V) and ran only
  10 µs.
- Fix: for the operating point the supply's PWL is altered to the full
  supply and the transient operating point runs 30 µs (`optran 1 1 1 10n
  30u 0`); `reset` restores the ramp before the run. With note 33's
  `noopiter`, no final run needed the last resort; where it was forced at
  ss its point agreed with a converged dc sweep to 1.6·10⁻⁶ of the current.

## 38. Operating points at ss, −40 °C, on the schematic, after the three changes

- Seen: `signoff sim signoff/tahgm.toml BENCHES --schematic`, everything of
  notes 30 to 37 in: at ss only, gm at −40 °C printed gmr 999 (output 1's
  replica at 270 µA), restart 999 on both releases (reference point at
  62 pA) and the model bench err_pct 170 %. In each the DC solver's
  dynamic gmin, true gmin and source stepping failed, and ngspice's last
  resort, a transient operating point, settled elsewhere. Every other
  corner, and every corner on the extracted blocks, converged.
- Cause, restart: that transient operating point starts from the sources'
  t = 0 values, and the pd source's waveform starts high, so it settled in
  power-down. Cause, gm: the replica's source sits on a 1 µF bench
  capacitor, which a short transient cannot settle.
- Fix: `optran 1 1 1 10n 30u 0` before the operating point in the gm and
  restart decks and in the model bench's decks (fewer, larger gmin steps,
  and 30 µs for the last resort); the restart deck holds pd low in its
  waveform for the operating point and `reset` restores it before the run.
  Restart at ss on the schematic now reads 1.10–1.61 / 2.33–2.42 µs and the
  model bench 0.98 %; the extracted figures are unchanged (gm tt 0.99402,
  ss 1.0072; restart ss 2.94 µs; model tt 0.277 %).
- Left open then, and corrected in note 40: gm at ss, −40 °C, on the
  schematic still failed its DC solve under signoff and printed 999. This
  note said that the same run.sp converged when run by hand; that hand run
  lacked signoff's start-up file (its `.spiceinit` sets `ngbehavior=hsa`),
  so ngspice read the kit in another compatibility mode. Run by hand with
  the file, it fails exactly as under signoff (note 40).

## 39. Ready rose with the supply while every output was at zero (design review R24)

- Seen: the start-up waveforms from the zero-current state. On a 20 µs
  ramp at ss, at a supply of 0.5 V, every node of the ready chain
  (isense1, isense2, ok1, nok, r0, rb) sat between 0.47 and 0.77 of the
  supply and ready at 0.61. The new figure ready_ramp (the largest ready /
  supply from 0.4 V until the outputs are within 1 % of their operating
  point, `tools/startup_timing.py`) on main c53c9b1, `signoff sim
  signoff/tahgm.toml startup` (extracted blocks, schematic ready block):

  | ramp | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low |
  |---|---|---|---|---|---|---|
  | 1 µs | 0.635 | 0.615 | 0.428 | 0.641 | 0.615 | 0.667 |
  | 100 µs | 0.006 | 0.612 | 0.076 | 0.638 | 0.612 | 0.017 |
  | 1 µs, 20 fF ready to vdd | 0.948 | 0.946 | 0.847 | 0.952 | 0.946 | 0.931 |
  | 100 µs, 20 fF ready to vdd | 0.674 | 0.945 | 0.081 | 0.948 | 0.945 | 0.024 |

  Every timing check compared ready with half the final supply, so
  t_ready_us was unchanged and no row saw it.
- Cause: below about 0.7 V (ss, −40 °C: |Vtp| about 1.1 V, Vtn about
  0.65 V) no gate of the chain has gain, so no node is driven: ready is
  set by the ratio of the output stage's subthreshold leakages and by the
  capacitive divider of its junctions and its load between the supply and
  ground. It follows its load, and a consumer's PMOS gate couples it to
  the supply. The logic cannot hold it low where the logic does not work.
- Attempt 1, the fix: a pull-down that needs no gain. 4 × res_high_po_0p35
  l = 100 (100.5 kΩ each at tt, 402 kΩ) from ready to vss in
  `tahgm_ready`. A resistor conducts at any supply: against the coupling
  of the load on a ramp it holds ready at R·C·dV/dt (25 fF on the 1 µs
  ramp to 1.62 V, about 16 mV), and against leakage at R·I_leak (15 nA at
  ff, 125 °C: 5 mV). In operation the output stage's PMOS (W = 2,
  L = 0.15) drives it high with a drop of well under 1 %, and it draws
  VDD/R only while ready is high: Iq at tt 46.8 → 51.3 µA (limit 70), now
  taken with ready above 0.9 of the supply (the idle deck prints 999
  otherwise). No MOS device can do this: at 0.4 V every one of them is in
  weak inversion, and a supply-low detector would need the gain that is
  missing. Counted against the alternatives: a larger R halves the static
  current but doubles ready's level on the ramp; 402 kΩ keeps the
  20 fF case at 0.05 on the 1 µs ramp, a quarter of the limit.
- After, same command (rows ready_ramp_fast and ready_ramp_slow, max 0.2):

  | ramp | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low |
  |---|---|---|---|---|---|---|
  | 1 µs | 0.0047 | 0.0033 | 0.017 | 0.0045 | 0.0025 | 0.0047 |
  | 100 µs | 0.00005 | 0.00008 | 0.013 | 0.0001 | 0.00006 | 0.0009 |
  | 1 µs, 20 fF ready to vdd | 0.040 | 0.038 | 0.048 | 0.049 | 0.029 | 0.032 |
  | 100 µs, 20 fF ready to vdd | 0.0004 | 0.0004 | 0.013 | 0.0005 | 0.0003 | 0.0012 |

  The 20 fF rows come from `signoff sim signoff/tahgm.toml startup --at
  cready=20f`: the start-up deck's `cready` (0 in every row) puts a
  capacitor from ready to the supply; the rows run with the deck's load
  unchanged. The worst ready time is unchanged: 3.11 µs before and 3.13 µs
  after on the 1 µs ramp at ss (startup), 2.94 µs restart and 2.44 µs
  brown-out before and after; ready still falls in the 20 ns pd pulse
  (restart) and stays low in the dips (brownout), both timed by the same
  script, which fails a window where ready is high with an output off by
  more than 1 %. The start-up block did not change.

## 40. The schematic gm point at ss, −40 °C: the ready chain had no guess

- Seen: note 38's open item, reproduced by hand with signoff's start-up
  file (`SPICE_USERINIT_DIR=build/signoff/tahgm.sim.gm/spice ngspice -b
  run.sp` in a copy of the run folder of `signoff sim signoff/tahgm.toml
  gm --corner ss --at temp=-40 --schematic`, on main c53c9b1): dynamic
  gmin, true gmin and source stepping fail, and the transient operating
  point leaves output 1 at 270.76 µA, since the replica's source sits on
  the bench's 1 µF and 30 µs cannot charge it.
- Cause: the benches' running-state guess (`benches/running_state.inc`)
  guessed the core, filter and start-up latches but not the ready chain,
  five logic stages in series from isense1 and isense2 to ready; with
  those nodes left between their states the stepping did not converge.
  A guess of the replica's source alone (iout1 at 1.0 V) changed nothing.
- Fix, in the benches: the running state guesses the ready chain too
  (isense1 low, isense2 high, ok1 high, nok low, r0 high, rb low, ready
  high), and the gm deck guesses the replica's source at 1.0 V. With the
  first, the same hand run converges at once (gmr 1.0073, output 1
  7.0927 µA, no stepping) on the pre-change ready block as well; the
  second keeps a fallback away from 270 µA. The gm bench's DC solve then
  converged at every corner and temperature on both views: in `signoff
  run signoff/tahgm.toml --only spec` (extracted) no gm run log holds a
  transient operating point, and three (tt, ff and ff_cold at −40 °C)
  needed true gmin stepping after dynamic gmin failed; in `signoff sim
  signoff/tahgm.toml gm ... --schematic` no gm run log holds a stepping
  message at all. Schematic gm·R 0.969 (ss_cold_low, 125 °C) to 1.014
  (ff_cold, 125 °C), 1.0073 at ss, −40 °C. Note 39's resistor on ready
  alone also let this point converge, but the guess is what keeps it from
  resting on the netlist's order. Every bench that includes the running
  state (gm, restart, brownout, noise, psrr, kickback and the model
  bench) was run again at every corner on both views (README, Results).
  Of all their run logs only one still ends in a transient operating
  point: the model bench's power-down point at ff_cold on the schematic,
  before this change as after it, where the guess of the running state
  disagrees with pd = 1; that point settles in power-down (0.21 nA) as
  it should.

## 41. The macro's first routes: ready rose in the bypass's kick, and the outputs coupled to each other

The macro (`layout/macro.py`, architecture: fifth block drawn, and the
whole IP as one macro) places the five drawn blocks in three rows with a
horizontal channel below and above each row and a spine of vertical
tracks at the left: from each block port a met3 lane runs straight up or
down out of the block, in a column where the block has no met3, to the
net's met4 track in the channel; a net in two channels, or a port of the
macro, has a met3 spine track. Every run below is on the extracted macro
(`signoff sim signoff/tahgm.toml BENCH --corner C`), which every bench
that instantiates tahgm now simulates.

- Seen, first drawing (tracks in the nets' alphabetical order, each port
  to the channel most of its net's ports reach): the 1 µs start-up at tt
  printed t_ready_us = 999 and ready_ramp = 0.997. Ready rose at 2.97 µs
  with every output 1.5 % low, 40 ns after std fell.
- Cause: std's route ran beside vngf's and iref's. The flat extraction
  gave 6.96 fF from std to vngf and 6.34 fF to iref (1.2 fF and 0.6 fF in
  the filter alone), the largest part from the filter's std lane 0.4 µm
  from its out lane over 46 µm. When std falls it opens the filter's
  bypass and, through that capacitance, pulls vngf down by 1.8 mV across
  Cf's 7.2 pF; ready rises on the same edge. With the estimated loads of
  the blocks' netlists (std 30 fF to ground) no bench could see it.
- Fix, in the routes: the lines that swing rail to rail (isense1,
  isense2, pd, std, ready) take the last tracks of every channel and of
  the spine, behind a 3 µm gap and a vss guard track; their lanes keep
  3 µm from the analog lines' lanes; each net's ports take the ways out
  of their blocks with the least lane length (a second channel and the
  spine counted as 50 µm), which sends the filter's std lane 20 µm down
  to its own channel instead of 64 µm up past Cf. After: std to vngf
  4.1 fF, and around ready's rise the outputs stay within −0.38 % (tt)
  and −0.65 % (ff_cold) of their operating point; t_ready 1.97 µs (tt),
  2.75 µs (ff_cold).
- Seen next: kickback_pp 13.6 % at tt (limit 10 %). The four outputs ran
  on adjacent spine tracks to the macro's top edge: 18 to 22 fF from one
  output to the next, so output 2's clocked drain (0.65 V at 200 MHz)
  drove the others' pins. Fix: a port of the macro on one block of the
  bottom row leaves straight down to the bottom edge, under the mirror,
  with no track or spine (5 fF each); kickback_pp 0.39 % (tt).
- Seen, once: lvs of tahgm_macro failed with vpc in two pieces and the
  start-up's vdd open. A port reached across its shape (a lane column off
  the labelled bus) had its via stack drawn with no metal back to the
  shape. Fix: such a stack gets a stub of the port's metal from the shape,
  checked against the block's own shapes like any extension.
- Seen, supply rejection (the psrr bench, before note 42): with vpg's
  track beside icas's (38.5 fF) 22.0 dB at ss_cold_low; with every
  channel and the spine ordered vss, vdd, vpg, vpc and a 2 µm gap before
  the other lines, 25.9 dB there.
- The blocks' benches that wire the leaf blocks themselves (idle,
  loopgain, the model bench, and each block's own bench) no longer carry
  the estimates: `tools/route_caps.py` writes `benches/route_caps.inc`,
  each route's capacitance to vdd and to vss (with its coupling to other
  lines) as the macro's extraction less the blocks' own, and `make check`
  fails when the committed file differs from a fresh extraction by more
  than 0.1 fF.

## 42. Supply rejection on the drawn routes: three attempts (design review R21 and R28)

Every figure from the psrr bench (1 MHz) on the extracted macro, with its
routes: `signoff run signoff/tahgm.toml` for the configured circuit, and
for the sweeps copies of that run's psrr decks rerun with signoff's
start-up file, one element added or changed in the macro's extracted
netlist (a capacitor from a net to vdd or vss, or a device's width).

| attempt | tt | ss | ff | ff_cold | ss_cold_low | ss_hot_low | worst |
|---|---|---|---|---|---|---|---|
| before, blocks with estimated routes (note 34) | 32.3 | 29.1 | 38.0 | 26.6 | 26.1 | 26.6 | 26.1 |
| 1: routes over a vdd shield, PMOS lines beside vdd (note 41), XCN2 7.2 µm | 27.5 | 25.4 | 31.2 | 22.4 | 27.6 | 27.3 | 22.4 |
| 2: XCN2 re-sized on the macro, 6.5 µm | 30.3 | 27.2 | 34.6 | 24.8 | 25.2 | 25.7 | 24.8 |
| 2, configured, after the ready block's fold (the README's run) | 30.1 | 27.2 | 34.4 | 24.7 | 25.4 | 25.8 | 24.7 |
| 3: MNC1 and MNC2 three times wider (R28), XCN2 6.5 µm + 20 fF | 28.5 | 26.7 | 32.0 | 23.4 | 24.0 | 23.3 | 23.3 |

- Attempt 1 (R21): vpg's and vpc's channel and spine tracks lie over a
  met2 vdd shield, and beside the vdd track. Their routes' capacitance
  (`benches/route_caps.inc`): vpg 7.5 fF to vdd and 28.7 fF to vss and
  other lines, vpc 4.6 fF and 29.4 fF. The figures fell: a capacitor from
  vpg to vdd (0 to 120 fF added) moves no corner by 0.05 dB, so vpg's
  route is not the 1 MHz path; the nets that are, found by adding 30 fF at
  each, are XCN2's n2, MP2's drain a2 and, less, vpc and the reference
  line. Which of the macro's shapes moved them from note 34's figures was
  not traced.
- Attempt 2: an added capacitor at n2 swept from −60 to +30 fF: ff_cold
  wants −60 fF (26.4 dB at best), ss_cold_low and ss_hot_low +30 fF (30.7
  and 30.6 dB). The balance, −20 fF, is XCN2 at 6.5 µm (configured): the
  worst corner 22.4 → 24.8 dB. No single size brings ff_cold to 30 dB.
- Attempt 3 (R28's cure, MNC2's headroom): MNC1 and MNC2 three times as
  wide (W 8 → 24 µm, Vdsat about 0.06 V) in the extracted netlist, and the
  n2 capacitor swept again: the 1.62 V corners want more capacitance, not
  less (best worst 23.3 dB). R28's diagnosis does not hold on the macro:
  the spread follows the corners' passives and transistors, not MNC2's
  knee. Two more readings: XCN2 as a fixed capacitor (no MIM corner) gives
  at best 25.9 dB (90 fF), so the MIM's corner costs about 1 dB; and 30 fF
  from vdd to vngf, iref, icas, a1, a5 or vnc moves ff_cold and the
  1.62 V corners in the same opposite directions as XCN2 does.
- Outcome: the stretch row stays missed, 24.7 dB at ff_cold on the
  configured macro (attempt 2), printed by signoff and listed in
  `signoff/pending`. What
  is left: the error at ff_cold is not cancelled by any one capacitance at
  the core, the reference line or the gate lines; its best in any of these
  sweeps is 27.1 dB (attempt 3's netlist, −20 fF at n2).

## 43. Drawing the folded start-up and the ready block

`signoff run signoff/tahgm_startup.toml --only drc,lvs` (DRC has no
corner), while folding the start-up into five rows (design review R23):

- nwell.2a (1.27 µm) and Magic's hvi.5 failed with PMOS 0.4 µm apart;
  abutting their wells then failed nsdm.1 (the tap implants 0.11 µm
  apart). Fix: PMOS 0.4 µm apart with an nwell bridge across the gap, so
  the wells merge and the implants stay 0.51 µm apart.
- With abutting PMOS, a join drawn through the zero-width gap between
  them sat 40 nm from a ring tie (m2.2). Fix: every gap is at least
  0.4 µm, enough for a join.
- A 0.4 × 0.4 µm met3 island under Cd's top-plate drop failed m3.6
  (0.24 µm²). Fix: a 0.34 × 0.8 µm drop.

The block went from 461.5 × 60.2 µm (27 799 µm²) to 94.6 × 67.8 µm
(6 419 µm²), its devices unchanged. tahgm_ready, drawn by the same
script (one row, the keeper's six L = 20 µm devices in a line under the
pull-down's resistors, 257.4 × 42.1 µm), passed drc and lvs at once; its
width then set the macro's, so it was folded too, into two rows
(124.0 × 25.9 µm, 3 211 µm²; the macro 68 629 → 54 286 µm²), where:

- `signoff run signoff/tahgm_ready.toml --only drc,lvs` failed psdm.1
  (0.38 µm) three times between the pull-down's segments stacked 0.25 µm
  apart: each res_high_po_0p35 unit brings its own psdm, the size of its
  box. Fix: one psdm rectangle over each gap; rpm stays 0.88 µm apart
  (rpm.2: 0.84 µm). ready_trip_low then 0.823 (ss) to 0.861 (ff),
  extracted, against 0.824 to 0.861 before the fold.

## 44. The model bench's schematic point at ff_cold, 1.62 V: a transient operating point

- Seen: `signoff sim signoff/tahgm.toml model --schematic` (2026-12-26
  00:23 UTC) gives err_pct 10.49 % at ff_cold, the worst at the check point
  with the supply at 1.62 V: the transistors' output 1 at 7.71 µA, the
  reference leg at 8.47 µA and the supply current at 108 µA (37 µA at the
  fit point). Its log: dynamic gmin, true gmin and source stepping fail,
  and the transient operating point ends with the headroom replica's
  comparator output hd at 1.44 V, between its states. Before the macro
  (README of 2026-12-25) this point gave 0.19 %. The extracted blocks,
  which CI judges, converge at the same point (0.05 % at ff_cold).
- Tried by hand on a copy of the run folder with signoff's start-up file:
  without the route capacitances, with XCN2 back at 7.2 µm, and with the
  running-state guess written with the schematic's hierarchical names; the
  point failed the same way each time. The cause was not traced; the
  schematic column of the README's results shows the miss.
- Since: on the schematic with the ratio codes (commit 78fb431's blocks;
  `signoff sim signoff/tahgm.toml model --corner ff_cold --schematic`,
  2026-12-26 03:15 UTC) the point converges by true gmin stepping, with
  no transient operating point: the reference leg at 6.90 µA, the supply
  current at 35.6 µA, the model within 0.008 %; err_pct at ff_cold is
  0.15 % (t125). Which of that commit's changes moved it was not traced.

## 45. The core's planted fault stopped building with the modes' schematic

- Seen: `signoff run signoff/tahgm_core.toml -j 2`, after XCPC was drawn
  into the core: drc, lvs, pex and core_loop_gain passed, and faults
  failed, since the fault's build (`make layout`) failed. `make layout`
  draws the macro too, and `layout/macro.py` reads each instance of
  `ip/tahgm.spice` from one line: the mirror's instance now runs on to a
  continuation line (`+ c1_0 ... tahgm_mirror`, its code pins), so the
  script took isense2, the first line's last word, for its cell and
  looked for `ip/isense2.spice`.
- Fix: the patch touches only `layout/core.py`, and only lvs of the core
  judges it, so its build redraws only the core (`make layout
  CELLS=tahgm_core`; `make layout` draws every block and the macro when
  CELLS is empty, as before). The fault is caught again (lvs of
  tahgm_core). The macro's reading of the top is left to its own
  redrawing.

## 46. The datasheet generator could not read the modes' configuration

- Seen: on the configuration with the codes, `tools/datasheet.py` stops
  before it writes anything, for three reasons. The bench step_mismatch
  has a command and no deck, and the generator knew only the model
  bench's command, so the row step_3sigma had no view. The top's code pins
  `c1_0` .. `c4_2` had no line in its port descriptions. And signoff
  writes the bar in ratio_err's text (|I(code)/I(4) − code/4|) as `\|` in
  spec/table.md (seen in `signoff sim signoff/tahgm.toml ratio ...
  --schematic`), which the reader split into ten cells.
- Fix: a bench with a command runs its own decks on its `cell`, so it
  takes the macro's view for the cell tahgm and the blocks' for leaf
  blocks, and anything else stays an error; each code pin is described
  with its output and bit; a table line splits on unescaped bars only.
  Each has its test in `tests/test_datasheet.py`.

## 47. Ready rose before the outputs had settled after a release at new codes (ss_cold_low)

- Seen: `signoff sim signoff/tahgm.toml recode --corner
  tt,ss,ff,ff_cold,ss_cold_low,ss_hot_low --schematic` (2026-12-26, 03:16
  UTC): t_ready_us 999 at ss_cold_low and ss_hot_low. At ss_cold_low
  every output was outside 1 % of its final value until 1.56 µs after the
  release, and ready rose at 1.44 µs. The restart bench showed the same
  shrinking margin: outputs settled 1.02–1.25 µs after a release on the
  schematic before the codes (commit 4f3403f) and 1.23–1.44 µs with them,
  ready at 1.46 µs in both.
- Cause: the mirror's 28 output units (16 before) load vngf, most with an
  off group's units in triode at Vds = 0 (design review R26), so the
  reference line, charged by the core's current through the bypass, settles
  about 15 % later; std's delay, charged by Icore/20 into Cd, did not grow
  with it. Removed one at a time in copies of the restart run at
  ss_cold_low, the vpc capacitor and the gk and icas capacitors did not
  move the outputs' settling; without the start-up's pre-charge of icas
  (XMHI) the outputs took 2.9 µs.
- Fix: Cd from 20.5 to 23 µm a side (0.84 to 1.06 pF), the same ratio as
  vngf's load. In the restart copy at ss_cold_low: outputs 1.44 µs, ready
  1.63 µs with 22 µm and 1.74 µs with 23 µm; 23 µm was kept. The start-up
  block keeps its box (`signoff run signoff/tahgm_startup.toml`: SIGNOFF
  PASS, 6 462 µm²).

## 48. Drawing the mirror with its codes

`$PYTHON_EXE layout/tahgm_layout.py tahgm_mirror` and `signoff run
signoff/tahgm_mirror.toml -j 2` (drc, lvs, pex and mirror_compliance),
2026-12-26, 03:32 UTC; figures below from `signoff extract
signoff/tahgm_mirror.toml tahgm_mirror` (Magic, `cthresh 0`).

- Drawn: the floor plan in `layout/mirror.py`'s docstring. The matched
  array is 3 rows of 14 units, one orientation, dummies at every row end
  (8 drawn; the schematic lists 4, and lvs drops dummies with every
  terminal on vss). Every group of 2 and 4 units (the reference, each
  output's bits 1 and 2) has its centroid on the array's centre exactly;
  the six single units lie on the middle row, the horizontal centre line,
  in pairs symmetric about the centre: bit 0 of outputs 1 and 2 at
  −3.5 / +3.5 µm (half a pitch), of outputs 3 and 4 at −10.5 / +10.5 µm,
  the sense legs at −17.5 / +17.5 µm; the script asserts all of it. Each
  leg's switch stands over its cascode, turned so the current runs down
  to the outputs' tracks at the bottom edge; the code logic, the n-well,
  XRSW, XCSW and the vdd rail sit at the top, behind a p-tap strip and
  the capacitors' row. 129.8 × 108.5 µm, 14 082 µm² (the mirror without
  codes was 118.0 × 56.8 µm, 6 706 µm²), over the budget of about
  9 500 µm² for the mirror with codes: compacting it goes with the MIM
  over the array.
- Result: SIGNOFF PASS; mirror_compliance 0.036 % at ss (limit 1 %).
- Coupling to what moves with the supply (design review R33), extracted:
  iout1..iout4 have 0 fF to vdd (the n-well is on vdd), to c1_0..c4_2, to
  each ck_jb and sk_j and to vsw; vg1..vg4 have 0 fF to all of them;
  vngf has 0 fF to vdd and 0.34 fF to the switch gates' columns and vsw,
  which its track crosses on the way to the right edge. Each output's
  largest coupling to another output's nets is its stubs crossing that
  output's gk track: iout1–g2 0.33, iout2–g3 0.09, iout3–g4 0.15,
  iout4–g3 0.22 fF; iout4 has 0.017 fF to isense1. Neighbouring gate
  lines couple 15 to 29 fF (vg1–vg2 29.4, vg3–vg4 26.8, vg2–vg3 15.5 fF),
  where the mirror without codes had one shared vngf. icas has 9.7 fF to
  the logic: 3.5 fF to the code pins, which cross the pull-downs' gate
  rails (icas), 5.8 fF to the switch gates beside and across icas's
  riser from those rails, 0.1 fF to vdd.
- The switches' length and XCSW's count are one constant each (SW_L,
  N_CSW): a copy drawn with L = 0.15 and two XCSW against a schematic with
  those sizes also gave SIGNOFF PASS (14 037 µm², mirror_compliance
  0.036 %, the same zeros).
- The planted fault output2_width_slipped now widens output 2's seven
  units; its patch applies and the patched block passes drc and lvs. It
  was not run in the macro's sign-off, which needs `layout/macro.py`
  drawn to the new ports.
- Failures on the way, each found by `signoff run ... --only drc,lvs`:
  1. rpm.2: the lowest XRG lane's implant 0.70 µm from the first XRN
     lane's. Fix: 1.03 µm, the resistor lanes' pitch.
  2. nsdm.1: a switch's and its cascode's own implants 0.12 µm apart.
     Fix: one nsdm over the legs.
  3. li.3 and m1.2: the pull-down lanes' p-tap strips abutted the ring,
     leaving 80 nm of li and 120 nm of met1 between their insets. Fix:
     their li and met1 run on into the ring's.
  4. lvs: g1 and g3 merged with icas, two XRG resistors shorted. The
     stubs of the XRG lanes above channel P and of those under it stood
     at the same x (each pad's left part), the one from above reaching
     down past the icas track and the one from below up to it. Fix: the
     lower lanes' stubs on each pad's right part, their stagger reversed.

## 49. Supply rejection at 10 and 100 MHz: the switches' gates carried the supply into the outputs

- Seen: the first schematic with the codes, `signoff sim signoff/tahgm.toml
  psrr --at freq=1meg,10meg,100meg --schematic`: with the switches' gates
  driven from vdd, 6.6 dB (tt) and 2.5 dB (ff_cold) at 10 MHz, −12.1 and
  −16.0 dB at 100 MHz.
- Cause: an on switch's gate sits at its inverter's supply, and its
  gate-to-channel capacitance (W·L·Cox, 41 fF for the group of four at
  L = 0.5) puts C·dV/dt into its leg between the units and the cascode,
  which passes it to the output. The reference's always-on switch did the
  same into iref.
- Fix, in two steps, read on copies of the ff_cold run swept by hand:
  1. the switches' high level vsw, vdd through 100 kΩ with 0.91 pF to vss,
     for the second inverters and the always-on switches: 20.0, 22.7 and
     22.3 dB at 1, 10 and 100 MHz (ff_cold);
  2. the switches at L = 0.15 (a third of the capacitance; the drop they
     add only moves the units' drains, which the ratio does not see) and
     vsw's capacitance doubled: 21.4, 40.5 and 36.2 dB. With L = 0.15 and
     vsw shorted to vdd: 23.5, 11.4 and −2.6 dB, so the filter is what
     holds the high frequencies. Code-0 leakage with L = 0.15: 1.55 nA at
     ff, 125 °C (ratio bench).
  On the same copies the gk capacitors and the icas capacitor moved the
  schematic by less than 1.5 dB (their path is the routes', read on the
  macro).

## 50. The code pins' pull-down stopped the operating point at ss

- Seen: `signoff sim signoff/tahgm.toml psrr gm --corner ss,ss_cold_low
  --schematic`: dynamic gmin, true gmin and source stepping failed, then
  the transient operating point ("timestep too small"), at ss and
  ss_cold_low; tt converged.
- Cause: the twelve pull-downs, nfet W = 0.42 L = 20. Removed from a copy
  of the deck, the point converged; with W = 0.5 it converged too, and
  with the gate on vdd at W = 0.42 it failed again. The W = 0.42, L = 20
  device was not traced further.
- Fix: W = 0.5 L = 20, gate on icas (0.6 µA at tt; several µA while the
  start-up holds icas at vdd, when the code is taken).

## 51. The step mismatch first read the core's spread as the steps'

- Seen: the first step_mismatch (tt, schematic, 30 seeds) gave 0.090
  steps at output 4's step 3 to 4, against R27's estimate of 0.064, and
  every one-unit step at about 0.052.
- Cause: each step was divided by one mean step over all samples. A
  sample's whole output (every code) moves with the core's and the
  reference's mismatch, 1.6–1.9 % (σ), a gain shared by the codes, and
  that gain moved every step.
- Fix: each step in the same output's own mean step of that sample,
  (I(7) − I(0))/7: 0.069 steps (output 1, 3 to 4) from the same runs.
- On the way: signoff's sampled rows judge one value a sample, and this
  figure is a statistic of each of 28 steps, so the bench runs its own 30
  fixed seeds (tools/step_mismatch.py). Its first runs gave 30 identical
  samples, which its own check refused: a `.param MC_MM_SWITCH=1` after
  the corner's header did not reach the models already read; the bench
  now writes the header with the switch and the seed in place of its own.
## 52. The macro with the ratio codes: where the code pins leave, and what vngf and icas ran beside

`layout/macro.py` redrawn for the modes' top (the code pins c1_0 .. c4_2,
the mirror's vdd, icas to the start-up). Couplings are the routes' part
(the macro's extraction less the blocks' own) printed by `python3
tools/route_caps.py coupling` after `make route-caps`; supply rejection
from `signoff sim signoff/tahgm.toml psrr --corner tt,ff_cold,ss_cold_low
--at freq=1meg,10meg,100meg -j 3`, extracted macro.

- Seen: the script read the top one line at a time (note 45). Fix: `+`
  lines are joined before the top's and the blocks' ports are read
  (`tests/test_macro_netlist.py`).
- Where the code pins leave. By the old rule a port of the macro on one
  block of the bottom row leaves straight down, beside the outputs, which
  R33 rules out. They now leave the mirror's top edge into the channel
  above it, take its last tracks (behind the vss guard, after std), and
  run on over the spine to the left edge, labelled on met4. isense1 and
  isense2 leave the mirror's bottom edge right of the outputs; their
  spine is at the right edge, so their tracks under the mirror run right,
  clear of the outputs' lanes (to a spine at the left they would cross
  all four). The script stops if a route of a code pin or of isense1 or
  isense2 crosses a lane to the macro's edge.
- Seen, first drawing: `tahgm_mirror: no met3 lane from port c3_2 clear
  of the other lanes`. vngf's lane had taken the first free column of its
  track, 45.4 µm into the mirror, straight up through the code logic, and
  the code lanes keep 3 µm from it. Fix 1: the code lanes first (they are
  pinned to their stubs). vngf's lane then stood 0.4 µm right of the
  mirror's n-well and crossed its vdd and vsw rails: 1.34 fF to vdd,
  0.19 fF to c4_2, 1.11 fF to the mirror's code logic (0.75 fF to vsw).
  Fix 2: a lane's cost counts the block's met1 and met2 under it (20 µm
  of lane per µm²), a lane may stand in the gap to the next block of its
  row, and vngf's lanes are drawn before the others' and keep 3 µm from
  every lane but vss's. Its mirror lane now runs up the mirror's right
  edge: 1.26 fF to vdd, 0 to the code lines, 0.49 fF to the code logic.
- Seen: icas 26.0 fF to vdd once its mirror lane had moved right and its
  track in the channel above the mirror ran 127 µm beside vdd's. The 2 µm
  gap after the first tracks (vss, vdd, vpg, vpc) followed vpc only, and
  that channel has no vpc, so the analog lines sat 0.4 µm from vdd. Fix:
  the gap follows the last of those present: icas 11.8 fF, iref 1.5 fF
  (7.6 fF in the first drawing).
- Seen: isense1 and isense2, neighbours on the right spine and in two
  channels, coupled 53.7 fF. Fix: 3 µm between their tracks everywhere:
  13.9 fF.
- After, coupling (fF; the wells are tied to vdd through their taps, and
  Magic writes a well's capacitance to that net, so they are inside vdd's
  figure; no separate well node appears): iout1..iout4 have no
  capacitance to vdd, the code lines, isense1, isense2, ready, st, pdb or
  the mirror's code logic (each bit's ck_jb and sk_j, and vsw) in the
  routes; 0.083 to pd and 0.094 to 0.095 to std, whose tracks from the
  filter cross the outputs' lanes in the bottom channel (both sit at vss
  in the psrr bench); iout4 keeps the mirror's own 0.017 to isense1 and
  0.003 to isense2. vngf: 1.26 to vdd, 0 to the code lines, 0.003 to
  isense1, 0.04 to std, 0.49 to the mirror's code logic. With the
  blocks' own capacitance added (the whole extraction): iout1..iout4
  0 to vdd and the wells and 0 to the code lines; vngf 5.11 to vdd and
  the wells (1.26 of it the routes', the rest the filter's and the
  mirror's own), 0 to the code lines, 0.83 to the mirror's code logic
  (the largest, 0.24 to vsw), about 1.75 fF in all to nets that follow
  the supply against R33's 3 fF.
- Supply rejection, tt / ff_cold / ss_cold_low, dB:

  | macro | 1 MHz | 10 MHz | 100 MHz |
  |---|---|---|---|
  | first drawing (fix 1) | 33.7 / 28.0 / 27.4 | 34.5 / 31.4 / 31.2 | 35.0 / 31.9 / 36.4 |
  | as committed | 33.3 / 28.0 / 28.5 | 36.3 / 32.8 / 32.6 | 35.5 / 32.5 / 36.9 |

  psrr_10meg and psrr_100meg (20 dB) hold at these three corners; the
  1 MHz stretch row (30 dB) stays missed. All six corners, `signoff sim
  signoff/tahgm.toml psrr --corner tt,ss,ff,ff_cold,ss_cold_low,ss_hot_low
  --at freq=1meg,10meg,100meg` on main after the merge (2026-12-26 04:52
  UTC), 1 / 10 / 100 MHz: tt 33.3 / 36.3 / 35.5, ss 32.0 / 34.4 / 33.2,
  ff 37.7 / 38.6 / 38.0, ff_cold 28.0 / 32.8 / 32.5, ss_cold_low 28.5 /
  32.6 / 36.9, ss_hot_low 28.5 / 38.4 / 38.7 dB.
- The macro is 253.7 × 282.1 µm, 71 572 µm² (54 286 µm² before the
  codes; the mirror with its codes is 14 037 µm² of it, against 6 706).

## 53. A code change while running (outside the specification, design review R25)

- Recorded, not a failure: the recode bench's second run, from the DC
  point at codes 7, 3, 4, 4 with pd low, switches output 1 from code 7 to
  3 at 1 µs and reads outputs 2 to 4 against their currents before it.
  On the extracted macro (`.ci/run` of commit 8828569, the recode bench at
  every corner): the largest excursion is 4.4 % (ff) to 18.6 % (ss) of an
  output's current (tt 12.1 %), and every output is back within 0.1 %
  after 1.3 to 1.9 µs. On the schematic the same run gave 2.1 to 2.5 %
  and 1.2 to 1.9 µs (`signoff sim signoff/tahgm.toml recode --schematic`,
  2026-12-26 03:20 UTC).
- What it is: the group that turns off steps its own gate line vg1 and its
  cascodes' gk, and those reach the others through vngf, icas and, on the
  drawn mirror, the gate lines' coupling to each other (15 to 29 fF
  between neighbours, note 48); the larger figure on the macro was not
  traced further. The codes are written while pd = 1 and taken at its
  release (rows recode_out, recode_ready and recode_hold hold at every
  corner); the datasheet's section on the ratio codes gives these figures
  and says that a change while running is outside the specification.

## Crossings outside CI

Run on 2026-12-26, 05:26 to 05:49 UTC, by `make crossings JOBS=8` on the
circuit, layout and benches of commit 8828569 (the ratio codes, notes 45
to 52 in; the layout as in the CI run of the README's results): every
bench that instantiates the IP on the extracted macro, idle, loopgain and
the model bench on the extracted blocks with the macro's route
capacitances, and each block's own bench on that block alone.

`make crossings` runs, in one `signoff sim crossings/tahgm_crossings.toml
BENCHES --corner CROSSINGS --samples 0` (so that its jobs pack the long
kickback runs with the short ones), every drawn block's own bench on that
block alone (core_loopgain, startup_leak, filter_tau, mirror_compliance)
and the whole circuit's benches (gm, line, startup at both ramps, restart,
brownout, headroom, idle, loopgain, noise, kickback, the codes' ratio,
code_midrail and recode, and psrr at 1 MHz), the model bench, and psrr at
10 and 100 MHz, and writes build/crossings/crossings.txt. The gm bench runs
at −40, 27 and 125 °C, and idle's injection figure and ratio's code-0
figure at 125 °C, at every crossing (their rows' own temperatures), so the
gm cell gives the range over those temperatures with the crossing's
process, supply and passives. Startup's times are the worse of its two
ramps (the 100 µs ramp gives 0 µs everywhere); ready_ramp is given for each
ramp. Every output is at code 4 but where a bench studies the codes. The
table was assembled from the file's "bench corner: figure=value" lines by a
script run once outside the project.

Outcome: every binding figure passes its limit at every crossing, and so
do the project's rows, psrr_10meg and psrr_100meg among them; "pass" is not
repeated in the cells. Two rows of the specification are defined at
typical only and print as missed elsewhere, which is not a failure:
iout_tt (the nominal current, which follows the corner as gm = 1/R
requires) and iq. The quiescent current is listed for the designer: with
passives low at 125 °C the core runs at 15.4 to 15.8 µA and Iq reaches 79
to 81 µA (ff, ff_hot_1v62, ss_hot_low; 75 to 77 µA before the codes), of
which about 5.8 µA at 1.98 V is ready's pull-down (note 39) and about
3.8 µA the pull-downs of the four code pins that code 4 holds high, fed
through the benches' 1 kΩ from the IP's own supply (0.95 µA a pin at
ss_hot_low, the model bench's ipin; 0.61 µA at tt, where they make most of
Iq's rise from 51.3 to 53.7 µA; note 50). The specification states Iq at typical (53.7 µA), so no row or
pending entry follows from it. The 1 MHz stretch row (30 dB) is missed at
ss_cold_low, ss_hot_low and ff_cold (28.0 to 28.5 dB), as in CI, and met
at the other seven crossings. The filter's τ at ff_hot_high, passives
high and 125 °C with the worst code's load, is 0.444 µs against the
architecture's budget of 0.45 µs (design review R26).

Crossings: ss = ss −40 °C 1.62 V passives high; ss_cold_low = ss −40 °C
1.62 V passives low; ss_hot_low = ss 125 °C 1.62 V passives low; ff = ff
125 °C 1.98 V passives low; ff_hot_high = ff 125 °C 1.98 V passives high;
ff_hot_1v62 = ff 125 °C 1.62 V passives low; ff_cold = ff −40 °C 1.98 V
passives high; ff_cold_low = ff −40 °C 1.98 V passives low; tt_cold and
tt_hot = tt 1.8 V at −40 and 125 °C. ss, ss_cold_low, ss_hot_low, ff and
ff_cold are corners of signoff/tahgm.toml, so CI runs every row there too.

| bench, figure | limit | ss | ss_cold_low | ss_hot_low | ff | ff_hot_high | ff_hot_1v62 | ff_cold | ff_cold_low | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| core_loopgain, lg | < 1 | 0.544 | 0.57 | 0.59 | 0.586 | 0.553 | 0.586 | 0.544 | 0.565 | 0.553 | 0.568 |
| startup_leak, inj_na | < 10 nA | 0.00037 | 0.00037 | 0.0181 | 0.0261 | 0.0261 | 0.0252 | 0.000755 | 0.000755 | 0.000562 | 0.0212 |
| filter_tau, tau_us | < 0.5 µs | 0.399 | 0.257 | 0.277 | 0.286 | 0.444 | 0.286 | 0.412 | 0.266 | 0.331 | 0.356 |
| mirror_compliance, dev_pct | < 1 % | 0.0356 | 0.0356 | 0.274 | 0.172 | 0.172 | 0.173 | 0.0627 | 0.0627 | 0.0454 | 0.208 |
| gm, gmr | 0.9–1.1 | 1.003–1.007 | 0.9691–0.988 | 0.9691–0.988 | 0.9781–0.9937 | 1.009–1.014 | 0.9777–0.9923 | 1.009–1.014 | 0.9781–0.9937 | 0.994–1.002 | 0.994–1.002 |
| line, line_pct | < 1 % | 0.159 | 0.128 | 0.0801 | 0.0859 | 0.108 | 0.0864 | 0.311 | 0.209 | 0.174 | 0.073 |
| startup, t_out_us | < 5 µs | 1.95 | 1.57 | 1.21 | 0.95 | 1.38 | 1 | 1.45 | 0.94 | 1.24 | 1.21 |
| startup, t_ready_us | < 5 µs | 3.55 | 2.21 | 1.67 | 1.42 | 2.24 | 1.49 | 3.25 | 2 | 2.7 | 1.91 |
| startup, ready_ramp (ramp=1u) | ≤ 0.2 | 0.00819 | 0.00613 | 0.00887 | 0.0209 | 0.0265 | 0.02 | 0.0105 | 0.00786 | 0.00808 | 0.0135 |
| startup, ready_ramp (ramp=100u) | ≤ 0.2 | 8.99e-05 | 6.73e-05 | 0.00093 | 0.0129 | 0.0162 | 0.0129 | 0.000133 | 9.97e-05 | 9.9e-05 | 0.00417 |
| restart, t_out_us | < 5 µs | 1.85 | 1.5 | 1.1 | 0.836 | 1.25 | 0.965 | 1.32 | 0.81 | 1.12 | 1.1 |
| restart, t_ready_us | < 5 µs | 3.36 | 2.23 | 1.73 | 1.28 | 2.07 | 1.59 | 2.8 | 1.68 | 2.39 | 1.77 |
| brownout, t_out_us | < 5 µs | 1.66 | 1.47 | 0.144 | 0.13 | 0.155 | 0.0888 | 1.65 | 1.28 | 1.37 | 0.0195 |
| brownout, t_ready_us | < 5 µs | 3.06 | 1.92 | 1.19 | 1.13 | 1.77 | 1.12 | 3 | 1.78 | 2.36 | 1.44 |
| headroom, hd_up_v | < 1.62 V | 1.5 | 1.56 | 1.56 | 1.55 | 1.45 | 1.55 | 1.49 | 1.55 | 1.52 | 1.49 |
| headroom, margin_mv | > 0 mV | 23.7 | 35.6 | 99.6 | 129 | 104 | 129 | 25.9 | 50.7 | 36.3 | 104 |
| headroom, hyst_mv | ≥ 15 mV | 42.6 | 39 | 39.7 | 44.9 | 45.8 | 44.9 | 44.9 | 41.4 | 41.9 | 42.6 |
| idle, inj_na (temp=125) | < 10 nA | 0.0181 | 0.018 | 0.018 | 0.026 | 0.0261 | 0.025 | 0.0261 | 0.026 | 0.0212 | 0.0212 |
| idle, iq_ua | (< 70 µA at tt only) | 38.5 | 56.6 | 81 | 80.9 | 54.3 | 79 | 38.6 | 56.5 | 45.6 | 64.6 |
| loopgain, lg | < 1 | 0.545 | 0.57 | 0.59 | 0.586 | 0.553 | 0.586 | 0.544 | 0.568 | 0.555 | 0.568 |
| noise, noise_na | < 20 nA | 7.51 | 9.34 | 11.3 | 11.2 | 9.1 | 11.2 | 7.36 | 9.21 | 8.21 | 10 |
| kickback, pp_pct | ≤ 10 % | 0.0183 | 0.0168 | 0.012 | 0.0156 | 0.0104 | 0.0157 | 0.00805 | 0.0164 | 0.0171 | 0.019 |
| kickback, mean_pct | ≤ 0.1 % | 9.32e-06 | 5.69e-06 | 0.000168 | 7.28e-06 | 3.6e-07 | 7.11e-06 | 3.5e-06 | 4.21e-06 | 9.48e-06 | 1.57e-06 |
| model, err_pct | ≤ 3 % | 0.0698 | 1.21 | 0.917 | 0.802 | 0.475 | 0.875 | 0.0512 | 1.13 | 0.427 | 0.616 |
| ratio, ratio_err_pct | ≤ 0.5 % | 0.0405 | 0.0294 | 0.0211 | 0.0271 | 0.0361 | 0.0284 | 0.0408 | 0.0306 | 0.0365 | 0.0268 |
| ratio, code0_na (temp=125) | < 10 nA | 0.845 | 0.88 | 0.88 | 1.55 | 1.4 | 1.55 | 1.4 | 1.55 | 1.04 | 1.04 |
| code_midrail, others_pct | ≤ 0.1 % | 2.8e-05 | 0.000464 | 2.5e-05 | 0.000295 | 9.07e-05 | 1.36e-05 | 5.02e-05 | 0.000209 | 3.19e-05 | 3.55e-05 |
| recode, t_out_us | < 5 µs | 1.9 | 1.56 | 1.12 | 0.844 | 1.26 | 0.98 | 1.34 | 0.817 | 1.13 | 1.11 |
| recode, t_ready_us | < 5 µs | 3.2 | 2.06 | 1.57 | 1.19 | 1.91 | 1.48 | 2.74 | 1.63 | 2.3 | 1.65 |
| recode, hold_pct | ≤ 0.1 % | 8.93e-05 | 0.000523 | 2.65e-05 | 0.000312 | 0.000538 | 1.77e-05 | 0.000106 | 0.000209 | 1.3e-05 | 0.000146 |
| psrr, psrr_db | (≥ 30 dB, stretch) | 32 | 28.4 | 28.5 | 37.7 | 31.3 | 38.5 | 28 | 35.1 | 31.6 | 35.4 |
| psrr, psrr_db (freq=10meg) | ≥ 20 dB | 34.4 | 32.6 | 38.4 | 38.6 | 38.3 | 38.8 | 32.8 | 32.2 | 33.5 | 39.2 |
| psrr, psrr_db (freq=100meg) | ≥ 20 dB | 33.2 | 36.9 | 38.7 | 38 | 34.5 | 39.6 | 32.5 | 35.4 | 34.4 | 36.6 |
