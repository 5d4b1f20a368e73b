"""tools/kickback.py: the quiet outputs' disturbance by a clocked consumer (bench `kickback`).

Synthetic run folders in ngspice's wrdata layout: a 200 MHz clock with 50 ps
edges starting at 0.3 us, and outputs that hold their current before it and
then carry an offset plus a sine of known amplitude at a multiple of the
clock frequency, so that peak-to-peak is twice the amplitude and the mean
over whole periods is the offset.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import kickback as kb  # noqa: E402
from tools.wrdata import DataError  # noqa: E402
from wrtable import printed_figures, run_tool, write_table  # noqa: E402

I0 = 10e-6            # A, each output before the clock
T_CLK = 0.3e-6        # s, the clock's first edge
PERIOD = 5e-9
EDGE = 50e-12
COLUMNS = ("time", "vclk", "i1", "i3", "i4")


def grid(t_end, dt=20e-12, seed=3):
    """Irregular time points 0.5..1.5 dt apart, with the clock's corners added."""
    steps = dt * (0.5 + np.random.default_rng(seed).random(int(t_end / dt * 1.1) + 2))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    n = int((t_end - T_CLK) / PERIOD) + 1
    corners = [T_CLK + k * PERIOD + d for k in range(n)
               for d in (0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE)]
    return np.union1d(t[t < t_end], [c for c in corners if c < t_end] + [t_end])


def square(t, low=0.05, high=0.7):
    """The clock: low until T_CLK, then 50 % duty with linear edges."""
    ph = np.where(t >= T_CLK, (t - T_CLK) % PERIOD, -1.0)
    up = np.clip(ph / EDGE, 0, 1) - np.clip((ph - PERIOD / 2) / EDGE, 0, 1)
    return low + (high - low) * np.where(ph >= 0, up, 0.0)


def output(t, amp, offset, harmonic=1, before=I0):
    """before, then (from the end of the clock's first edge) before + offset + amp * sin
    at `harmonic` x the clock frequency."""
    wave = offset + amp * np.sin(2 * np.pi * harmonic * (t - T_CLK) / PERIOD + 0.3)
    return before + np.where(t >= T_CLK + EDGE, wave, 0.0)


def case(folder, outs, t_end=T_CLK + 0.5e-6, vclk=None):
    """Write kickback.dat; outs maps i1, i3, i4 to (amp, offset[, harmonic])."""
    t = grid(t_end)
    cols = [t, square(t) if vclk is None else vclk(t)]
    cols += [output(t, *outs[name]) for name in ("i1", "i3", "i4")]
    write_table(folder / "kickback.dat", COLUMNS, cols)
    return folder


def figures(folder):
    return dict(printed_figures(run_tool("kickback.py", folder)))


QUIET = (0.0, 0.0)


def test_known_sine_and_offset(tmp_path):
    # output 3: 0.8 uA amplitude (16 % pp), +5 nA offset (+0.05 %); the others quiet
    case(tmp_path, {"i1": QUIET, "i3": (0.8e-6, 5e-9, 2), "i4": QUIET})
    got = figures(tmp_path)
    assert got["pp_pct"] == pytest.approx(16.0, rel=2e-3)
    assert got["mean_pct"] == pytest.approx(0.05, rel=2e-3)


def test_per_output_figures_keep_the_sign(tmp_path):
    case(tmp_path, {"i1": (0.1e-6, -7e-9), "i3": (0.3e-6, 2e-9), "i4": QUIET})
    from tools.wrdata import read_table
    path = tmp_path / "kickback.dat"
    res = kb.measure_table(read_table(path, COLUMNS), path)
    assert res["i1"][0] == pytest.approx(2.0, rel=2e-3)
    assert res["i1"][1] == pytest.approx(-0.07, rel=2e-3)
    assert res["i3"][0] == pytest.approx(6.0, rel=2e-3)
    assert res["i3"][1] == pytest.approx(0.02, rel=2e-3)
    assert res["i4"] == (pytest.approx(0.0, abs=1e-9), pytest.approx(0.0, abs=1e-9))


