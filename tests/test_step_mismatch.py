"""tools/step_mismatch.py: the ratio code's step mismatch over fixed-seed samples.

Synthetic tables (`sample code i1 i2 i3 i4`, one row a sample and code): each
output sinks code x 2.5 uA times a per-sample gain, with a known spread put on
one step, so each step's 3 sigma is known.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import step_mismatch as sm  # noqa: E402
from tools.wrdata import DataError  # noqa: E402
from wrtable import printed_figures, run_tool, write_rows  # noqa: E402

STEP = 2.5e-6
N = 30


def currents(extra=None, gain_sigma=0.02, seed=5):
    """cur[s, k, c]; extra: {(k, c): (offsets in steps per sample)} added to
    code c+1 and above of output k, so step c -> c+1 moves by it alone."""
    rng = np.random.default_rng(seed)
    gains = 1 + gain_sigma * rng.standard_normal((N, 4))
    cur = np.arange(8)[None, None, :] * STEP * gains[:, :, None]
    for (k, c), offs in (extra or {}).items():
        cur[:, k, c + 1:] += np.asarray(offs)[:, None] * STEP * gains[:, k, None]
    return cur


def table(cur):
    rows = [[s + 1, c, *cur[s, :, c]] for s in range(cur.shape[0]) for c in range(8)]
    cols = list(zip(*rows))
    return {name: np.array(col, dtype=float) for name, col in zip(sm.COLUMNS, cols)}


def spread(sigma, seed=7):
    """N values of exactly zero mean and standard deviation sigma (n - 1)."""
    x = np.random.default_rng(seed).standard_normal(N)
    x = (x - x.mean()) / x.std(ddof=1)
    return sigma * x


def test_a_shared_gain_is_no_step_mismatch():
    got = dict(sm.figures(table(currents(gain_sigma=0.05))))
    assert got["step_3sigma"] == pytest.approx(0, abs=1e-9)
    assert got["nonmonotonic"] == 0


def test_known_step_spread():
    # step 3 -> 4 of output 2 with sigma 0.03 steps; the other steps move by
    # -offset/7 each through the mean step, a seventh of it
    got = dict(sm.figures(table(currents({(1, 3): spread(0.03)}))))
    assert got["step_3sigma"] == pytest.approx(0.09 * 6 / 7, rel=0.02)


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_worst_of_two_steps_in_either_order(first, second):
    got = dict(sm.figures(table(currents({(0, 1): spread(first, 1), (3, 5): spread(second, 2)}))))
    assert got["step_3sigma"] == pytest.approx(3 * max(first, second) * 6 / 7, rel=0.05)


def test_nonmonotonic_counts_samples():
    offs = np.zeros(N)
    offs[[3, 17]] = -1.2          # two samples whose step 2 -> 3 of output 4 is negative
    got = dict(sm.figures(table(currents({(3, 2): offs}))))
    assert got["nonmonotonic"] == 2


def test_an_off_output_fails():
    cur = currents()
    cur[4, 2, :] = 1e-9
    assert dict(sm.figures(table(cur))) == {"step_3sigma": 999, "nonmonotonic": 999}


def test_identical_samples_are_an_error():
    with pytest.raises(DataError, match="mismatch did not take"):
        sm.figures(table(currents(gain_sigma=0)))


def test_missing_code_is_an_error():
    tab = table(currents())
    keep = ~((tab["sample"] == 3) & (tab["code"] == 6))
    with pytest.raises(DataError, match="lacks a code"):
        sm.figures({k: v[keep] for k, v in tab.items()})


def test_header_gets_the_sample_switch_and_seed():
    text = "* tt\n.param MC_MM_SWITCH=0\n.include x\n.option seed=1 \n.temp 27\n"
    out = sm.sample_header(text, 12)
    assert ".param MC_MM_SWITCH=1" in out and ".option seed=12" in out
    assert "MC_MM_SWITCH=0" not in out


def test_header_without_the_switch_is_an_error():
    with pytest.raises(DataError):
        sm.sample_header("* tt\n.option seed=1\n", 3)


def test_table_through_the_command_line(tmp_path):
    tab = table(currents({(2, 3): spread(0.02)}))
    write_rows(tmp_path / "steps.dat", sm.COLUMNS, list(zip(*[tab[c] for c in sm.COLUMNS])))
    got = dict(printed_figures(run_tool("step_mismatch.py", "--table", tmp_path / "steps.dat")))
    assert got["step_3sigma"] == pytest.approx(0.06 * 6 / 7, rel=0.02)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "steps.dat").write_text(" sample code i1\n 1 0 nope\n")
    result = run_tool("step_mismatch.py", "--table", tmp_path / "steps.dat")
    assert result.returncode == 1 and result.stdout == ""
