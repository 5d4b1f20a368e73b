tahgm: review table
===================

The project's one table of what its design reviews found: the plan's
review (R1 to R11), the review of the first circuit before drawing (R12 to
R16), the review of the drawn design (R17 to R23), the review of the
design with its margins and the plan for modes (R24 to R28), the review of
the drawn macro and the plan for modes and a compact macro (R29 to R33;
R30, the compact macro, is not built yet), two faults in the documents (R34
and R35), and three cases found by reading the plan and the specification
(C1 to C3). Each row gives the failing case, its severity (high: a binding
row fails or the circuit does not work; medium: a row fails at a crossing
or a check stops working; low: a budget or a figure is off), what the design
does about it, and the bench, run or test that shows it. "Run" means
``signoff run`` or ``signoff sim`` of ``signoff/tahgm.toml``; its rows run
on the extracted netlist of the macro (the five drawn blocks and their
routes together), or, for the benches that wire the blocks themselves
(idle, loopgain, the model bench), on each block's extracted netlist with
the macro's route capacitances. You find the figures, and the runs that
made them, in the README's results table and in the design notes (*tahgm:
design notes*).

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 35 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - shown by
   * - R1
     - the start-up senses the node it drives: on release from pd the
       Schmitt lets go in ~10 ns with every cascode off, and the core
       creeps on leakage
     - high
     - ``tahgm_startup`` senses an NMOS copy on vng behind a cascode on
       vnc (current that has passed the loop); while it injects it holds
       vpc low and vnc high; pd arms st and gates off injection and hold
     - benches ``restart`` (release from the real pd state, then a 20 ns
       pd pulse) and ``startup`` at both ramps, every corner
   * - R2
     - ``inj`` listed as a core port that is also vpg
     - high
     - the core has no inj port; the top joins the start-up's inj to vpg;
       the idle bench wires the leaf blocks with a 0 V ammeter there
     - ``benches/idle.sp``, row injection_leak; ``benches/startup_leak.sp``,
       row startup_injection_leak of ``signoff/tahgm_startup.toml``
   * - R3
     - t0 never occurs at ss: the pin behind 1 ohm never reaches 1.62 V
     - high
     - t0 from the source's own waveform (ramp, or each brown-out rise)
     - ``tests/test_startup_timing.py``: ``test_t0_from_the_source_ramp``
       (supplies ending at exactly 1.62 and 1.98 V),
       ``test_brownout_t0_from_the_source_at_the_range_ends``
   * - R4
     - bias-ready asserts falsely (bypass met at once; pd glitch leaves
       copy = 0 and isense > 0)
     - high
     - ready masked by std; window comparator from unit counts (0.8 to 1.2
       of the core current); keeper for near-zero current; a pd pulse of
       at least 20 ns drops ready and, since the start-up was drawn, sets
       std two gates after it rises (note 17); a shorter pulse can collapse
       the outputs while ready stays high, which fails; t_ready is the
       last rising edge, and ready high while an output is off by more
       than 1 % fails
     - tests with chattering and held ready in
       ``tests/test_startup_timing.py``; bench ``restart`` (20 ns pulse)
       at every corner; the planted start-up fault
   * - R5
     - a hang reads as settled
     - high
     - final value at least 2 uA, flat within 0.2 %, within 1 % of the
       same circuit's DC operating point
     - ``tests/cases/startup_hang``, ``tests/cases/startup_chatter``,
       ``test_hung_start_up_fails``, ``test_starved_core_fails``
   * - R6
     - restart starts from the easy state
     - high
     - ``benches/restart.sp`` starts from the DC point with pd = 1, no
       .ic; releases, then a 20 ns pd pulse and release
     - bench ``restart`` at every corner
   * - R7
     - headroom budgeted at the wrong end, with the wrong abs(Vtp)
     - high
     - PMOS Vov 0.08 V, M1 Vov 0.14 V; the core's outputs reach 99 % of
       final at 1.30 to 1.50 V over the corners and crossings
     - bench ``line`` at every corner; ``headroom`` (v99_v) at every
       corner and crossing
   * - R8
     - filter tau ignores the gates it drives
     - medium
     - tau = Rf (Cf + gates on vngf); Rf 33 kOhm, Cf 7.2 pF in four MIM
       units
     - ``benches/filter_tau.sp`` (the filter alone, loaded with the 18
       gates it drives), row filter_tau of ``signoff/tahgm_filter.toml``
       at -40 and 125 C, and at every crossing
   * - R9
     - noise budgeted at typical, bound at every corner
     - medium
     - output units at Vov ~0.2 V, Cf 7.2 pF
     - bench ``noise`` at every corner
   * - R10
     - output mismatch needs more overdrive than a shared cascode bias
       allows
     - low (stretch)
     - the mirror has its own cascode-bias leg (icas); outputs of 4 units
       of 15 um^2 at Vov ~0.23 V; one common-centroid array with dummies
     - rows mismatch (stretch) and gmr_mismatch, 30 fixed-seed samples
       on the extracted core and mirror
   * - R11
     - start-up time budget did not add up
     - high
     - the outputs settle with the core while the bypass is closed; std
       falls one RC delay after st
     - rows startup_fast_*, startup_slow_*, restart_*
   * - R12
     - ready re-asserts early after a brown-out: st stays 0, std fell the
       instant the headroom replica tripped
     - high
     - the delay capacitor is cleared while st = 1 or the replica lacks
       headroom, and charges only once both have released (note 14)
     - bench ``brownout`` (dips to 1.1 V and to 1.25 V with 1 us edges),
       the project's rows brownout_out and brownout_ready at every corner
   * - R13
     - ss, -40 C, 1.62 V, passives low: restart's ready with the outputs
       1 % low; the gm bench's .op falls back
     - medium
     - Cd 7.2 pF (four units): std falls ~0.8 us after the slowest
       settling; the .op converges there (note 16)
     - the project corner ``ss_cold_low``: every row without a corner
       list runs there (gm, restart, start-up, brown-out, ...)
   * - R14
     - extraction gives width-specific resistor devices; Cf and Cd larger
       than the kit generator's 30 x 30 um MIM unit
     - medium
     - every schematic and the gm bench's copy of R use
       res_high_po_0p35 / _0p69 / _1p41; Cf and Cd are four 30 x 30 um
       units each, their own instances; Rh, Rd, Rf re-derived (note 15)
     - lvs of the four drawn blocks; rows on the extracted netlists
   * - R15
     - the headroom replica trips inside the supply range, with no
       hysteresis
     - high
     - Rh re-derived, a switched threshold device gives ~30 to 45 mV of
       hysteresis, and the threshold devices sit behind a cascode like
       the replica's (notes 15 and 18)
     - bench ``headroom`` (slow sweep up and down), the project's rows
       headroom_trip, headroom_margin and headroom_hysteresis at every
       corner; the corners ``ss_cold_low`` and ``ss_hot_low``
   * - R16
     - planted faults stop working once the blocks are drawn
     - medium
     - each circuit fault patches the schematic and the layout script and
       sets ``build = "make layout"``; the layout fault patches the layout
       script
     - faults check of ``signoff/tahgm.toml`` (schmitt_feedback_to_input)
       and of ``signoff/tahgm_core.toml`` (core_dummy_on_gate, caught by
       lvs)
   * - R17
     - the start-up bench never started from the zero-current state: its
       ``.tran ... uic`` loaded the running-state nodesets as initial
       conditions, so every ramp began with vng near 0.71 V
     - high
     - the start-up deck holds no nodeset and sets ``.ic`` 0 V on every
       gate line and latch node; its reference operating point needs none;
       the timing script refuses a table whose gate lines are more than
       10 mV from 0 V before the ramp (note 30)
     - rows startup_fast_out, startup_fast_ready, startup_slow_out and
       startup_slow_ready at every corner; ``test_charged_gate_line_is_refused``,
       ``test_case_charged_start_is_refused`` (case ``startup_charged``)
   * - R18
     - gm·R under mismatch has little margin: σ 2.0 % over 300 samples,
       the lowest sample 2 % from the limit
     - medium
     - σ budgeted term by term; M1, M2 and MN4 units W=4 L=4, the PMOS unit
       (and the ready block's copies) W=6 L=3, R as res_high_po_2p85
       segments; every W/L kept; the start-up's copies follow (notes 31,
       32): σ 1.23 % over 300 samples
     - ``signoff sim signoff/tahgm.toml gm --corner tt --samples 300``
       (outside CI, note 31); the locked row gmr_mismatch (30 samples) in
       CI
   * - R19
     - ready waits on the passives' corner (Rd·Cd), not on the settling it
       guards: 3.97 µs at ss from the zero state, 4.03 µs on restart
     - medium
     - Cd charged by a copy of the core current (Icore/20, taken on vng
       behind vnc) until d passes the reference line's Vgs; still cleared
       by st, by the headroom replica and by pd (note 36): worst ready
       3.11 µs over start-up, restart and brown-out
     - rows startup_fast_ready, restart_ready and brownout_ready at every
       corner (ready high with an output off by more than 1 % prints 999)
   * - R20
     - a clocked consumer on one output moves the others through the
       shared cascode gate line icas
     - medium
     - each output cascode's gate reaches icas through its own 100 kΩ
       res_high_po; gate and drain tracks between vss shields in the
       mirror's drawing. The review's 19 to 49 % came from a consumer out
       of range: its diode was an NMOS from the pin to ground, which a sink
       cannot bias, and its tail dragged output 2's pin between 0.20 and
       0.76 V (the design review's correction to R20). The bench's in-range
       consumer, a PMOS diode and 4:1 PMOS tail, moved the others by 0.14
       to 0.51 % before the fix and at most 0.03 % after it; on the
       out-of-range case the fix gives 12 % rather than 42 % (note 35)
     - bench ``kickback``, the project's rows kickback_pp (≤ 10 %) and
       kickback_mean (≤ 0.1 %) at every corner; ``tests/test_kickback.py``
   * - R21
     - supply rejection rests on a cancellation against an estimate: XCN2
       cancels the current that vpg's estimated route capacitance takes to
       ground
     - medium
     - the routes are drawn and extracted (the macro); vpg's and vpc's
       tracks run over a met2 vdd shield beside the vdd track; XCN2
       re-sized on the extracted macro (7.2 → 6.5 µm). A capacitor from vpg
       to vdd moves no corner, so vpg's route is not the 1 MHz path; the
       row stays missed, best 24.8 dB at ff_cold (notes 41 and 42)
     - the stretch row psrr (printed, gates nothing), pending as
       psrr_stretch with its figure
   * - R22
     - the macro cannot carry every row by itself: idle, loopgain and the
       model bench wire the five blocks in their own decks
     - low
     - those benches, and each block's own bench, take the routes'
       capacitance from the macro's extraction less the blocks' own
       (``tools/route_caps.py`` writes ``benches/route_caps.inc``); their
       rows are labelled "extracted blocks"; Iq is also read on the macro
       (bench macro_idle); inj stays on the block (startup_leak, idle)
     - ``make check`` fails when the committed route capacitances differ
       from a fresh extraction; the project's row iq_macro at tt;
       ``tests/test_route_caps.py``
   * - R23
     - the start-up is drawn as one 500 µm row (30 330 µm² then, 27 799 µm²
       before the fold), against a macro budget of 25 000 µm²
     - low
     - folded into five rows, devices unchanged: 6 419 µm² (note 43). The
       macro is still over its budget: the five blocks' boxes alone add up
       to 37 300 µm²
     - ``signoff run signoff/tahgm_startup.toml`` (drc, lvs,
       startup_leak); the macro's goal ``tahgm.area_um2``, pending with its
       figure
   * - R24
     - ready rises with the supply while every output is still at zero:
       below about 0.7 V of supply no gate of the ready chain has gain, so
       ready follows leakage and its load's coupling to the supply, 0.43
       to 0.67 of the supply above 0.4 V on the 1 µs ramp and 0.61 on the
       100 µs ramp at ss; 0.95 with 20 fF from ready to the supply. Every
       check compared ready with half the final supply and missed it
     - high
     - a pull-down on ready that needs no working logic: 4 × 100.5 kΩ
       res_high_po_0p35 from ready to vss in ``tahgm_ready``, which holds
       ready at R·C·dV/dt against femtofarads and nanoamperes and costs
       VDD/R (4.5 µA at tt) only while ready is high. Worst after the fix
       0.017 (1 µs ramp, ff), 0.049 with 20 fF to the supply (note 39)
     - the project's rows ready_ramp_fast and ready_ramp_slow (ready /
       supply ≤ 0.2 from 0.4 V until the outputs are within 1 %) at every
       corner; ``tools/startup_timing.py``'s ready_ramp and its tests, the
       case ``startup_ready_follows``; the quiescent-current row iq, taken
       with ready high
   * - R25
     - a code change while running pulls charge from gk and icas, and every
       other output moves for tens of ns; the sense cascodes on icas can
       drop ready
     - medium
     - codes are written while pd = 1 and taken at its release; a change
       while running is outside the specification, and the datasheet says
       so with the recode bench's figures: output 1 from code 7 to 3 while
       running moves the other outputs by up to 2.5 % and they are back
       within 0.1 % after up to 1.9 µs (schematic, every corner)
     - bench ``recode``: rows recode_out and recode_ready (a release at new
       codes timed as restart's) and recode_hold (outputs whose codes stay
       within 0.1 %), at every corner; its run_pp_pct and run_settle_us
   * - R26
     - vngf's load depends on the codes: an off group's units sit in triode
       at Vds = 0 (about 117 fF a unit against 87 fF saturated), so τ
       grows towards the 0.5 µs limit
     - medium
     - Rf 8 % lower (two segments of l = 31 µm), sized with every output at
       code 0; the filter's bench loads it with that code's gates behind
       each output's 50 kΩ; the heavier line also slowed the outputs'
       settling after a release, so Cd grew to 23 µm (note 47)
     - row filter_tau (``signoff/tahgm_filter.toml``), benches restart and
       recode
   * - R27
     - a flat mismatch budget per step fails at the major carry, where
       seven units change places
     - medium
     - each step budgeted in steps: 3σ ≤ 0.1 of a step, every sample
       monotonic; binary groups kept. Each step is read in its output's
       own mean step of that sample, so the core's gain spread, shared by
       every code, is not counted as a step's (note 51)
     - bench ``step_mismatch`` (30 fixed seeds run by the bench), rows
       step_3sigma and nonmonotonic at tt
   * - R28
     - the vdd shield of R21 alone does not close supply rejection: the
       error that XCN2 cancels follows MNC2's headroom, 0.16 V of Vds
       against a Vdsat of 0.09 V at ss, −40 °C, 1.62 V, so XCN2's best
       size is 6.0 to 6.5 µm at 1.8 and 1.98 V and 9 to 10 µm at 1.62 V
     - medium
     - tried on the extracted macro: MNC1 and MNC2 three times wider
       (Vdsat about 0.06 V) leave the spread as it was, the 1.62 V corners
       still wanting more capacitance and ff_cold less (best worst
       23.3 dB); the diagnosis does not hold there. XCN2 sized on the
       macro instead, 6.5 µm (note 42)
     - the stretch row psrr (printed, gates nothing), pending as
       psrr_stretch with its figure
   * - R29
     - the outputs follow the supply above a few MHz: each gk sits behind
       100 kΩ with only its cascode's gate to vss, and icas follows the
       supply (ff_cold 13.4 dB at 10 MHz, 1.8 dB at 100 MHz)
     - high
     - each gk and icas decoupled by an NMOS capacitor (0.91 pF each), icas
       and every gk pre-charged by the start-up's hold while en = 1 (XMHI),
       each output's bottom gates behind their own 50 kΩ, vpc decoupled to
       vdd (0.84 pF); the code switches' own gate capacitance turned out to
       be the largest path and is cut by short switches and a filtered
       high level vsw (note 49)
     - rows psrr_10meg and psrr_100meg (≥ 20 dB) at every corner on the
       extracted macro; the bench psrr takes ``freq``
   * - R30
     - the macro is twice the area of its blocks
     - medium
     - not built in this round: the blocks and the macro are compacted
       next; the area goal stays pending with its figure
     - goal tahgm.area_um2 of ``signoff/tahgm_macro.toml`` (pending)
   * - R31
     - a transmission gate at a group's cascode gate cannot pass gk (about
       1.05 V) at ss, −40 °C, 1.62 V
     - high
     - each group switched by an NMOS in series below its cascode, at about
       0.3 V, with always-on copies in the reference and sense legs; every
       cascode gate stays on gk
     - bench ``ratio``: every output released from a long power-down at
       codes 1, 2, 4 and 7 and read against code/4, at every corner (row
       ratio_err)
   * - R32
     - one floating code pin turns every output off in the gate-switched
       plan
     - high
     - series switches keep a half-on bit within its own group; each pin
       drives its switch through two inverters with a weak pull-down (W 0.5
       L 20 on icas, 0.6 µA at tt) so a floating pin reads 0; the
       datasheet says unused pins are tied low and the drivers' supply is
       up before pd falls
     - bench ``code_midrail``: each code pin of output 4 at vdd/2 through
       100 kΩ, row code_midrail (≤ 0.1 % on outputs 1 to 3) at every corner
   * - R33
     - at 100 MHz one femtofarad from a net that moves with the supply into
       an output pin costs the whole 20 dB row
     - high
     - the code logic, its n-well and vdd at the mirror's top edge behind
       vss, the outputs at its bottom edge; in the macro the code lines and
       isense run away from the output lanes; each output's and vngf's
       extracted capacitance to vdd, the wells and the code lines listed in
       the design notes
     - rows psrr_10meg and psrr_100meg on the extracted macro; the
       coupling figures from the extraction (``tools/route_caps.py``)
   * - R34
     - the documents said ready falls on any collapse, and omitted pd's
       least width and the gm rows' device
     - medium
     - pd held at least 20 ns; ready no supply monitor; the consumer's NMOS
       5 M1 units at 10 µA
     - datasheet, Ports
   * - R35
     - after a dip below 1.1 V, ready can rise with an output more than 1 %
       off; the documents did not say so
     - medium
     - documents only: st does not fire, and icas recovers after std's delay
     - datasheet, Ports, ready
   * - C1
     - start-up threshold at fast transistors, cold, high supply, R high
       (threshold near the final sense current)
     - high
     - threshold 0.31 of the final sense current there, the highest of
       nine points; kept as the project corner ``ff_cold``
     - every row without a corner list at ``ff_cold``
   * - C2
     - ready asserting on a slow ramp before the outputs are final
     - high
     - std held until a replica of the core's PMOS-diode leg, which needs
       more supply than the core, carries its full current
     - rows startup_slow_out and startup_slow_ready at every corner;
       bench ``headroom``
   * - C3
     - a start-up run that settles at the wrong current passes
     - high
     - the start-up, restart and brown-out benches write the DC operating
       point of the same circuit; a window more than 1 % from it fails
     - ``test_starved_core_fails``, ``test_final_against_operating_point``
