tahgm: cases from the second review of the plan
===============================================

Cases found by reading the plan and the specification, entered here where
they held for the plan. Each names what the design does about it and the
run or test that shows it. Figures are from the schematic netlists.

1. Start-up threshold at fast transistors, cold, high supply, high R
--------------------------------------------------------------------

The plan checked the start-up threshold only where the core current is
highest (ff, 125 C, R low). The ratio of the threshold to the final sense
current is highest where the core current is lowest relative to the
threshold load's own current: ff transistors, -40 C, 1.98 V, R high. A
threshold above the final sense current would leave the start-up
injecting for ever.

Here the threshold load is two long PMOS in series with their gates at
vss, and the sense copy is 1/4 of M1. An operating-point deck with probe
copies of both (outside CI) gives the threshold as a fraction of the
final sense current: 0.31 at ff, -40 C, 1.98 V, R and C high (the highest
of the nine points run); 0.12 at tt; 0.13 at ff, 125 C, 1.98 V; 0.10 at ss,
-40 C, 1.62 V; 0.064 at the lowest (ss, -40 C, 1.62 V, R low), where it
is still passed. The project's configuration adds the corner ``ff_cold``
(ff, 1.98 V, -40 C, res and cap high), so every row without a corner list
(start-up, restart, gm times R, line, noise, injection, loop gain) also
runs there.

2. Ready asserting on a slow ramp before the outputs are final
--------------------------------------------------------------

Below its minimum supply the core conducts a reduced current that rises
with VDD; the outputs and the ready comparator's copies rise together, so
the window alone cannot see it. This was seen: at tt on the 100 us ramp
the first design raised ready at VDD = 1.37 V with the outputs 3.4 % low.
The start-up block now holds std high until a replica of the core's
PMOS-diode leg, needing about 0.1 V more supply than the core, carries
its full current; dc supply sweeps put its trip at 1.46 to 1.58 V over
the corners and crossings run, above the core's 99 % point at each and
below 1.62 V. The rows startup_slow_out and startup_slow_ready keep the
case.

3. A start-up run that settles at the wrong current
---------------------------------------------------

Taking "final" only from the end of the same run lets a core settled with
starved cascodes pass. The start-up and restart benches write the DC
operating point of the same circuit at the same corner, supply and
temperature (``startup_op.dat``, ``restart_op.dat``), and
``tools/startup_timing.py`` fails a window whose final value is more than
1 % from it. Tests: ``test_starved_core_fails`` and
``test_final_against_operating_point`` in ``tests/test_startup_timing.py``.
