"""Disturbance of the quiet outputs by a clocked consumer on output 2 (bench `kickback`).

    python3 tools/kickback.py [RUNDIR]      RUNDIR defaults to $SIGNOFF_DIR

Reads RUNDIR/kickback.dat (`time vclk i1 i3 i4`): vclk is the clock
source's own waveform (before its series resistor), i1, i3 and i4 the
currents that outputs 1, 3 and 4 sink from their ammeters.

The clock: its low level is its first sample, its high level its largest;
a swing below 0.1 V is a bench error. The clock starts at the last sample
still within 1 % of the swing of the low level before the first rising
crossing of half the swing; its periods run between consecutive rising
crossings (linearly interpolated). At least 20 whole periods are needed,
and 20 ns before the start.

Per output k:
    before_k = time-weighted mean over the 20 ns before the clock starts;
    pp_k     = max - min from the clock's start to the end of the run,
               in % of before_k;
    mean_k   = time-weighted mean over the second half of the whole periods
               (whole periods, so the clock's own ripple averages out, after
               the gate lines have had the first half to settle), less
               before_k, in % of before_k (signed).
    An output below 2 uA before the clock is off, not measured: both
    figures print 999.

Figures: `pp_pct = X`, the largest pp_k, then `mean_pct = Y`, the largest
|mean_k|. A bench error (a missing or bad table, no clock, too few periods
or too little time before the clock) exits 1 with nothing on stdout.
Progress (the clock's start and period, and each output's figures, with
the mean's sign) goes to stderr.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

TOOL = "kickback"
OUTS = ("i1", "i3", "i4")
COLUMNS = ("time", "vclk") + OUTS
MIN_SWING = 0.1       # V, a smaller clock is no clock
LOW_TOL = 0.01        # the clock still at its low level: within 1 % of its swing
PRE = 20e-9           # s, "before the clock": the mean over this stretch
MIN_PERIODS = 20
I_FLOOR = 2e-6        # A, an output below this before the clock is off
FAIL = 999.0


def window_mean(t, x, a, b):
    """Time-weighted (trapezoidal) mean of x over [a, b], ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    xx = np.concatenate([[np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]])
    return float(np.sum((xx[1:] + xx[:-1]) * np.diff(tt)) / 2 / (b - a))


def clock(t, vclk):
    """(start, rising crossings): the clock's first departure and its period marks."""
    low = float(vclk[0])
    swing = float(vclk.max()) - low
    if swing < MIN_SWING:
        raise DataError(f"no clock: vclk swings {swing:.3g} V")
    mid = low + swing / 2
    above = vclk >= mid
    idx = np.flatnonzero(~above[:-1] & above[1:])
    rises = t[idx] + (mid - vclk[idx]) * (t[idx + 1] - t[idx]) / (vclk[idx + 1] - vclk[idx])
    if len(rises) < MIN_PERIODS + 1:
        raise DataError(f"{max(len(rises) - 1, 0)} whole clock periods, "
                        f"at least {MIN_PERIODS} needed")
    at_low = np.flatnonzero((np.abs(vclk - low) <= LOW_TOL * swing) & (t < rises[0]))
    start = float(t[at_low[-1]])
    if start - t[0] < PRE:
        raise DataError(f"clock starts {start * 1e9:.3g} ns into the run, "
                        f"{PRE * 1e9:.0f} ns before it needed")
    return start, rises


def disturbance(t, x, start, rises):
    """(pp_pct, mean_pct signed) of one output, or None if it is off before the clock."""
    before = window_mean(t, x, start - PRE, start)
    if before < I_FLOOR:
        return None
    clocked = x[t >= start]
    pp = float(clocked.max() - clocked.min())
    half = (len(rises) - 1) // 2
    mean = window_mean(t, x, rises[-1 - half], rises[-1])
    return 100 * pp / before, 100 * (mean - before) / before


def measure_table(tab, path):
    """{output: (pp_pct, mean_pct) or None} from a read table."""
    t = tab["time"]
    wrdata.check_time(t, path)
    start, rises = clock(t, tab["vclk"])
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    wrdata.progress(TOOL, f"clock starts at {start * 1e6:.6g} us, "
                          f"{len(rises) - 1} periods of {period * 1e9:.4g} ns")
    return {name: disturbance(t, tab[name], start, rises) for name in OUTS}


def measure(argv):
    if len(argv) > 1:
        raise DataError("usage: kickback.py [RUNDIR]")
    folder = wrdata.run_dir(argv[0] if argv else None)
    path = os.path.join(folder, "kickback.dat")
    try:
        results = measure_table(wrdata.read_table(path, COLUMNS), path)
    except DataError as exc:
        if str(exc).startswith(path):
            raise
        raise DataError(f"{path}: {exc}") from None
    for name, res in results.items():
        if res is None:
            wrdata.progress(TOOL, f"{name}: below {I_FLOOR * 1e6:.0f} uA before the clock, off")
        else:
            wrdata.progress(TOOL, f"{name}: peak-to-peak {res[0]:.4g} %, "
                                  f"mean shift {res[1]:+.4g} %")
    if any(res is None for res in results.values()):
        return [("pp_pct", FAIL), ("mean_pct", FAIL)]
    return [("pp_pct", max(res[0] for res in results.values())),
            ("mean_pct", max(abs(res[1]) for res in results.values()))]


def main(argv=None):
    return wrdata.run_main(TOOL, measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
