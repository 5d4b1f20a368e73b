"""Start-up, restart and brown-out timing of the outputs and of bias-ready
(benches `startup`, `restart` and `brownout`).

    python3 tools/startup_timing.py startup [RUNDIR]
    python3 tools/startup_timing.py restart [RUNDIR]     RUNDIR defaults to $SIGNOFF_DIR
    python3 tools/startup_timing.py brownout [RUNDIR]
    python3 tools/startup_timing.py recode [RUNDIR]

startup reads RUNDIR/startup.dat (`time vsrc i1 i2 i3 i4 ready`, then one
or more gate-line columns) and RUNDIR/startup_op.dat (`<scale> i1 i2 i3
i4`, one row: the DC operating point of the same circuit with pd = 0).
Every column after ready is a gate line (the bench writes vpg, vpc, vng,
vnc, vngf and icas; the model's long record writes its core state). The run
must start from the zero-current state: a gate line further than 10 mV from
0 V at any sample up to the start of the ramp is a bench error (a `.tran
... uic` deck loads nodesets as initial conditions, review table, R17).
vsrc is the supply source's own ramp, pwl(0 0 RAMP VDD) after an optional
delay; vdd is its final value and the reference instant is

    t0 = start + (end - start) * 1.62 / vdd

with start the last sample at 0 V (within 1 uV) before the ramp and end the
first sample at vdd (within 1 uV). It comes from the source, not from the
pin: behind the bench's 1 ohm the pin never quite reaches 1.62 V when vdd is
1.62 V. A supply below 1.62 V is a bench error.

restart reads RUNDIR/restart.dat (`time vdd vpd i1 i2 i3 i4 ready`) and
RUNDIR/restart_op.dat. Each falling edge of vpd through half its swing is a
release and the reference instant of its window; the window ends where vpd
starts its next rise (the last sample still within 1 % of the swing of its
low level), or at the run's end. At least two releases are expected.

recode reads RUNDIR/recode.dat and RUNDIR/recode_op.dat, laid out as
restart's; each release is timed as there, and at least one is expected
(codes changed while pd is high, then released: the operating point is the
one at the new codes).

brownout reads RUNDIR/brownout.dat (`time vsrc i1 i2 i3 i4 ready`) and
RUNDIR/brownout_op.dat. vsrc is the supply source's own waveform: at vdd
(its last value), then dips, each a fall, a hold at its lowest level and
a rise back to vdd. Each dip's recovery is a window whose reference instant
is the instant its rise passes 1.62 V,

    t0 = t_low + (t_top - t_low) * (1.62 - v_low) / (vdd - v_low)

with t_low the last sample at the dip's lowest level (within 1 uV) and
t_top the first sample back at vdd (within 1 uV); the window ends at the
last sample at vdd before the next dip, or at the run's end. A dip that
stays at or above 1.62 V, or a run with no dip, is a bench error.

In each window, per output k:
    final_k = time-weighted mean over the last 5 % of the window;
    valid only if final_k >= 2 uA, max - min over that tail <= 0.2 % of
    final_k, and |final_k - op_k| <= 1 % of op_k (settled where the DC
    operating point says, not starved or hung).
    An invalid window prints t_out_us = 999 and t_ready_us = 999.
t_out_us: the last instant any output is outside +-1 % of its final, less
    the reference instant, clamped at 0. The instant is the linearly
    interpolated crossing of the +-1 % band between the last sample outside
    it and the next sample (the latest such crossing over the outputs).
t_ready_us: ready is high above vdd / 2. The last rising edge (linearly
    interpolated crossing of vdd / 2) after which ready stays high to the
    window's end, less the reference instant, clamped at 0. 999 if ready is
    not high at the end, or if it is high at any sample where an output is
    outside +-1 % of its final.

ready_ramp (startup only): ready held low through the supply ramp (review
table, R24). The largest ratio ready / vsrc, against the source's own
instantaneous supply, over the samples where vsrc >= 0.4 V and any output
is more than 1 % from its operating point (not from the run's final, so a
hung run is judged over its whole ramp). A run with no such sample cannot
be judged and prints ready_ramp = 999.

Figures print as `t_out_us = X` then `t_ready_us = Y`, once per window in
time order; startup then prints `ready_ramp = Z`. A bench error (missing or
bad table, bad supply, too few releases or samples) exits 1 with nothing on
stdout. Progress (the tables read, each window's reference instant, and
the reason for each 999) goes to stderr.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

TOOL = "startup_timing"
V_SPEC = 1.62         # V, the supply level the start-up time is counted from
V_TOL = 1e-6          # V, "at 0 V" and "at vdd" on the source's own ramp
TAIL = 0.05           # final value: mean over the last 5 % of the window
I_FLOOR = 2e-6        # A, a final below this is a hang, not a settled output
FLAT = 0.002          # tail max - min within 0.2 % of final
OP_TOL = 0.01         # final within 1 % of the operating point
BAND = 0.01           # settled: within +-1 % of final
PD_LOW = 0.01         # vpd still low: within 1 % of its swing of the low level
FAIL = 999.0          # failing value: over the 5 us limits and the 0.2 of ready_ramp
GATE_TOL = 0.01       # V, a gate line "at 0 V" before the supply ramps
V_RAMP_FROM = 0.4     # V, ready is judged against the supply from here up

OUTS = ("i1", "i2", "i3", "i4")
STARTUP_COLUMNS = ("time", "vsrc") + OUTS + ("ready",)
RESTART_COLUMNS = ("time", "vdd", "vpd") + OUTS + ("ready",)


def ramp_t0(t, vsrc):
    """(t0, vdd, start): the instant the source's ramp passes 1.62 V, vdd,
    and the index of the last sample at 0 V before the ramp."""
    vdd = float(vsrc[-1])
    if vdd < V_SPEC - V_TOL:
        raise DataError(f"supply ends at {vdd:.6g} V, below {V_SPEC} V")
    at_top = np.flatnonzero(vsrc >= vdd - V_TOL)
    end = int(at_top[0])
    at_zero = np.flatnonzero(np.abs(vsrc[:end]) <= V_TOL)
    if len(at_zero) == 0:
        raise DataError("supply source does not ramp from 0 V")
    start = int(at_zero[-1])
    fraction = min(V_SPEC / vdd, 1.0)
    return float(t[start] + (t[end] - t[start]) * fraction), vdd, start


def check_zero_start(tab, start):
    """Every gate-line column (those after ready) within 10 mV of 0 V at
    every sample up to index start; at least one such column."""
    gates = [name for name in tab if name not in STARTUP_COLUMNS]
    if not gates:
        raise DataError("no gate-line column after ready: the zero-current start "
                        "cannot be checked")
    for name in gates:
        before = tab[name][:start + 1]
        k = int(np.argmax(np.abs(before)))
        if abs(before[k]) > GATE_TOL:
            raise DataError(f"{name} is at {before[k]:.4g} V at sample {k + 1}, before the "
                            f"supply ramps: the run does not start from the zero-current state")
    return gates


def tail_stats(t, outs):
    """Per output: (final, max - min) over the last 5 % of the window."""
    tail = t >= t[-1] - TAIL * (t[-1] - t[0])
    tt = t[tail]
    if len(tt) < 2:
        raise DataError("fewer than 2 samples in the last 5 % of a window")
    stats = []
    for x in outs:
        xt = x[tail]
        area = float(np.sum((xt[1:] + xt[:-1]) / 2 * np.diff(tt)))
        final = area / (tt[-1] - tt[0]) if tt[-1] > tt[0] else float(xt.mean())
        stats.append((final, float(xt.max() - xt.min())))
    return stats


def unsettled(stats, op):
    """Why an output has not settled (flat, and where its operating point
    says), or "" when every output has."""
    for k, ((final, spread), op_k) in enumerate(zip(stats, op), 1):
        if final < I_FLOOR:
            return f"output {k} ends at {final * 1e6:.4g} uA, below {I_FLOOR * 1e6:g} uA"
        if spread > FLAT * final:
            return f"output {k} moves {100 * spread / final:.3g} % over the last 5 %"
        if abs(final - op_k) > OP_TOL * op_k:
            return f"output {k} ends {100 * (final - op_k) / op_k:+.3g} % from its operating point"
    return ""


def ready_ramp(t, vsrc, outs, ready, op):
    """The largest ready / vsrc where vsrc >= 0.4 V and an output is more
    than 1 % from its operating point; 999 where no sample is judged."""
    idx = np.flatnonzero((vsrc >= V_RAMP_FROM) & outside(outs, op))
    if len(idx) == 0:
        wrdata.progress(TOOL, f"no sample with the supply at {V_RAMP_FROM:g} V or more and an "
                              f"output off its operating point: ready_ramp cannot be judged "
                              f"and prints {FAIL:g}")
        return FAIL
    ratio = ready[idx] / vsrc[idx]
    k = int(np.argmax(ratio))
    wrdata.progress(TOOL, f"ready_ramp {ratio[k]:.4g}: ready {ready[idx[k]]:.4g} V at a supply "
                          f"of {vsrc[idx[k]]:.4g} V, {t[idx[k]] * 1e6:.6g} us")
    return float(ratio[k])


def outside(outs, finals):
    """Per sample: True where any output is outside +-1 % of its final."""
    off = np.zeros(len(outs[0]), dtype=bool)
    for x, final in zip(outs, finals):
        off |= np.abs(x - final) > BAND * final
    return off


def settle_instant(t, outs, finals, off):
    """Last instant any output is outside the band (interpolated crossing)."""
    idx = np.flatnonzero(off)
    if len(idx) == 0:
        return float(t[0])
    j = int(idx[-1])
    if j == len(t) - 1:
        return None
    latest = float(t[j])
    for x, final in zip(outs, finals):
        if abs(x[j] - final) > BAND * final:
            edge = final * (1 + BAND if x[j] > final else 1 - BAND)
            frac = (x[j] - edge) / (x[j] - x[j + 1])
            latest = max(latest, float(t[j] + (t[j + 1] - t[j]) * frac))
    return latest


def rise_instant(t, ready, v_half):
    """Last rising edge of ready after which it stays high; None if low at end."""
    low = np.flatnonzero(ready <= v_half)
    if len(low) == 0:
        return float(t[0])
    k = int(low[-1])
    if k == len(t) - 1:
        return None
    frac = (v_half - ready[k]) / (ready[k + 1] - ready[k])
    return float(t[k] + (t[k + 1] - t[k]) * frac)


def time_window(t, outs, ready, v_half, op, t_ref):
    """(t_out_us, t_ready_us) for one window referred to t_ref."""
    where = f"window from {t_ref * 1e6:.6g} us"
    stats = tail_stats(t, outs)
    reason = unsettled(stats, op)
    if reason:
        wrdata.progress(TOOL, f"{where}: {reason}: t_out_us and t_ready_us print {FAIL:g}")
        return FAIL, FAIL
    finals = [final for final, _ in stats]
    off = outside(outs, finals)
    t_set = settle_instant(t, outs, finals, off)
    if t_set is None:
        wrdata.progress(TOOL, f"{where}: an output is outside +-1 % at the last sample: "
                              f"t_out_us prints {FAIL:g}")
    t_out = FAIL if t_set is None else max(0.0, t_set - t_ref) * 1e6
    t_rise = rise_instant(t, ready, v_half)
    if t_rise is None:
        wrdata.progress(TOOL, f"{where}: ready is low at the end: t_ready_us prints {FAIL:g}")
        return t_out, FAIL
    if np.any(off & (ready > v_half)):
        wrdata.progress(TOOL, f"{where}: ready is high while an output is outside +-1 %: "
                              f"t_ready_us prints {FAIL:g}")
        return t_out, FAIL
    wrdata.progress(TOOL, f"{where}: outputs settled, ready high to the end")
    return t_out, max(0.0, t_rise - t_ref) * 1e6


def crossings(t, v, thr):
    """Interpolated instants where v falls, and where it rises, through thr."""
    high = v > thr
    falls, rises = [], []
    for i in np.flatnonzero(high[1:] != high[:-1]) + 1:
        at = float(t[i - 1] + (t[i] - t[i - 1]) * (thr - v[i - 1]) / (v[i] - v[i - 1]))
        (falls if high[i - 1] else rises).append((at, int(i)))
    return falls, rises


def release_windows(t, vpd, vdd):
    """[(t_release, t_end)] for each falling edge of the pd source, in order."""
    v_min, v_max = float(vpd.min()), float(vpd.max())
    swing = v_max - v_min
    if swing < vdd / 2:
        return []
    falls, rises = crossings(t, vpd, (v_min + v_max) / 2)
    windows = []
    for t_rel, _ in falls:
        later = [(at, i) for at, i in rises if at > t_rel]
        if not later:
            windows.append((t_rel, float(t[-1])))
            continue
        at, i = later[0]
        still_low = np.flatnonzero(vpd[:i] <= v_min + PD_LOW * swing)
        t_end = float(t[still_low[-1]]) if len(still_low) else at
        windows.append((t_rel, t_end if t_end > t_rel else at))
    return windows


def read_run(folder, name, columns):
    """The run's table NAME.dat, its operating point NAME_op.dat, and its time."""
    data_path = os.path.join(folder, f"{name}.dat")
    op_path = os.path.join(folder, f"{name}_op.dat")
    tab = wrdata.read_table(data_path, columns)
    op = wrdata.single_row(wrdata.read_table(op_path, OUTS), op_path, OUTS)
    t = tab["time"]
    wrdata.check_time(t, data_path)
    wrdata.progress(TOOL, f"read {name}.dat ({wrdata.count(len(t), 'row')}, {t[0] * 1e6:.6g}..{t[-1] * 1e6:.6g} us), "
                          f"{name}_op.dat (1 row) in {folder}")
    return tab, op, t, data_path


