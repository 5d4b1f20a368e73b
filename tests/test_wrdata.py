"""tools/wrdata.py: reading ngspice wrdata tables, and every way they go bad.

cases/wrdata_tran.dat is a transient table in ngspice's layout (set
wr_singlescale, set wr_vecnames), with a negative zero; cases/
wrdata_ac_complex.dat is what wrdata writes for a complex vector: one name
on two columns.
"""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(path, text):
    path.write_text(text)
    return path


GOOD = (" time            i1             \n"
        " 0.00000000e+00  1.00000000e-06 \n"
        " 1.00000000e-09  2.00000000e-06 \n")


def test_reads_ngspice_layout():
    tab = wrdata.read_table(CASES / "wrdata_tran.dat", ("time", "vsrc", "i1", "ready"))
    assert list(tab) == ["time", "vsrc", "i1", "ready"]
    assert tab["time"].tolist() == [0.0, 1e-10, 2e-10]
    assert tab["vsrc"][1] == pytest.approx(1.8e-4, rel=1e-12)
    assert tab["i1"][0] == 0.0 and math.copysign(1, tab["i1"][0]) == -1
    assert tab["ready"][2] == pytest.approx(3.59964004e-08, rel=1e-12)


def test_trailing_blank_lines_are_ignored(tmp_path):
    tab = wrdata.read_table(write(tmp_path / "t.dat", GOOD + "\n\n"), ("i1",))
    assert tab["i1"].tolist() == [1e-6, 2e-6]


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("   \n\n", "empty file"),
    (" time            i1             \n", "header only"),
    (" 0.0  1.0e-06 \n 1.0e-09  2.0e-06 \n", "no header line"),
    (GOOD + " 2.00000000e-09  3.0e-06  4.0e-06 \n", "3 values, header has 2"),
    (GOOD + " 2.00000000e-09 \n", "1 values, header has 2"),
    (GOOD + " 2.00000000e-09  3.0e-0x \n", "not a number: '3.0e-0x'"),
    (GOOD + " 2.00000000e-09  nan \n", "non-finite"),
    (GOOD + " 2.00000000e-09  -inf \n", "non-finite"),
    (GOOD + "Error: no such vector v(x)\n", "bad.dat:4: 5 values"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = write(tmp_path / "bad.dat", text)
    with pytest.raises(DataError, match=re.escape(message)):
        wrdata.read_table(path, ("i1",))


def test_bad_line_is_located(tmp_path):
    path = write(tmp_path / "bad.dat", GOOD + " 2.0e-09  garbage \n")
    with pytest.raises(DataError, match=r"bad\.dat:4:"):
        wrdata.read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        wrdata.read_table(tmp_path / "none.dat")


def test_missing_column_fails(tmp_path):
    with pytest.raises(DataError, match="no column 'i2'"):
        wrdata.read_table(write(tmp_path / "t.dat", GOOD), ("time", "i2"))


def test_complex_vector_column_fails_when_asked_for():
    with pytest.raises(DataError, match="appears twice"):
        wrdata.read_table(CASES / "wrdata_ac_complex.dat", ("frequency", "v(out)"))
    tab = wrdata.read_table(CASES / "wrdata_ac_complex.dat", ("frequency",))
    assert "v(out)" not in tab


def test_single_row(tmp_path):
    path = write(tmp_path / "op.dat", " v-sweep  a  b \n 0  1.5  2.5 \n")
    assert wrdata.single_row(wrdata.read_table(path), path, ("b", "a")) == [2.5, 1.5]
    with pytest.raises(DataError, match="2 rows"):
        wrdata.single_row(wrdata.read_table(write(tmp_path / "t.dat", GOOD)), "t", ("i1",))


def test_run_dir(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(DataError, match="no run folder"):
        wrdata.run_dir(None)
    with pytest.raises(DataError, match="does not exist"):
        wrdata.run_dir(str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wrdata.run_dir(None) == str(tmp_path)
    assert wrdata.run_dir(str(CASES)) == str(CASES)


def test_figure_line(capsys):
    assert wrdata.figure_line("gmr", 999.0) == "gmr = 999"
    assert wrdata.figure_line("t_out_us", 3.302585093) == "t_out_us = 3.30259"
    wrdata.progress("gmr", "read gm_op.dat (1 row)")
    assert capsys.readouterr() == ("", "gmr: read gm_op.dat (1 row)\n")
