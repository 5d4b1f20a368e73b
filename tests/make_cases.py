"""Write the committed start-up run folders in tests/cases/ (generated files).

    python3 tests/make_cases.py [OUTDIR]       OUTDIR defaults to tests/cases

Writes startup_good/, startup_hang/, startup_chatter/, startup_charged/ and
startup_ready_follows/,
each holding startup.dat (`time vsrc i1 i2 i3 i4 ready vpg vng`) and
startup_op.dat (`v-sweep
i1 i2 i3 i4`, one row) in ngspice's wrdata layout (wr_singlescale,
wr_vecnames), for tools/startup_timing.py. The waveforms are those of
tests/test_startup_timing.py's startup_case() on a regular 0.1 us grid,
with the ramp and ready edge corners added as samples, as ngspice puts its
breakpoints:

    vsrc    0 -> 1.8 V in 1 us from t = 0, so t0 = 1 us * 1.62 / 1.8 = 0.9 us
    i1..i4  zero until t0 + 1 us, then 10 uA * (1 - exp(-(t - t0 - 1 us) / 0.5 us))
    ready   0 or 1.8 V, linear 1 ns edges at the listed instants after t0
    vpg     0.4 * vsrc (0 V before the ramp)
    vng     0.4 * vsrc, or 0.71 V from t = 0 where the case is charged
    run     to t0 + 20 us; the operating point says 10 uA on each output

    startup_good     ready rises at t0 + 4.5 us
    startup_hang     outputs stuck at 0 A, ready stays low
    startup_chatter  ready high from t0 + 1.7 to 1.8 us (outputs at 75 %),
                     then high again from t0 + 4.5 us
    startup_charged  as startup_good, but vng starts at 0.71 V, as a deck
                     whose nodesets became initial conditions did
    startup_ready_follows  as startup_good, but ready is 0.61 * vsrc while
                     vsrc <= 1.4 V (below vdd / 2 throughout), as the ready
                     chain gave with no gate of it in gain (review table,
                     R24): t_ready_us passes, ready_ramp reads 0.61

There is no randomness: a second run writes the same bytes.
"""

import sys
from pathlib import Path

import numpy as np

from wrtable import write_table

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8             # V, final supply
RAMP = 1e-6           # s, supply ramp 0 -> VDD from t = 0
T0 = RAMP * 1.62 / VDD
AFTER = 1e-6          # s, outputs start this long after t0
TAU = 0.5e-6          # s, output settling time constant
F = 10e-6             # A, final output and operating point
RUN = 20e-6           # s, run length after t0
DT = 0.1e-6           # s, grid step
EDGE = 1e-9           # s, ready edge

OUTS = ("i1", "i2", "i3", "i4")
CASE_LIST = {
    # name: (outputs settle?, ready rising instants after t0, falling instants, vng charged?,
    #        ready follows the supply during the ramp?)
    "startup_good": (True, (4.5e-6,), (), False, False),
    "startup_hang": (False, (), (), False, False),
    "startup_chatter": (True, (1.7e-6, 4.5e-6), (1.8e-6,), False, False),
    "startup_charged": (True, (4.5e-6,), (), True, False),
    "startup_ready_follows": (True, (4.5e-6,), (), False, True),
}
VNG_CHARGED = 0.71    # V, vng at t = 0 in a deck whose nodesets became initial conditions
FOLLOW = 0.61         # ready / vsrc while the chain has no gain
FOLLOW_UNTIL = 1.4    # V, the supply up to which ready follows it


def step(t, t_on, v):
    """A 0 -> v step starting at t_on with a linear 1 ns edge."""
    return v * np.clip((t - t_on) / EDGE, 0, 1)


def write_case(folder, settles, ready_on, ready_off, charged, follows):
    edges = [T0 + x for x in (*ready_on, *ready_off)]
    n = int(round((T0 + RUN) / DT))
    t = np.union1d(DT * np.arange(n + 1), [RAMP, *edges, *(e + EDGE for e in edges)])
    vsrc = np.clip(t / RAMP, 0, 1) * VDD
    ts = T0 + AFTER
    out = np.where(t > ts, F * -np.expm1(-np.clip(t - ts, 0, None) / TAU), 0.0)
    if not settles:
        out = np.zeros_like(t)
    ready = np.zeros_like(t)
    for x in ready_on:
        ready += step(t, T0 + x, VDD)
    for x in ready_off:
        ready -= step(t, T0 + x, VDD)
    if follows:
        ready += np.where(vsrc <= FOLLOW_UNTIL, FOLLOW * vsrc, 0.0)
    vpg = 0.4 * vsrc
    vng = np.full_like(t, VNG_CHARGED) if charged else vpg
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "startup.dat", ("time", "vsrc", *OUTS, "ready", "vpg", "vng"),
                [t, vsrc, *[out] * 4, ready, vpg, vng])
    write_table(folder / "startup_op.dat", ("v-sweep", *OUTS), [[0.0], *[[F]] * 4])


def main(argv):
    if len(argv) > 1:
        print("usage: make_cases.py [OUTDIR]", file=sys.stderr)
        return 1
    out_dir = Path(argv[0]) if argv else CASES
    for name, case in CASE_LIST.items():
        write_case(out_dir / name, *case)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