def test_a_negative_shift_is_the_worst_by_size(tmp_path):
    # the largest shift is a fall: mean_pct is its size, never the smaller rise
    case(tmp_path, {"i1": (0.1e-6, 3e-9), "i3": (0.1e-6, -12e-9), "i4": QUIET})
    assert figures(tmp_path)["mean_pct"] == pytest.approx(0.12, rel=2e-3)


@pytest.mark.parametrize("first, second", [("i1", "i4"), ("i4", "i1")])
def test_worst_output_in_either_order(tmp_path, first, second):
    # the larger swing and the larger shift on different outputs, in both orders
    outs = {"i1": QUIET, "i3": (0.05e-6, 1e-9), "i4": QUIET}
    outs[first] = (0.6e-6, 2e-9)       # 12 % pp, 0.02 %
    outs[second] = (0.2e-6, -4e-9)     # 4 % pp, -0.04 %
    got = figures(case(tmp_path, outs))
    assert got["pp_pct"] == pytest.approx(12.0, rel=2e-3)
    assert got["mean_pct"] == pytest.approx(0.04, rel=2e-3)


def test_mean_is_over_whole_periods(tmp_path):
    # a sine at the clock frequency with a large amplitude averages to its offset
    case(tmp_path, {"i1": (2e-6, 1e-9, 1), "i3": QUIET, "i4": QUIET})
    assert figures(tmp_path)["mean_pct"] == pytest.approx(0.01, rel=0.02)


def test_an_output_that_is_off_fails(tmp_path):
    t = grid(T_CLK + 0.5e-6)
    cols = [t, square(t), output(t, 0, 0, before=0.5e-6), output(t, 0, 0), output(t, 0, 0)]
    write_table(tmp_path / "kickback.dat", COLUMNS, cols)
    assert figures(tmp_path) == {"pp_pct": 999.0, "mean_pct": 999.0}


def test_missing_table_fails(tmp_path):
    res = run_tool("kickback.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""
    assert "kickback.dat" in res.stderr


def test_missing_run_folder_fails(tmp_path):
    res = run_tool("kickback.py", tmp_path / "nowhere")
    assert res.returncode != 0 and res.stdout == ""


def test_garbled_table_fails(tmp_path):
    case(tmp_path, {"i1": QUIET, "i3": QUIET, "i4": QUIET})
    path = tmp_path / "kickback.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + " x1.0e-6"
    path.write_text("\n".join(lines) + "\n")
    res = run_tool("kickback.py", tmp_path)
    assert res.returncode != 0 and res.stdout == ""


def test_missing_column_fails(tmp_path):
    t = grid(T_CLK + 0.5e-6)
    write_table(tmp_path / "kickback.dat", ("time", "vclk", "i1", "i3"),
                [t, square(t), output(t, 0, 0), output(t, 0, 0)])
    res = run_tool("kickback.py", tmp_path)
    assert res.returncode != 0 and res.stdout == "" and "i4" in res.stderr


def test_no_clock_fails(tmp_path):
    case(tmp_path, {"i1": QUIET, "i3": QUIET, "i4": QUIET}, vclk=lambda t: 0.05 + 0 * t)
    res = run_tool("kickback.py", tmp_path)
    assert res.returncode != 0 and res.stdout == "" and "no clock" in res.stderr


def test_too_few_periods_fails(tmp_path):
    case(tmp_path, {"i1": QUIET, "i3": QUIET, "i4": QUIET}, t_end=T_CLK + 10 * PERIOD)
    res = run_tool("kickback.py", tmp_path)
    assert res.returncode != 0 and res.stdout == "" and "periods" in res.stderr


def test_clock_without_time_before_it_fails(tmp_path):
    t = grid(T_CLK + 0.5e-6)
    sel = t >= T_CLK - 5e-9
    cols = [t[sel], square(t)[sel]] + [output(t, 0, 0)[sel]] * 3
    write_table(tmp_path / "kickback.dat", COLUMNS, cols)
    res = run_tool("kickback.py", tmp_path)
    assert res.returncode != 0 and res.stdout == "" and "before" in res.stderr


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 1.1, 3.0])
    x = np.array([0.0, 1.0, 1.1, 3.0])       # x = t on an uneven grid
    assert kb.window_mean(t, x, 0.5, 2.5) == pytest.approx(1.5, rel=1e-12)
