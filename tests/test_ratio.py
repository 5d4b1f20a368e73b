"""tools/ratio.py: the output current against the ratio code (bench `ratio`).

Synthetic run folders: each output sinks code x 2.5 uA, with one output's
current at one code, or after the release, made off by a known amount.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from wrtable import printed_figures, run_tool, write_rows  # noqa: E402

STEP = 2.5e-6
REL_CODES = (1, 2, 4, 7)


def case(folder, tweak=None, rel_tweak=None, rel_codes=REL_CODES, code0=(1e-12, 2e-12, 3e-12, 4e-12)):
    """tweak: {(code, output index): factor}; rel_tweak: {output index: factor}."""
    tweak = tweak or {}
    rel_tweak = rel_tweak or {}
    for c in range(8):
        cur = [code0[k] if c == 0 else c * STEP * tweak.get((c, k), 1.0) for k in range(4)]
        write_rows(folder / f"ratio_code{c}", ("v1#branch", "code", "i1", "i2", "i3", "i4"),
                   [[-cur[0], c] + cur])
    rel = [rel_codes[k] * STEP * rel_tweak.get(k, 1.0) for k in range(4)]
    write_rows(folder / "ratio_rel.dat", ("point", "c1", "c2", "c3", "c4", "i1", "i2", "i3", "i4"),
               [[1, *rel_codes, *rel]])
    return folder


def figures(folder):
    return dict(printed_figures(run_tool("ratio.py", folder)))


def test_exact_codes(tmp_path):
    got = figures(case(tmp_path))
    assert got["ratio_err_pct"] == pytest.approx(0, abs=1e-4)     # the tables carry 9 digits
    assert got["code0_na"] == pytest.approx(0.004, rel=1e-3)      # the largest of the four


def test_one_code_off(tmp_path):
    # output 3 at code 6 sinks 1 % more: 6/4 * 1 % = 1.5 % of I(4)
    got = figures(case(tmp_path, tweak={(6, 2): 1.01}))
    assert got["ratio_err_pct"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("first, second", [(1.004, 0.99), (0.99, 1.004)])
def test_worst_of_two_in_either_order(tmp_path, first, second):
    # code 2 on output 1 and code 5 on output 4: 0.2 % and 1.25 % of I(4), either order
    got = figures(case(tmp_path, tweak={(2, 0): first, (5, 3): second}))
    want = max(abs(first - 1) * 2 / 4, abs(second - 1) * 5 / 4) * 100
    assert got["ratio_err_pct"] == pytest.approx(want, rel=1e-3)


def test_code4_sets_the_scale(tmp_path):
    # output 2 at code 4 is 2 % high: every other code of it reads low against it
    got = figures(case(tmp_path, tweak={(4, 1): 1.02}))
    assert got["ratio_err_pct"] == pytest.approx(100 * (7 / 4) * (1 - 1 / 1.02), rel=1e-3)


def test_release_counts(tmp_path):
    # output 4 released at code 7, 0.5 % low: 7/4 * 0.5 % of I(4)
    got = figures(case(tmp_path, rel_tweak={3: 0.995}))
    assert got["ratio_err_pct"] == pytest.approx(0.875, rel=1e-3)


def test_code0_magnitude(tmp_path):
    got = figures(case(tmp_path, code0=(1e-12, -5e-9, 3e-12, 2e-9)))
    assert got["code0_na"] == pytest.approx(5.0, rel=1e-3)


def test_off_output_fails(tmp_path):
    got = figures(case(tmp_path, tweak={(4, 0): 1e-3}))
    assert got == {"ratio_err_pct": 999, "code0_na": 999}


def test_missing_table_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "ratio_code5").unlink()
    result = run_tool("ratio.py", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_wrong_code_column_fails(tmp_path):
    case(tmp_path)
    write_rows(tmp_path / "ratio_code3", ("v1#branch", "code", "i1", "i2", "i3", "i4"),
               [[0, 4, 1e-5, 1e-5, 1e-5, 1e-5]])
    result = run_tool("ratio.py", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_garbled_table_fails(tmp_path):
    case(tmp_path)
    (tmp_path / "ratio_rel.dat").write_text(" point c1 c2\n 1 2 x\n")
    result = run_tool("ratio.py", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_released_code_out_of_range_fails(tmp_path):
    result = run_tool("ratio.py", case(tmp_path, rel_codes=(1, 2, 4, 9)))
    assert result.returncode == 1 and result.stdout == ""
