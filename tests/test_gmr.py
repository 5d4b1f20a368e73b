"""tools/gmr.py: gm * R, the output currents and the 2-3 pair (bench `gm`).

Synthetic run folders: gm_ac.dat and gm_op.dat written in ngspice's wrdata
layout with known answers (gm = 133.3 uS against R = 7.5 kOhm gives 1.000).
"""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import gmr  # noqa: E402
from tools.wrdata import DataError  # noqa: E402
from wrtable import run_tool, write_rows  # noqa: E402

R = 7.5e3             # ohm, the core resistor
GM = 1 / R            # S, 133.3 uS: gm * R = 1
I_R = 10e-6           # A through the resistor copy
IOUT = (10e-6, 10.1e-6, 10.0e-6, 9.9e-6)


def make_run(folder, gm=GM, phase_deg=0.0, vg=1.0 + 0j, rv=R * I_R, ri=I_R,
             iout=IOUT, freqs=(1e3, 10e3, 100e3)):
    """gm_ac.dat with id = gm * vg at 10 kHz (other rows wrong on purpose)."""
    rows = []
    for f in freqs:
        scale = 1.0 if abs(f - 10e3) <= 100 else 3.0
        i_d = scale * gm * vg * cmath.exp(1j * math.radians(phase_deg))
        rows.append((f, i_d.real, i_d.imag, vg.real, vg.imag))
    write_rows(folder / "gm_ac.dat", ("frequency", "idr", "idi", "vgr", "vgi"), rows)
    write_rows(folder / "gm_op.dat", ("v-sweep", "rv", "ri", "i1", "i2", "i3", "i4"),
               [(0.0, rv, ri, *iout)])
    return folder


def figures(folder):
    return dict_list(gmr.measure(str(folder)))


def dict_list(pairs):
    out = {}
    for name, value in pairs:
        out.setdefault(name, []).append(value)
    return out


def run_cli(*args, env_dir=None):
    return run_tool("gmr.py", *args, env_dir=env_dir)


def test_known_answer_is_one(tmp_path):
    fig = figures(make_run(tmp_path, gm=133.333e-6))
    assert fig["gmr"] == [pytest.approx(1.000, abs=1e-4)]


@pytest.mark.parametrize("phase", [10.0, -10.0, 60.0, 170.0])
def test_phase_is_handled_by_magnitude(tmp_path, phase):
    fig = figures(make_run(tmp_path, phase_deg=phase, vg=0.3 * cmath.exp(0.4j)))
    assert fig["gmr"] == [pytest.approx(1.0, rel=1e-6)]


@pytest.mark.parametrize("kwargs", [dict(gm=2 * GM), dict(rv=2 * R * I_R), dict(ri=I_R / 2),
                                    dict(gm=GM / 2), dict(vg=2.0 + 0j, gm=GM / 2)])
def test_factor_two_is_caught(tmp_path, kwargs):
    value = figures(make_run(tmp_path, **kwargs))["gmr"][0]
    expected = 0.5 if kwargs.get("gm") == GM / 2 else 2.0
    assert value == pytest.approx(expected, rel=1e-6)
    assert not 0.9 <= value <= 1.1


def test_row_nearest_10k_is_used(tmp_path):
    fig = figures(make_run(tmp_path, freqs=(9e3, 10.05e3, 11e3)))
    assert fig["gmr"] == [pytest.approx(1.0, rel=1e-6)]


def test_no_row_near_10k_fails(tmp_path):
    make_run(tmp_path, freqs=(1e3, 10.2e3, 100e3))
    with pytest.raises(DataError, match="within 1 % of 10 kHz"):
        gmr.measure(str(tmp_path))
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_output_currents_in_order(tmp_path):
    fig = figures(make_run(tmp_path, iout=(9.6e-6, 10.2e-6, 10.0e-6, 10.4e-6)))
    assert fig["iout_ua"] == pytest.approx([9.6, 10.2, 10.0, 10.4], rel=1e-9)


def test_pair_sign_in_both_orders(tmp_path):
    up = figures(make_run(tmp_path, iout=(10e-6, 10.1e-6, 10.0e-6, 10e-6)))["pair_pct"][0]
    down = figures(make_run(tmp_path, iout=(10e-6, 10.0e-6, 10.1e-6, 10e-6)))["pair_pct"][0]
    assert up == pytest.approx(1.0, rel=1e-6)
    assert down == pytest.approx(-0.990099, rel=1e-5)


@pytest.mark.parametrize("kwargs", [
    dict(iout=(0.0, 0.0, 0.0, 0.0)),
    dict(iout=(10e-6, 10e-6, 10e-6, 0.3e-6)),
    dict(iout=(0.49e-6, 10e-6, 10e-6, 10e-6)),
    dict(ri=0.0),
    dict(ri=-1e-6),
    dict(rv=0.0),
    dict(vg=0j),
    dict(iout=(255e-6, 7.26e-6, 7.26e-6, 7.26e-6)),
    dict(iout=(7.26e-6, 7.26e-6, 7.26e-6, 8.0e-6)),
])
def test_zero_current_gives_failing_value(tmp_path, kwargs):
    make_run(tmp_path, **kwargs)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "gmr = 999"
    assert lines[-1] == "pair_pct = 999"
    iout = kwargs.get("iout", IOUT)
    assert lines[1:5] == [f"iout_ua = {i * 1e6:.6g}" for i in iout]
    assert "gmr: nothing to measure (" in result.stderr


def test_cli_prints_all_figures(tmp_path):
    make_run(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "gmr = 1", "iout_ua = 10", "iout_ua = 10.1", "iout_ua = 10", "iout_ua = 9.9",
        "pair_pct = 1"]
    assert result.stderr.splitlines() == [
        f"gmr: read gm_op.dat (1 row), gm_ac.dat (3 rows, 10000 Hz used) in {tmp_path}",
        "gmr: 6 figures printed"]
    assert run_cli(env_dir=tmp_path).stdout == result.stdout


def test_cli_without_run_folder_fails():
    result = run_cli()
    assert result.returncode != 0 and "no run folder" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["gm_ac.dat", "gm_op.dat"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_cli(tmp_path)
    assert result.returncode != 0 and name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, column", [("gm_ac.dat", "idi"), ("gm_ac.dat", "vgr"),
                                          ("gm_op.dat", "ri"), ("gm_op.dat", "i4")])
def test_missing_column_fails(tmp_path, name, column):
    make_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(f" {column} ", " other ")
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0 and f"no column '{column}'" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, bad", [
    ("gm_ac.dat", " 1.00000000e+04  1.3e-04  0.0e+00  1.0e+00  ***** "),
    ("gm_ac.dat", " 1.00000000e+04  nan  0.0e+00  1.0e+00  0.0e+00 "),
    ("gm_op.dat", " 0.0  7.5e-02  1.0e-05  1.0e-05  1.0e-05 "),
])
def test_garbled_line_fails(tmp_path, name, bad):
    make_run(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[1] = bad
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0 and result.stderr.startswith("gmr: error:")
    assert result.stdout == ""


def test_op_table_with_two_rows_fails(tmp_path):
    make_run(tmp_path)
    path = tmp_path / "gm_op.dat"
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0 and "2 rows" in result.stderr


@pytest.mark.parametrize("iout", [(10e-6, 10.9e-6, 10e-6, 10e-6), (10.9e-6, 10e-6, 10e-6, 10e-6)])
def test_outputs_within_ten_percent_are_measured(tmp_path, iout):
    make_run(tmp_path, iout=iout)
    got = figures(tmp_path)
    assert got["gmr"] == [pytest.approx(1.0, rel=1e-6)]