def measure_startup(folder):
    tab, op, t, data_path = read_run(folder, "startup", STARTUP_COLUMNS)
    try:
        t0, vdd, start = ramp_t0(t, tab["vsrc"])
        gates = check_zero_start(tab, start)
    except DataError as exc:
        raise DataError(f"{data_path}: {exc}") from None
    wrdata.progress(TOOL, f"{', '.join(gates)} within {GATE_TOL * 1e3:g} mV of 0 V until the "
                          f"ramp starts at {t[start] * 1e6:.6g} us")
    wrdata.progress(TOOL, f"the source's ramp to {vdd:.6g} V passes {V_SPEC} V at "
                          f"t0 = {t0 * 1e6:.6g} us")
    outs = [tab[name] for name in OUTS]
    ratio = ready_ramp(t, tab["vsrc"], outs, tab["ready"], op)
    t_out, t_ready = time_window(t, outs, tab["ready"], vdd / 2, op, t0)
    return [("t_out_us", t_out), ("t_ready_us", t_ready), ("ready_ramp", ratio)]


def measure_releases(folder, name, least):
    tab, op, t, data_path = read_run(folder, name, RESTART_COLUMNS)
    vdd = float(tab["vdd"].mean())
    if vdd <= 0:
        raise DataError(f"{data_path}: supply at {vdd:.6g} V")
    windows = release_windows(t, tab["vpd"], vdd)
    if len(windows) < least:
        raise DataError(f"{data_path}: {len(windows)} pd release(s), expected {least}")
    wrdata.progress(TOOL, f"{len(windows)} pd releases, at "
                          + ", ".join(f"{t_ref * 1e6:.6g}" for t_ref, _ in windows) + " us")
    return time_windows(t, tab, op, windows, vdd, data_path)


