"""tools/route_caps.py: the routes' capacitance, the macro's extraction less the blocks'.

Synthetic netlists in the layout of Magic's flat extraction, with known
answers: two blocks on one route net, each with its own capacitance on its
port, and the macro's extraction with more on that net.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import route_caps  # noqa: E402
from tools.route_caps import RouteError  # noqa: E402

TOP = """* top
.subckt tahgm vdd vss out
xa vdd vss vpg out blka
xb vdd vss vpg blkb
.ends tahgm
"""
# block a: port p on the route vpg, an inner net n
BLKA = """* a
.subckt blka vdd vss p o
C0 p vss 10e-15
C1 p vdd 4e-15
C2 n p 1e-15
C3 o vss 2e-15
.ends blka
"""
BLKB = """* b
.subckt blkb vdd vss q
C0 q vss 6e-15
.ends blkb
"""
# the macro: block a's inner net n is xa_n; vpg has 50 fF to vss, 20 fF to
# vdd, 5 fF to xa_n (all blocks' own and the route's together); out has 2 fF
MACRO = """* macro
.subckt tahgm vdd vss out
C0 vpg vss 30e-15
C1 vpg vss 20e-15
Cw2 vpg vdd 2e-14
C3 xa_n vpg 5f
C4 out vss 2e-15
.ends tahgm
"""


def setup(tmp_path, top=TOP, macro=MACRO, blka=BLKA, blkb=BLKB):
    files = {"top.spice": top, "macro.spice": macro, "blka.spice": blka, "blkb.spice": blkb}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return (tmp_path / "top.spice", tmp_path / "macro.spice",
            {"blka": tmp_path / "blka.spice", "blkb": tmp_path / "blkb.spice"})


def test_known_answer(tmp_path):
    caps = route_caps.route_caps(*setup(tmp_path), nets=("vpg",))
    to_vdd, to_vss, _, _ = caps["vpg"]
    # to vdd: 20 - 4 = 16 fF; all: (50 + 20 + 5) - (10 + 4 + 1 + 6) = 54 fF; to vss: 54 - 16
    assert to_vdd == pytest.approx(16e-15, abs=1e-18)
    assert to_vss == pytest.approx(38e-15, abs=1e-18)


def test_vdd_and_vss_kept_apart(tmp_path):
    """More to vdd in the macro moves only the vdd figure: a swapped pair would show."""
    macro = MACRO.replace("Cw2 vpg vdd 2e-14", "Cw2 vpg vdd 4e-14")
    to_vdd, to_vss, _, _ = route_caps.route_caps(*setup(tmp_path, macro=macro), nets=("vpg",))["vpg"]
    assert to_vdd == pytest.approx(36e-15, abs=1e-18)
    assert to_vss == pytest.approx(38e-15, abs=1e-18)


def test_port_only_net(tmp_path):
    """out is a macro port on one block: its route is the macro's less block a's."""
    caps = route_caps.route_caps(*setup(tmp_path), nets=("out",))
    assert caps["out"][1] == pytest.approx(0.0, abs=1e-18)


def test_negative_difference_written_as_zero(tmp_path):
    macro = MACRO.replace("Cw2 vpg vdd 2e-14", "Cw2 vpg vdd 1e-15")
    caps = route_caps.route_caps(*setup(tmp_path, macro=macro), nets=("vpg",))
    assert caps["vpg"][0] == 0.0 and caps["vpg"][2] == pytest.approx(-3e-15, abs=1e-18)
    text = route_caps.include_text(caps, ports=("vdd", "vss", "vpg"))
    assert "computed -3.00 fF, written as 0" in text
    assert "cr_vpg_vdd vpg vdd 0.00f" in text


def test_include_round_trip(tmp_path):
    caps = route_caps.route_caps(*setup(tmp_path), nets=("vpg",))
    path = tmp_path / "routes.inc"
    path.write_text(route_caps.include_text(caps, ports=("vdd", "vss", "vpg")))
    got = route_caps.read_include(path)
    assert got[("vpg", "vdd")] == pytest.approx(16e-15, rel=1e-3)
    assert got[("vpg", "vss")] == pytest.approx(38e-15, rel=1e-3)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(RouteError):
        route_caps.route_caps(*setup(tmp_path, macro=MACRO.replace("20e-15", "2O")), nets=("vpg",))


def test_short_capacitor_line_fails(tmp_path):
    with pytest.raises(RouteError):
        route_caps.route_caps(*setup(tmp_path, blkb=BLKB.replace("C0 q vss 6e-15", "C0 q vss")),
                              nets=("vpg",))


def test_missing_file_fails(tmp_path):
    top, macro, blocks = setup(tmp_path)
    macro.unlink()
    with pytest.raises(RouteError):
        route_caps.route_caps(top, macro, blocks, nets=("vpg",))


def test_port_order_mismatch_fails(tmp_path):
    with pytest.raises(RouteError):
        route_caps.route_caps(*setup(tmp_path, macro=MACRO.replace("vdd vss out", "vss vdd out")),
                              nets=("vpg",))


def test_net_missing_from_macro_fails(tmp_path):
    macro = "\n".join(line for line in MACRO.splitlines() if "vpg" not in line) + "\n"
    with pytest.raises(RouteError):
        route_caps.route_caps(*setup(tmp_path, macro=macro), nets=("vpg",))


def test_no_route_fails(tmp_path):
    """A net on one block that is not a port of the macro is no route."""
    with pytest.raises(RouteError):
        route_caps.route_caps(*setup(tmp_path), nets=("p",))


def test_stale_finds_a_changed_value_and_a_missing_one():
    old = {("vpg", "vdd"): 16e-15, ("vpg", "vss"): 38e-15}
    assert route_caps.stale(old, dict(old)) == []
    assert route_caps.stale(old, {**old, ("vpg", "vdd"): 16.05e-15}) == []
    assert route_caps.stale(old, {**old, ("vpg", "vdd"): 17e-15}) == [("vpg", "vdd")]
    assert route_caps.stale(old, {("vpg", "vdd"): 16e-15}) == [("vpg", "vss")]


# coupling: block a's output o (on the macro's port out) and inner net n,
# with two code-like lines k1, k2 that only the macro holds
CTOP = """* top
.subckt tahgm vdd vss out k1 k2
xa vdd vss vpg out blka
xb vdd vss vpg blkb
.ends tahgm
"""
CBLKA = BLKA.replace("C3 o vss 2e-15", "C3 o vss 2e-15\nC4 o vdd 0.5e-15")
CMACRO = """* macro
.subckt tahgm vdd vss out k1 k2
C0 out vss 3e-15
C1 out vdd 0.8e-15
C2 out k1 0.2e-15
C3 k2 out 0.05e-15
C4 out xa_n 0.01e-15
C5 vpg vss 10e-15
.ends tahgm
"""
GROUPS = (("vdd", ("vdd",)), ("codes", ("k1", "k2")), ("inner", ("xa_n",)))


def coupling_of(tmp_path, macro=CMACRO, top=CTOP):
    return {label: rest for label, *rest in
            route_caps.coupling(*setup(tmp_path, top=top, macro=macro, blka=CBLKA),
                                victims=("out",), aggressors=GROUPS)["out"]}


def test_coupling_known_answer(tmp_path):
    got = coupling_of(tmp_path)
    m, r, _, _ = got["vdd"]
    # the macro holds 0.8 fF to vdd, block a alone 0.5 fF: the routes' part is 0.3 fF
    assert m == pytest.approx(0.8e-15, abs=1e-19) and r == pytest.approx(0.3e-15, abs=1e-19)
    m, r, worst, worst_f = got["codes"]
    assert m == pytest.approx(0.25e-15, abs=1e-19) and r == pytest.approx(0.25e-15, abs=1e-19)
    assert (worst, worst_f) == ("k1", pytest.approx(0.2e-15, abs=1e-19))
    # a group of one names no largest net
    assert got["inner"][2] == ""


def test_coupling_largest_in_either_order(tmp_path):
    swapped = CMACRO.replace("C2 out k1 0.2e-15", "C2 out k1 0.05e-15").replace(
        "C3 k2 out 0.05e-15", "C3 k2 out 0.2e-15")
    _, _, worst, worst_f = coupling_of(tmp_path, macro=swapped)["codes"]
    assert (worst, worst_f) == ("k2", pytest.approx(0.2e-15, abs=1e-19))


def test_coupling_text_names_the_numbers(tmp_path):
    table = route_caps.coupling(*setup(tmp_path, top=CTOP, macro=CMACRO, blka=CBLKA),
                                victims=("out",), aggressors=GROUPS)
    text = route_caps.coupling_text(table)
    assert "out:" in text
    assert "vdd" in text and "0.800  routes    0.300" in text
    assert "(largest: k1 0.200)" in text


def test_coupling_missing_victim_fails(tmp_path):
    macro = "\n".join(line for line in CMACRO.splitlines() if " out " not in line) + "\n"
    with pytest.raises(RouteError):
        coupling_of(tmp_path, macro=macro)


def test_coupling_garbled_value_fails(tmp_path):
    with pytest.raises(RouteError):
        coupling_of(tmp_path, macro=CMACRO.replace("0.8e-15", "0.8x-15"))
