"""layout/macro.py: how the macro script reads the top's wiring.

The top and the mirror's instance continue on `+` lines (the code pins);
the script must join them, or it takes a net for a cell (design notes,
note 45).
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import macro  # noqa: E402

TOP = """* a top
.subckt t a b
+ c d
* a comment between
x1 a b
+ c cell1
.ends t
"""


def test_continuation_lines_are_joined(tmp_path):
    path = tmp_path / "t.spice"
    path.write_text(TOP)
    assert macro.logical_lines(path) == [".subckt t a b c d", "x1 a b c cell1", ".ends t"]
    assert macro.subckt_ports(path, "t") == ["a", "b", "c", "d"]


def test_a_leading_continuation_fails(tmp_path):
    path = tmp_path / "t.spice"
    path.write_text("+ a b\n" + TOP)
    with pytest.raises(RuntimeError):
        macro.logical_lines(path)


def test_a_missing_subckt_fails(tmp_path):
    path = tmp_path / "t.spice"
    path.write_text(TOP)
    with pytest.raises(RuntimeError):
        macro.subckt_ports(path, "u")


def test_the_top_wires_the_code_pins_to_the_mirror():
    ports, inst = macro.connections()
    codes = [f"c{k}_{j}" for k in (1, 2, 3, 4) for j in (0, 1, 2)]
    assert ports[-12:] == codes
    cell, wired = inst["xmir"]
    assert cell == "tahgm_mirror"
    assert [wired[c] for c in codes] == codes and wired["vdd"] == "vdd" and wired["icas"] == "icas"
    assert inst["xsu"][1]["icas"] == "icas" and inst["xsu"][1]["inj"] == "vpg"
    assert set(codes) == set(macro.SIDE)