def measure_restart(folder):
    return measure_releases(folder, "restart", 2)


def measure_recode(folder):
    return measure_releases(folder, "recode", 1)


def time_windows(t, tab, op, windows, vdd, data_path):
    """(t_out_us, t_ready_us) of each window (t_ref, t_end), in order."""
    figures = []
    for t_ref, t_end in windows:
        sel = (t >= t_ref) & (t <= t_end)
        if np.count_nonzero(sel) < 2:
            raise DataError(f"{data_path}: no samples in the window from {t_ref:.6g} s")
        outs = [tab[name][sel] for name in OUTS]
        t_out, t_ready = time_window(t[sel], outs, tab["ready"][sel], vdd / 2, op, t_ref)
        figures += [("t_out_us", t_out), ("t_ready_us", t_ready)]
    return figures


def dip_windows(t, vsrc):
    """[(t0, t_end)] for each dip of the source below 1.62 V and its recovery."""
    vdd = float(vsrc[-1])
    if vdd < V_SPEC - V_TOL:
        raise DataError(f"supply ends at {vdd:.6g} V, below {V_SPEC} V")
    top = np.abs(vsrc - vdd) <= V_TOL
    windows = []
    i, n = 0, len(t)
    while i < n:
        if top[i]:
            i += 1
            continue
        j = i              # the last sample is at vdd, so every dip ends within the run
        while not top[j]:
            j += 1
        v_low = float(vsrc[i:j].min())
        if v_low >= V_SPEC:
            raise DataError(f"dip at {t[i]:.6g} s stays at {v_low:.6g} V, not below {V_SPEC} V")
        low = i + int(np.flatnonzero(np.abs(vsrc[i:j] - v_low) <= V_TOL)[-1])
        t0 = float(t[low] + (t[j] - t[low]) * (V_SPEC - v_low) / (vdd - v_low))
        k = j
        while k + 1 < n and top[k + 1]:
            k += 1
        windows.append((t0, float(t[k])))
        i = k + 1
    if not windows:
        raise DataError("supply source never dips")
    return windows, vdd


def measure_brownout(folder):
    tab, op, t, data_path = read_run(folder, "brownout", STARTUP_COLUMNS)
    try:
        windows, vdd = dip_windows(t, tab["vsrc"])
    except DataError as exc:
        raise DataError(f"{data_path}: {exc}") from None
    wrdata.progress(TOOL, f"{len(windows)} dips; the supply passes {V_SPEC} V again at "
                          + ", ".join(f"{t_ref * 1e6:.6g}" for t_ref, _ in windows) + " us")
    return time_windows(t, tab, op, windows, vdd, data_path)


MODES = {"startup": measure_startup, "restart": measure_restart, "brownout": measure_brownout,
         "recode": measure_recode}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def run(args):
        if not args or args[0] not in MODES or len(args) > 2:
            raise DataError("usage: startup_timing.py startup|restart|brownout|recode [RUNDIR]")
        return MODES[args[0]](wrdata.run_dir(args[1] if len(args) > 1 else None))

    return wrdata.run_main("startup_timing", run, argv)


if __name__ == "__main__":
    sys.exit(main())
