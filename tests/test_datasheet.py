"""tools/datasheet.py: the datasheet's readers and the figures it computes.

Inputs are written inline into pytest's tmp_path; the table lines are copied
from the form of signoff's spec/table.md.
"""

import struct
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import datasheet  # noqa: E402
from tools.datasheet import DatasheetError  # noqa: E402
from wrtable import write_rows, write_table  # noqa: E402

HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
          "|---|---|---|---|---|---|---|---|\n")
GMR_MIN = ("| replica gm times R, lowest over corners and temperature | at least 0.9 | 0.96542 |"
           "  | ss_cold_low temp=125 | 0.96542 | 1.0158 | met on the schematic |")
MODEL = ("| Verilog-A model output current against the transistors, worst point | at most 3 |"
         "  | % |  |  |  | not measured |")
PSRR = ("| (dVDD/VDD)/(dIout/Iout) at 1 MHz | at least 30 | 29.886 | dB | ss_hot_low | 29.886 |"
        " 46.272 | missed on the schematic (stretch) |")
CELLS = ["tahgm_core", "tahgm_startup", "tahgm_filter", "tahgm_mirror", "tahgm_ready"]


# ---- worst and spread ----------------------------------------------------------

@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_extremes_pick_least_and_greatest_in_either_order(order):
    pairs = [("ss", 7.26), ("tt", 10.08), ("ff", 15.0)]
    if order == "reversed":
        pairs.reverse()
    low, high = datasheet.extremes(pairs)
    assert low == ("ss", 7.26)
    assert high == ("ff", 15.0)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_spread_against_reference_in_either_order(order):
    pairs = [(-40.0, 9.0), (27.0, 10.0), (125.0, 12.0)]
    if order == "reversed":
        pairs.reverse()
    low, high, low_pct, high_pct = datasheet.spread(pairs, 10.0)
    assert (low, high) == (9.0, 12.0)
    assert low_pct == pytest.approx(-10.0)
    assert high_pct == pytest.approx(20.0)


def test_spread_without_values_or_with_zero_reference_fails():
    with pytest.raises(DatasheetError):
        datasheet.spread([], 10.0)
    with pytest.raises(DatasheetError):
        datasheet.spread([("tt", 1.0)], 0.0)


# ---- table.md ------------------------------------------------------------------

def test_table_line_parses_to_known_fields():
    row = datasheet.parse_table_line(GMR_MIN)
    assert row.about == "replica gm times R, lowest over corners and temperature"
    assert row.limit == "at least 0.9"
    assert row.worst == 0.96542
    assert row.unit == ""
    assert row.where == "ss_cold_low temp=125"
    assert (row.least, row.greatest) == (0.96542, 1.0158)
    assert (row.state, row.netlist, row.stretch) == ("met", "schematic", False)


def test_table_line_not_measured_has_no_values():
    row = datasheet.parse_table_line(MODEL)
    assert (row.state, row.worst, row.least, row.greatest, row.unit) == ("not measured", None, None, None, "%")


def test_table_line_stretch_row_missed():
    row = datasheet.parse_table_line(PSRR)
    assert (row.state, row.stretch, row.worst, row.unit) == ("missed", True, 29.886, "dB")


def test_table_line_with_an_escaped_bar_in_its_text():
    print("signoff writes a '|' in a row's text as '\\|': one cell, the bar restored")
    row = datasheet.parse_table_line(
        "| every output through codes 0 to 7: the largest \\|I(code)/I(4) - code/4\\|, in % of I(4) | at most 0.5 "
        "| 0.040468 | % | ss | 0.018885 | 0.040468 | met on the schematic |")
    assert row.about == "every output through codes 0 to 7: the largest |I(code)/I(4) - code/4|, in % of I(4)"
    assert (row.limit, row.worst, row.where, row.state) == ("at most 0.5", 0.040468, "ss", "met")


@pytest.mark.parametrize("line", [
    GMR_MIN.replace("| 0.96542 |", "|", 1),                        # a cell missing
    GMR_MIN.replace("0.96542", "0.96S42", 1),                      # worst not a number
    GMR_MIN.replace("met on the schematic", "passed"),             # unknown status
    GMR_MIN.replace("| 0.96542 |", "|  |", 1),                     # met without a worst
    MODEL.replace("| at most 3 |  |", "| at most 3 | 2.1 |"),       # not measured with a worst
    GMR_MIN.replace("0.96542", "nan", 1),                          # not finite
    GMR_MIN.rstrip("|"),                                           # cut off
    "",
], ids=["cell-missing", "worst-not-number", "unknown-status", "met-without-worst",
        "not-measured-with-value", "nan", "cut-off", "empty"])
def test_garbled_table_line_fails(line):
    with pytest.raises(DatasheetError):
        datasheet.parse_table_line(line)


def test_garbled_line_in_table_file_fails_with_its_line_number(tmp_path):
    (tmp_path / "table.md").write_text(HEADER + GMR_MIN + "\n" + PSRR.replace("| dB |", "|") + "\n")
    with pytest.raises(DatasheetError, match=r"table.md:4"):
        datasheet.parse_table(str(tmp_path), "table.md")


def test_table_file_without_header_fails(tmp_path):
    (tmp_path / "table.md").write_text(GMR_MIN + "\n" + GMR_MIN + "\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.parse_table(str(tmp_path), "table.md")


def test_rows_join_by_their_text_and_each_needs_a_line():
    specs = [{"name": "gmr_min", "about": "replica gm times R, lowest over corners and temperature"},
             {"name": "psrr", "about": "(dVDD/VDD)/(dIout/Iout) at 1 MHz"}]
    table = [datasheet.parse_table_line(PSRR), datasheet.parse_table_line(GMR_MIN)]
    joined = datasheet.join_rows(specs, table, "table.md")
    assert [spec["name"] for spec, _ in joined] == ["psrr", "gmr_min"]
    with pytest.raises(DatasheetError, match="no line for row"):
        datasheet.join_rows(specs, table[:1], "table.md")
    with pytest.raises(DatasheetError, match="no \\[\\[spec\\]\\]"):
        datasheet.join_rows(specs[:1], table, "table.md")


# ---- views ---------------------------------------------------------------------
# The views follow the drawn macro: a bench whose deck instantiates tahgm runs
# on the macro's extraction ("extracted macro"), one that wires the leaf blocks
# on each block's own ("extracted blocks"); "extracted" alone no longer names
# a run.

ALL = ["tahgm"] + CELLS
MACRO_DECK = ("* gm bench\n.include ../ip/tahgm.spice\nvdd vdd 0 1.8\n"
              "xdut vdd 0 pd iout1 iout2\n+ iout3 iout4 ready tahgm\n"
              "xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.end\n")
BLOCKS_DECK = ("* idle bench\n.include route_caps.inc\n"
               "xcore vdd 0 pd pdb vpg vpc vng vnc iref icas tahgm_core\n"
               "xrdy vdd 0 pd std vpg vpc isense1 isense2 ready tahgm_ready $ the ready block\n"
               "xroutes vdd 0 pd vpg tahgm_routes\n.end\n")
NEITHER_DECK = ("* xdut vdd 0 tahgm: the title line names no instance\n"
                "* xdut vdd 0 pd iout1 iout2 iout3 iout4 ready tahgm\n"
                ".control\nxdut vdd 0 tahgm\n.endc\n"
                "xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                "xr a b tahgm_routes m=2\n.end\n")
MODEL_BENCH = {"name": "model", "command": "python3 tools/model_bench.py", "cell": CELLS}


def deck_tree(root, decks):
    (root / "benches").mkdir()
    for name, text in decks.items():
        (root / "benches" / f"{name}.sp").write_text(text)
    return [{"name": name, "deck": f"benches/{name}.sp"} for name in decks]


def test_instances_of_a_deck_join_continuations_and_skip_comments_title_and_control(tmp_path):
    print("an X line's subcircuit is its last word that is no parameter, continuation lines joined")
    deck_tree(tmp_path, {"m": MACRO_DECK, "n": NEITHER_DECK})
    assert datasheet.deck_instances(str(tmp_path), "benches/m.sp") == [
        (4, "tahgm"), (6, "sky130_fd_pr__nfet_01v8")]
    assert [sub for _, sub in datasheet.deck_instances(str(tmp_path), "benches/n.sp")] == [
        "sky130_fd_pr__nfet_01v8", "tahgm_routes"]


@pytest.mark.parametrize("deck, kind, view", [
    (MACRO_DECK, "macro", "extracted macro"),
    (BLOCKS_DECK, "blocks", "extracted blocks"),
], ids=["macro-bench", "blocks-bench"])
def test_view_of_a_bench_from_its_deck(tmp_path, deck, kind, view):
    print(f"a deck that instantiates {'tahgm' if kind == 'macro' else 'the leaf blocks'} reads '{view}'")
    bench = deck_tree(tmp_path, {"b": deck})[0]
    assert datasheet.bench_kind(str(tmp_path), bench, ALL) == kind
    assert datasheet.view_name(kind, ALL, ALL) == view


def test_view_of_the_model_bench(tmp_path):
    print("the model bench's command has no deck: its view is 'model', its transistors the extracted blocks")
    assert datasheet.bench_kind(str(tmp_path), MODEL_BENCH, ALL) == "model"
    assert datasheet.view_name("model", ALL, ALL) == "model"
    config = {"library": {"cells": ALL}, "bench": deck_tree(tmp_path, {"gm": MACRO_DECK, "idle": BLOCKS_DECK})
              + [MODEL_BENCH]}
    assert datasheet.bench_kinds(str(tmp_path), config) == {"gm": "macro", "idle": "blocks", "model": "model"}


def test_deck_that_instantiates_neither_fails(tmp_path):
    print("a deck with neither tahgm nor a leaf block has no view: error naming the deck")
    bench = deck_tree(tmp_path, {"odd": NEITHER_DECK})[0]
    with pytest.raises(DatasheetError, match=r"benches/odd.sp \(bench odd\): no X line"):
        datasheet.bench_kind(str(tmp_path), bench, ALL)


def test_deck_with_both_or_a_bench_without_deck_fails(tmp_path):
    print("a deck with both tahgm and a leaf block, or a command bench that is not the model's: error")
    bench = deck_tree(tmp_path, {"both": MACRO_DECK + BLOCKS_DECK})[0]
    with pytest.raises(DatasheetError, match="tahgm and the leaf blocks tahgm_core and tahgm_ready"):
        datasheet.bench_kind(str(tmp_path), bench, ALL)
    with pytest.raises(DatasheetError, match="bench other: no deck"):
        datasheet.bench_kind(str(tmp_path), {"name": "other", "command": "python3 tools/other.py"}, ALL)
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.bench_kind(str(tmp_path), {"name": "gone", "deck": "benches/gone.sp"}, ALL)


@pytest.mark.parametrize("kind, drawn, view", [
    ("macro", ALL, "extracted macro"),
    ("blocks", ALL, "extracted blocks"),
    ("macro", [], "schematic"),
    ("blocks", [], "schematic"),
    ("blocks", ["tahgm"], "schematic"),
    ("blocks", ALL[:5], "extracted blocks (ready block schematic)"),
    ("blocks", ALL[:4], "extracted blocks (mirror and ready blocks schematic)"),
    ("macro", CELLS, "extracted blocks, no routes"),
    ("model", ALL, "model"),
    ("model", [], "model"),
], ids=["macro-drawn", "blocks-drawn", "macro-none", "blocks-none", "blocks-only-macro", "blocks-four",
        "blocks-three", "macro-not-drawn", "model-all", "model-none"])
def test_view_names(kind, drawn, view):
    assert datasheet.view_name(kind, ALL, drawn) == view


def test_unknown_kind_fails():
    with pytest.raises(DatasheetError, match="unknown bench kind 'gm'"):
        datasheet.view_name("gm", ALL, ALL)


def test_drawn_block_needs_its_layout_among_the_run_inputs():
    config = {"cell": [{"name": "tahgm_core", "layout": "build/gds/tahgm_core.gds"},
                       {"name": "tahgm_mirror", "layout": "build/gds/tahgm_mirror.gds"}]}
    both = {"inputs": {"build/gds/tahgm_core.gds": "x", "build/gds/tahgm_mirror.gds": "y"}}
    assert sorted(datasheet.drawn_cells(config, both)) == ["tahgm_core", "tahgm_mirror"]
    with pytest.raises(DatasheetError, match="tahgm_mirror"):
        datasheet.drawn_cells(config, {"inputs": {"build/gds/tahgm_core.gds": "x"}})


# ---- the macro: its configuration, LEF pins and area goal -----------------------

PIN_A = ("  PIN a\n    DIRECTION INPUT ;\n    PORT\n      LAYER met3 ;\n"
         "        RECT 10.000 0.000 10.400 20.000 ;\n    END\n  END a\n")
PIN_B = ("  PIN b\n    ANTENNADIFFAREA 0.87 ;\n    PORT\n      LAYER met2 ;\n"
         "        RECT 40.000 45.000 41.000 50.000 ;\n      LAYER met3 ;\n"
         "        RECT MASK 1 95.000 30.000 100.000 31.000 ;\n    END\n  END b\n")


def lef_text(*pins, macro="tahgm", origin="0.000 0.000"):
    """A LEF with one macro 100 x 50 um, the pins in the order given, and an OBS."""
    return ("VERSION 5.7 ;\n  BUSBITCHARS \"[]\" ;\n"
            f"MACRO {macro}\n  CLASS BLOCK ;\n  FOREIGN {macro} ;\n  ORIGIN {origin} ;\n"
            "  SIZE 100.000 BY 50.000 ;\n" + "".join(pins)
            + "  OBS\n      LAYER met1 ;\n        RECT 1.0 1.0 99.0 49.0 ;\n  END\n"
            f"END {macro}\nEND LIBRARY\n")


A_ROW = ("a", "met3", "x 10.000 to 10.400, y 0.000 to 20.000", "bottom")
B_ROW = ("b", "met2, met3", "x 40.000 to 41.000, y 45.000 to 50.000; x 95.000 to 100.000, y 30.000 to 31.000",
         "top and right")


def test_macro_configuration_is_its_own_file_and_the_blocks_are_theirs():
    assert datasheet.block_config("tahgm") == "signoff/tahgm_macro.toml"
    assert datasheet.block_config("tahgm_core") == "signoff/tahgm_core.toml"
    config = {"library": {"cells": ["tahgm_core"], "layout": "build/gds/{cell}.gds"},
              "cell": [{"name": "tahgm", "layout": "build/gds/tahgm.gds", "lef": ["build/lef/tahgm.lef"]}]}
    assert datasheet.cell_entry(config, "tahgm", "lef") == ["build/lef/tahgm.lef"]
    assert datasheet.cell_entry(config, "tahgm_core", "layout") == "build/gds/tahgm_core.gds"
    assert datasheet.cell_entry(config, "tahgm_core", "lef") is None


@pytest.mark.parametrize("lef_order", ["a then b", "b then a"])
@pytest.mark.parametrize("ports", [["a", "b"], ["b", "a"]], ids=["ports a b", "ports b a"])
def test_pin_table_from_a_small_lef_in_either_order(tmp_path, lef_order, ports):
    print(f"pins {lef_order} in the LEF, ports {' '.join(ports)}: the table follows the ports")
    pins = (PIN_A, PIN_B) if lef_order == "a then b" else (PIN_B, PIN_A)
    (tmp_path / "t.lef").write_text(lef_text(*pins))
    size, found = datasheet.lef_macro(str(tmp_path), "t.lef", "tahgm")
    assert size == (100.0, 50.0)
    assert found["a"] == [("met3", (10.0, 0.0, 10.4, 20.0))]
    rows = datasheet.pin_rows(ports, size, found, "t.lef")
    assert rows == [A_ROW, B_ROW] if ports == ["a", "b"] else [B_ROW, A_ROW]


def test_lef_origin_moves_the_pins_to_the_lower_left_corner(tmp_path):
    (tmp_path / "t.lef").write_text(lef_text(PIN_A, origin="0.000 5.000"))
    size, found = datasheet.lef_macro(str(tmp_path), "t.lef", "tahgm")
    assert found["a"] == [("met3", (10.0, 5.0, 10.4, 25.0))]
    assert datasheet.pin_rows(["a"], size, found, "t.lef")[0][3] == "inside"


def test_missing_lef_or_macro_fails(tmp_path):
    print("no LEF file, or a LEF without MACRO tahgm: error")
    with pytest.raises(DatasheetError, match="none.lef: cannot read"):
        datasheet.lef_macro(str(tmp_path), "none.lef", "tahgm")
    (tmp_path / "other.lef").write_text(lef_text(PIN_A, PIN_B, macro="other"))
    with pytest.raises(DatasheetError, match="0 'MACRO tahgm'"):
        datasheet.lef_macro(str(tmp_path), "other.lef", "tahgm")


def test_missing_pin_fails(tmp_path):
    print("a port of .subckt tahgm with no PIN in the LEF, or a PIN that is no port: error naming it")
    (tmp_path / "t.lef").write_text(lef_text(PIN_A))
    size, found = datasheet.lef_macro(str(tmp_path), "t.lef", "tahgm")
    with pytest.raises(DatasheetError, match="t.lef: no PIN b"):
        datasheet.pin_rows(["a", "b"], size, found, "t.lef")
    with pytest.raises(DatasheetError, match="PIN a is no port"):
        datasheet.pin_rows([], size, found, "t.lef")


@pytest.mark.parametrize("pin", [PIN_A.replace("        RECT 10.000 0.000 10.400 20.000 ;\n", ""),
                                 PIN_A.replace("10.400", "wide"), PIN_A.replace("  END a\n", "")],
                         ids=["no-rect", "garbled-rect", "no-end"])
def test_garbled_pin_fails(tmp_path, pin):
    (tmp_path / "t.lef").write_text(lef_text(pin))
    with pytest.raises(DatasheetError, match="PIN a"):
        datasheet.lef_macro(str(tmp_path), "t.lef", "tahgm")


def macro_block(checks, not_run=()):
    config = {"goal": [{"figure": "tahgm.area_um2", "max": 25000, "_from": "signoff/tahgm_macro.toml"}]}
    report = {"verdict": "PASS", "checks": checks, "not_run": list(not_run)}
    return datasheet.Block("tahgm", "signoff/tahgm_macro.toml", config, report, "report.json", "today",
                           30000.0, {}, [], "tahgm.png", "build/gds/tahgm.gds", ["build/lef/tahgm.lef"])


def test_area_goal_from_the_goals_check_or_the_configuration():
    print("the goal's verdict from the report's goals check; without one, the area against the configuration")
    goals = {"goals": {"items": [{"name": "tahgm.area_um2", "status": "fail", "text": "30000 (at most 25000)"}]}}
    text = datasheet.goal_text(macro_block(goals), "tahgm.area_um2", 30000.0, "µm²")
    assert "at most 25 000 µm²" in text and "goals check gives fail, 30000 (at most 25000)" in text
    text = datasheet.goal_text(macro_block({}, not_run=["goals"]), "tahgm.area_um2", 30000.0, "µm²")
    assert "missed, 20 % over" in text and "the run left it out" in text
    text = datasheet.goal_text(macro_block({}, not_run=["goals"]), "tahgm.area_um2", 20000.0, "µm²")
    assert "met" in text and "missed" not in text
    with pytest.raises(DatasheetError, match="no item on tahgm.area_um2"):
        datasheet.goal_text(macro_block({"goals": {"items": []}}), "tahgm.area_um2", 1.0, "µm²")


# ---- run folders and printed figures -------------------------------------------

@pytest.mark.parametrize("name, corner, params", [
    ("ss_cold_low_temp_-40.0", "ss_cold_low", {"temp": -40.0}),
    ("ss_temp_125.0", "ss", {"temp": 125.0}),
    ("tt_ramp_1u", "tt", {"ramp": "1u"}),
    ("ff", "ff", {}),
])
def test_run_folder_names(name, corner, params):
    assert datasheet.parse_run_name(name, ["tt", "ss", "ff", "ss_cold_low"]) == (corner, params)


@pytest.mark.parametrize("name", ["xx_temp_1", "tt_sample_3", "tt_temp_hot"])
def test_unknown_run_folder_name_fails(name):
    with pytest.raises(DatasheetError):
        datasheet.parse_run_name(name, ["tt", "ss", "ff"])


@pytest.mark.parametrize("log, value", [
    ("No. of Data Rows : 3\nipd_ua = 0.376643\n", 0.376643),
    ("ipd_ua = 9.76857E-05\n", 9.76857e-05),
    ("pdcurrent: not settled\nipd_ua = 999\n", None),
    ("ipd_ua = 1\nipd_ua = 2\n", None),
    ("ipd_ua = lots\n", None),
    ("nothing printed\n", None),
], ids=["value", "exponent", "failing-999", "twice", "not-a-number", "missing"])
def test_printed_figure(tmp_path, log, value):
    (tmp_path / "run.log").write_text(log)
    if value is None:
        with pytest.raises(DatasheetError):
            datasheet.printed_figure(str(tmp_path), ".", "ipd_ua")
    else:
        assert datasheet.printed_figure(str(tmp_path), ".", "ipd_ua") == pytest.approx(value)


# ---- ports and faults ----------------------------------------------------------

def test_ports_from_the_subckt_line_and_an_unknown_port_fails(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "tahgm.spice").write_text(
        "* title\n.subckt tahgm vdd vss pd iout1 iout2\n+ iout3 iout4 ready\nx1 a b c\n.ends tahgm\n")
    ports = datasheet.top_ports(str(tmp_path))
    assert ports == ["vdd", "vss", "pd", "iout1", "iout2", "iout3", "iout4", "ready"]
    rows = datasheet.port_rows(ports, 1.62, 1.98)
    assert rows[0] == ("vdd", "supply", "positive supply, 1.62 to 1.98 V")
    assert [direction for _, direction, _ in rows[2:]] == ["input"] + ["output"] * 5
    with pytest.raises(DatasheetError, match="iout5"):
        datasheet.port_rows(ports + ["iout5"], 1.62, 1.98)


def test_fault_description_is_the_patch_header_first_sentence(tmp_path):
    (tmp_path / "f.patch").write_text(
        "deliberate test bug: a planted fault, never part of the product.\n"
        "The drain of X, which belongs on vdd,\nis tied to sns. Seen at tt.\n"
        "--- a/ip/x.spice\n+++ b/ip/x.spice\n")
    assert datasheet.patch_plants(str(tmp_path), "f.patch") == \
        "The drain of X, which belongs on vdd, is tied to sns."
    (tmp_path / "bare.patch").write_text("--- a/ip/x.spice\n+++ b/ip/x.spice\n")
    with pytest.raises(DatasheetError, match="no description"):
        datasheet.patch_plants(str(tmp_path), "bare.patch")


# ---- the whole generator on a tree without a report -----------------------------

def minimal_tree(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "tahgm.toml").write_text(
        'kind = "models"\n[library]\ncells = ["tahgm_core"]\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n'
        '[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 1.98\ntemp = 125\n'
        '[[spec]]\nname = "gmr_tt"\nfigure = "gm.gmr"\nmin = 0.9\nabout = "gm times R"\n')


def run_generator(root, doc):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), str(doc), "--root", str(root)],
                          capture_output=True, text=True, check=False)


def test_missing_report_fails_and_writes_nothing(tmp_path):
    minimal_tree(tmp_path)
    result = run_generator(tmp_path, tmp_path / "out")
    assert result.returncode == 1
    assert "build/signoff/tahgm/report.json: cannot read" in result.stderr
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_report_without_its_spec_check_fails(tmp_path):
    minimal_tree(tmp_path)
    (tmp_path / "build" / "signoff" / "tahgm").mkdir(parents=True)
    (tmp_path / "build" / "signoff" / "tahgm" / "report.json").write_text(
        '{"verdict": "PARTIAL", "not_run": ["spec"], "checks": {}, "figures": {}, "inputs": {}}')
    result = run_generator(tmp_path, tmp_path / "out")
    assert result.returncode == 1
    assert "no 'spec' check (the run left it out)" in result.stderr


def test_garbled_report_fails(tmp_path):
    minimal_tree(tmp_path)
    (tmp_path / "build" / "signoff" / "tahgm").mkdir(parents=True)
    (tmp_path / "build" / "signoff" / "tahgm" / "report.json").write_text('{"verdict": "PASS", ')
    result = run_generator(tmp_path, tmp_path / "out")
    assert result.returncode == 1
    assert "not JSON" in result.stderr


# ---- plots ---------------------------------------------------------------------

def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_plots_are_small_640_by_420_pngs(tmp_path):
    gm = {(c, t): (1.0 + 0.001 * t, 10.0 + 0.02 * t + k) for k, c in enumerate(datasheet.PLOT_CORNERS)
          for t in datasheet.TEMPS}
    t = np.linspace(0, 9e-6, 900)
    wave = {"time": t, "vsrc": np.minimum(t / 1e-6, 1) * 1.8, "i1": 10e-6 * (t > 2e-6), "ready": 1.8 * (t > 4e-6)}
    f = np.logspace(3, 7, 81)
    spectra = [(f, 1e-11 * np.ones_like(f), 8.4)] * 4
    pd = {c: ({"time": np.linspace(0, 0.3, 1001), "ipd": np.full(1001, 1e-9)}, 27.0) for c in ("tt", "ss", "ff")}
    names = [datasheet.plot_gm(str(tmp_path), gm, "test"),
             datasheet.plot_startup(str(tmp_path), {c: wave for c in ("tt", "ss")}, ["tt", "ss"], "test"),
             datasheet.plot_noise(str(tmp_path), spectra, "noise at tt", "test"),
             datasheet.plot_pd(str(tmp_path), pd, "test")]
    for name in names:
        path = tmp_path / name
        assert name.startswith("datasheet_") and name.endswith(".png")
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 60_000


# ---- the datasheet's own run data ------------------------------------------------

def gm_run(folder, gm=133.333e-6, iout=(10e-6, 10.1e-6, 10.0e-6, 9.9e-6)):
    """A gm_temp run folder: gm of the replica against R = 7.5 kOhm gives gm*R = gm * 7.5e3."""
    folder.mkdir(parents=True)
    write_rows(folder / "gm_ac.dat", ("frequency", "idr", "idi", "vgr", "vgi"), [(10e3, gm, 0.0, 1.0, 0.0)])
    write_rows(folder / "gm_op.dat", ("v-sweep", "rv", "ri", "i1", "i2", "i3", "i4"),
               [(0.0, 7.5e3 * 10e-6, 10e-6, *iout)])
    return folder


def test_gm_runs_give_gmr_and_the_mean_output_current(tmp_path):
    gm_run(tmp_path / "tt_temp_27.0")
    gm_run(tmp_path / "ss_temp_27.0", gm=120e-6, iout=(7e-6, 7e-6, 7e-6, 7.4e-6))
    data = datasheet.gm_data(str(tmp_path), {("tt", 27.0): "tt_temp_27.0", ("ss", 27.0): "ss_temp_27.0"})
    assert data[("tt", 27.0)] == (pytest.approx(1.0, abs=1e-4), pytest.approx(10.0))
    assert data[("ss", 27.0)] == (pytest.approx(0.9), pytest.approx(7.1))


def test_gm_run_with_nothing_to_measure_fails(tmp_path):
    gm_run(tmp_path / "tt", iout=(0.0, 0.0, 0.0, 0.0))
    with pytest.raises(DatasheetError, match="999"):
        datasheet.gm_data(str(tmp_path), {("tt", 27.0): "tt"})


def test_pd_run_without_its_waveform_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log").write_text("ipd_ua = 0.0005\nipd_peak_ua = 1.6\n")
    with pytest.raises(DatasheetError, match="pdcurrent.dat"):
        datasheet.pd_data(str(tmp_path), {("tt", None): "tt"})
    write_rows(tmp_path / "tt" / "pdcurrent.dat", ("time", "ipd"), [(0.0, 1e-7), (2e-5, 5e-10)])
    settled, peak, table = datasheet.pd_data(str(tmp_path), {("tt", None): "tt"})["tt"]
    assert (settled, peak, len(table["time"])) == (pytest.approx(0.0005), pytest.approx(1.6), 2)


def test_missing_run_folder_names_what_is_missing(tmp_path):
    base = tmp_path / datasheet.sim_dir("gm_temp")
    (base / "tt_temp_27.0").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="no run at ss temp=27"):
        datasheet.sim_runs(str(tmp_path), "gm_temp", ["tt", "ss"], [("tt", 27.0), ("ss", 27.0)], "temp")


# ---- the model section ------------------------------------------------------

CARD = (".model tahgm_m tahgm i0=1.00818e-05 vdd0=1.8 t0=27 av=0.00377553 at=0.00227681 "
        "g1=4.5e-09 g2=4.6e-09 g3=4.7e-09 g4=4.8e-09 vo0=1 vk=0.1 "
        "sw=5.2e-24 kf=2.0e-18 iq=4.64e-05 ipd=5.2e-10 ipin=6.1e-07\n")


def test_model_card_parses_to_known_parameters():
    print("the fitted card gives back i0, at and each output's g")
    card = datasheet.parse_card("* fitted\n" + CARD, "card")
    assert card["i0"] == pytest.approx(10.0818e-6) and card["at"] == pytest.approx(2.27681e-3)
    assert [card[f"g{k}"] for k in range(1, 5)] == [4.5e-9, 4.6e-9, 4.7e-9, 4.8e-9]


@pytest.mark.parametrize("text", [CARD.replace(" kf=2.0e-18", ""), CARD.replace("at=0.00227681", "at=abc"),
                                  CARD.replace(" tahgm i0", " other i0"), CARD + CARD, "* no card\n"])
def test_model_card_missing_or_garbled_fails(text):
    print("a card without kf, with a word for a number, of another module, twice, or none: fail")
    with pytest.raises(DatasheetError):
        datasheet.parse_card(text, "card")


def test_model_errors_by_corner_and_a_missing_corner_fails(tmp_path):
    print("model_agreement values are read per corner; a corner without one fails")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmodel_agreement,tt,0.11,%,schematic\n"
                    "noise,tt,8.4,nA,schematic\nmodel_agreement,ss,1.5,%,schematic\n")
    values = datasheet.read_values(str(tmp_path), "values.csv")
    assert datasheet.model_errors(values, ["ss", "tt"]) == {"tt": 0.11, "ss": 1.5}
    with pytest.raises(DatasheetError, match="ff"):
        datasheet.model_errors(values, ["tt", "ff"])
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path), "none.csv")


def test_check_of_a_cell_from_its_item_or_its_parts():
    print("a check's item on the cell, or its items CELL/PART together; none fails")
    report = {"not_run": [], "checks": {
        "drc": {"items": [{"name": "tahgm", "status": "pass", "text": "no violation"}]},
        "lef": {"items": [{"name": "tahgm/pins", "status": "pass", "text": "8 pins"},
                          {"name": "tahgm/size", "status": "fail", "text": "10 by 10 um"},
                          {"name": "other/size", "status": "pass", "text": "1 by 1 um"}]}}}
    assert datasheet.cell_check(report, "drc", "tahgm", "r") == "pass: no violation"
    assert datasheet.cell_check(report, "lef", "tahgm", "r") == "fail: pins 8 pins; size 10 by 10 um"
    with pytest.raises(DatasheetError, match="no item 'tahgm_core'"):
        datasheet.cell_check(report, "drc", "tahgm_core", "r")


# ---- views of a whole run, from its configuration and decks ----------------------

GM_LINE = "| gm times R | at least 0.9 | 0.99 |  | tt | 0.97 | 1.01 | met |"
IQ_LINE = "| supply current | at most 70 | 51.3 | uA | tt | 51.3 | 51.3 | met |"
MODEL_LINE = "| model against transistors | at most 3 | 1.2 | % | ss | 0.1 | 1.2 | met |"


def spec_tree(root, drawn=ALL, inputs=None, idle_deck=BLOCKS_DECK):
    """A project whose last run judged gm (the macro's bench), idle (the
    blocks') and model; the configuration gives `drawn` a layout, and the
    run's inputs hold the layouts of `inputs` (default: drawn)."""
    minimal_tree(root)
    cells = ", ".join(f'"{c}"' for c in ALL)
    layouts = "".join(f'[[cell]]\nname = "{c}"\nlayout = "build/gds/{c}.gds"\n' for c in drawn)
    (root / "signoff" / "tahgm.toml").write_text(
        f'[library]\ncells = [{cells}]\n{layouts}'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
        '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.62\ntemp = -40\n'
        '[[corner]]\nname = "ff"\nprocess = "ff"\nvdd = 1.98\ntemp = 125\n'
        '[[bench]]\nname = "gm"\ndeck = "benches/gm.sp"\n'
        '[[bench]]\nname = "idle"\ndeck = "benches/idle.sp"\n'
        '[[bench]]\nname = "model"\ncommand = "python3 tools/model_bench.py"\n'
        f'cell = [{", ".join(repr(c).replace(chr(39), chr(34)) for c in CELLS)}]\n'
        '[[spec]]\nname = "gmr"\nfigure = "gm.gmr"\nmin = 0.9\nabout = "gm times R"\n'
        '[[spec]]\nname = "iq"\nfigure = "idle.iq_ua"\nmax = 70\nabout = "supply current"\n'
        '[[spec]]\nname = "model_agreement"\nfigure = "model.err_pct"\nmax = 3\n'
        'about = "model against transistors"\n')
    deck_tree(root, {"gm": MACRO_DECK, "idle": idle_deck})
    run = root / "build" / "signoff" / "tahgm"
    (run / "spec").mkdir(parents=True)
    listed = ", ".join(f'"build/gds/{c}.gds": "x"' for c in (drawn if inputs is None else inputs))
    (run / "report.json").write_text(
        '{"verdict": "PASS", "not_run": [], "figures": {}, "inputs": {' + listed + '}, "checks": {"spec": '
        '{"items": [{"name": "gmr", "status": "pass", "text": ""}]}}}')
    (run / "spec" / "table.md").write_text(HEADER + "\n".join([GM_LINE, IQ_LINE, MODEL_LINE]) + "\n")
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngmr,tt,0.99,,extracted\niq,tt,51.3,uA,extracted\n"
        "model_agreement,ss,1.2,%,extracted\n")


def test_rows_of_a_run_read_their_view_from_their_decks(tmp_path):
    print("gm instantiates tahgm, idle the leaf blocks, model is the command: three views")
    spec_tree(tmp_path)
    project = datasheet.read_project(str(tmp_path))
    views = {spec["name"]: project.view(datasheet.spec_bench(spec, project.kinds)) for spec, _ in project.joined}
    assert views == {"gmr": "extracted macro", "iq": "extracted blocks", "model_agreement": "model"}
    assert project.model_view == "extracted blocks"
    text = "\n".join(datasheet.spec_lines(project))
    assert "- **extracted macro**: bench gm (its deck instantiates `tahgm`), on the netlist extracted" in text
    assert "- **extracted blocks**: bench idle (its deck wires the leaf blocks), on each leaf block's" in text
    assert "(extracted blocks)" in text


@pytest.mark.parametrize("drawn, gmr, iq", [
    ([], "schematic", "schematic"),
    (CELLS, "extracted blocks, no routes", "extracted blocks"),
    (["tahgm"] + CELLS[:4], "extracted macro", "extracted blocks (ready block schematic)"),
], ids=["none-drawn", "macro-not-drawn", "ready-not-drawn"])
def test_rows_of_a_run_with_fewer_cells_drawn(tmp_path, drawn, gmr, iq):
    print(f"drawn {drawn}: gm reads '{gmr}', idle '{iq}', model 'model'")
    spec_tree(tmp_path, drawn=drawn)
    project = datasheet.read_project(str(tmp_path))
    assert [project.view(bench) for bench in ("gm", "idle", "model")] == [gmr, iq, "model"]


def test_a_layout_missing_from_the_run_inputs_fails(tmp_path):
    print("the configuration draws the macro but the run did not read its layout: the run predates it")
    spec_tree(tmp_path, inputs=CELLS)
    with pytest.raises(DatasheetError, match="build/gds/tahgm.gds .*predates"):
        datasheet.read_project(str(tmp_path))


def test_generator_fails_on_a_bench_whose_deck_instantiates_neither(tmp_path):
    spec_tree(tmp_path, idle_deck=NEITHER_DECK)
    result = run_generator(tmp_path, tmp_path / "out")
    assert result.returncode == 1
    assert "benches/idle.sp (bench idle): no X line instantiates tahgm or a leaf block" in result.stderr
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_macro_section_from_its_lef_and_a_missing_lef_fails(tmp_path):
    print("the macro's subsection: its views and pins from the LEF; no LEF, or no extracted netlist: error")
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "tahgm.spice").write_text("* title\n.subckt tahgm b a\n.ends tahgm\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tahgm_macro.toml").write_text('[library]\ncells = ["tahgm"]\n')
    block = macro_block({"goals": {"items": [{"name": "tahgm.area_um2", "status": "pass", "text": "5000"}]}})
    with pytest.raises(DatasheetError, match="build/lef/tahgm.lef: cannot read"):
        datasheet.macro_lines(str(tmp_path), block)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "tahgm.lef").write_text(lef_text(PIN_A, PIN_B))
    with pytest.raises(DatasheetError, match="no extracted netlist"):
        datasheet.macro_lines(str(tmp_path), block)
    (tmp_path / "build" / "signoff" / "tahgm_macro" / "netlists").mkdir(parents=True)
    (tmp_path / "build" / "signoff" / "tahgm_macro" / "netlists" / "tahgm.spice").write_text("* x\n")
    text = "\n".join(datasheet.macro_lines(str(tmp_path), block))
    assert "Area 30 000 µm² (100 × 50 µm, the LEF's SIZE)" in text
    assert "| b | met2, met3 |" in text.split("| a | met3 |")[0]
    assert "| LEF abstract | `build/lef/tahgm.lef` | `make lef`" in text


def test_specification_text_with_nothing_drawn_keeps_the_benches_apart(tmp_path):
    print("nothing drawn: the macro's and the blocks' benches both read 'schematic', each said apart")
    spec_tree(tmp_path, drawn=[])
    text = "\n".join(datasheet.spec_lines(datasheet.read_project(str(tmp_path))))
    assert "- **schematic**: bench gm (its deck instantiates `tahgm`), on the schematics" in text
    assert "- **schematic**: bench idle (its deck wires the leaf blocks), on the schematics" in text
    assert "cells drawn in this run (none)" in text


# ---- command benches: their view from their cell ----------------------------------

STEP_BENCH = {"name": "step_mismatch", "command": "python3 tools/step_mismatch.py", "cell": "tahgm"}


@pytest.mark.parametrize("cell, kind", [("tahgm", "macro"), (["tahgm"], "macro"),
                                        (["tahgm_core", "tahgm_mirror"], "blocks")],
                         ids=["macro", "macro-list", "blocks"])
def test_command_bench_runs_on_its_cell(tmp_path, cell, kind):
    print(f"a command bench on {cell} runs its own decks on that netlist: kind {kind}")
    assert datasheet.bench_kind(str(tmp_path), dict(STEP_BENCH, cell=cell), ALL) == kind


@pytest.mark.parametrize("cell", [None, ["tahgm", "tahgm_core"], "other"], ids=["none", "both", "unknown"])
def test_command_bench_on_no_known_cell_fails(tmp_path, cell):
    bench = {k: v for k, v in STEP_BENCH.items() if k != "cell"}
    if cell is not None:
        bench["cell"] = cell
    with pytest.raises(DatasheetError, match="bench step_mismatch: no deck"):
        datasheet.bench_kind(str(tmp_path), bench, ALL)


def test_specification_names_a_command_bench_on_the_macro(tmp_path):
    print("step_mismatch, a command on the cell tahgm, reads 'extracted macro' and is said to run its own decks")
    spec_tree(tmp_path)
    path = tmp_path / "signoff" / "tahgm.toml"
    path.write_text(path.read_text()
                    + '[[bench]]\nname = "step_mismatch"\ncommand = "python3 tools/step_mismatch.py"\n'
                    'cell = "tahgm"\n[[spec]]\nname = "step_3sigma"\nfigure = "step_mismatch.step_3sigma"\n'
                    'max = 0.1\nabout = "worst step"\n')
    table = tmp_path / "build" / "signoff" / "tahgm" / "spec" / "table.md"
    table.write_text(table.read_text() + "| worst step | at most 0.1 | 0.04 |  | tt | 0.04 | 0.04 | met |\n")
    values = tmp_path / "build" / "signoff" / "tahgm" / "spec" / "values.csv"
    values.write_text(values.read_text() + "step_3sigma,tt,0.04,,extracted\n")
    project = datasheet.read_project(str(tmp_path))
    assert project.view("step_mismatch") == "extracted macro"
    text = "\n".join(datasheet.spec_lines(project))
    assert ("- **extracted macro**: bench gm (its deck instantiates `tahgm`) and bench step_mismatch "
            "(`python3 tools/step_mismatch.py`, its own decks on the cell `tahgm`), on the netlist") in text
    assert ("| `step_3sigma` | worst step | at most 0.1 | 0.04 |  | tt | 0.04 to 0.04 (1) | extracted macro "
            "| met |") in text


# ---- code pins --------------------------------------------------------------------

def test_code_pins_are_described_with_their_output_and_bit():
    ports = ["vdd", "c1_0", "c3_2", "c4_1"]
    rows = datasheet.port_rows(ports, 1.62, 1.98)
    assert [direction for _, direction, _ in rows] == ["supply", "input", "input", "input"]
    assert rows[2][2].startswith("bit 2 of output 3's ratio code (code = 4·c3_2 + 2·c3_1 + c3_0")
    assert rows[1][2].startswith("bit 0 of output 1's ratio code (code = 4·c1_2 + 2·c1_1 + c1_0")
    assert "tie low if unused" in rows[3][2]
    for odd in ("c5_0", "c1_3", "c1_00"):
        with pytest.raises(DatasheetError, match=odd):
            datasheet.port_rows([odd], 1.62, 1.98)


# ---- current against code (datasheet bench ratio_code) --------------------------

STEP_A = 2.5e-6


def ratio_case(folder, step=STEP_A, tweak=None, code0=(1e-12, 2e-12, 3e-12, 4e-12)):
    """A ratio run folder: output k sinks code x step, times tweak[(code, k)];
    the release at codes 1, 2, 4 and 7 exact."""
    tweak = tweak or {}
    folder.mkdir(parents=True)
    for c in range(8):
        cur = [code0[k] if c == 0 else c * step * tweak.get((c, k), 1.0) for k in range(4)]
        write_rows(folder / f"ratio_code{c}", ("v1#branch", "code", "i1", "i2", "i3", "i4"), [[-cur[0], c] + cur])
    write_rows(folder / "ratio_rel.dat", ("point", "c1", "c2", "c3", "c4", "i1", "i2", "i3", "i4"),
               [[1, 1, 2, 4, 7, step, 2 * step, 4 * step, 7 * step]])
    return folder


def test_ratio_runs_give_each_output_at_each_code_and_the_error(tmp_path):
    print("output 2 at code 3 sinks 7.52 uA against 7.5: +0.2 % of I(4) = 10 uA, the run's ratio_err_pct")
    ratio_case(tmp_path / "tt", tweak={(3, 1): 7.52 / 7.5})
    data = datasheet.ratio_data(str(tmp_path), {("tt", None): "tt"})
    currents, err = data["tt"]
    assert currents.shape == (4, 8)
    assert currents[1, 3] == pytest.approx(7.52)
    assert currents[0, 7] == pytest.approx(17.5)
    assert currents[3, 0] == pytest.approx(4e-6)
    assert err == pytest.approx(0.2, rel=1e-4)
    errs = datasheet.code_errors(currents, "tt")
    assert errs[1, 3] == pytest.approx(0.2, rel=1e-4)
    assert errs[0, 3] == pytest.approx(0.0, abs=1e-6)


def test_ratio_table_rows_have_code0_in_na_and_the_signed_worst(tmp_path):
    ratio_case(tmp_path / "tt", tweak={(3, 1): 7.52 / 7.5, (6, 2): 14.94 / 15.0}, code0=(1e-12, 5e-12, 3e-12, 4e-12))
    data = datasheet.ratio_data(str(tmp_path), {("tt", None): "tt"})
    rows = datasheet.ratio_rows(data, ["tt"])
    assert len(rows) == 4
    assert rows[1] == ("tt", 2, "0.005", "2.500", "5.000", "7.520", "10.000", "12.500", "15.000", "17.500",
                       "+0.200 (code 3)")
    assert rows[2][-1] == "-0.600 (code 6)"
    assert rows[2][8] == "14.940"


@pytest.mark.parametrize("order", ["tt first", "ss first"])
def test_worst_code_error_keeps_its_sign_and_corner_in_either_order(tmp_path, order):
    print("ss has -0.3 % at code 5 on output 4, tt +0.2 % at code 3 on output 2: ss wins, negative")
    ratio_case(tmp_path / "tt", tweak={(3, 1): 7.52 / 7.5})
    ratio_case(tmp_path / "ss", step=1.8e-6, tweak={(5, 3): 1 - 0.003 * 4 / 5})
    runs = {("tt", None): "tt", ("ss", None): "ss"}
    if order == "ss first":
        runs = dict(reversed(list(runs.items())))
    data = datasheet.ratio_data(str(tmp_path), runs)
    corner, output, code, err = datasheet.worst_code_error(data)
    assert (corner, output, code) == ("ss", 4, 5)
    assert err == pytest.approx(-0.3, rel=1e-4)
    corners = [c for c, _ in runs]
    summary = datasheet.ratio_summary(data, corners)
    assert summary["step"] == (("ss", pytest.approx(1.8)), ("tt", pytest.approx(2.5)))
    assert summary["release"] == ("ss", pytest.approx(0.3, rel=1e-4))
    assert summary["code0"][1] == pytest.approx(4e-6)


def test_ratio_run_missing_garbled_or_off_fails(tmp_path):
    print("a missing code table, a code column that lies, or an output off at code 4: error")
    ratio_case(tmp_path / "gone")
    (tmp_path / "gone" / "ratio_code5").unlink()
    with pytest.raises(DatasheetError, match="ratio_code5"):
        datasheet.ratio_data(str(tmp_path), {("tt", None): "gone"})
    ratio_case(tmp_path / "lies")
    write_rows(tmp_path / "lies" / "ratio_code3", ("v1#branch", "code", "i1", "i2", "i3", "i4"),
               [[0, 4, 1e-5, 1e-5, 1e-5, 1e-5]])
    with pytest.raises(DatasheetError, match="code column reads 4"):
        datasheet.ratio_data(str(tmp_path), {("tt", None): "lies"})
    ratio_case(tmp_path / "off", step=1e-9)
    with pytest.raises(DatasheetError, match="off"):
        datasheet.ratio_data(str(tmp_path), {("tt", None): "off"})
    with pytest.raises(DatasheetError, match="off"):
        datasheet.code_errors(np.zeros((4, 8)), "tt")


# ---- a code changed while running (recode bench, last signoff run) --------------

def recode_tree(root, logs):
    minimal_tree(root)
    for corner, text in logs.items():
        folder = root / "build" / "signoff" / "tahgm" / "spec" / "recode" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]], ids=["tt-ss", "ss-tt"])
def test_recode_running_figures_and_their_worst_in_either_order(tmp_path, order):
    print("tt moves 2.2 % and settles in 1.9 us, ss 2.5 % in 1.2 us: each worst at its own corner")
    recode_tree(tmp_path, {"tt": "hold_pct = 0.0002\nrun_pp_pct = 2.2\nrun_settle_us = 1.9\n",
                           "ss": "run_pp_pct = 2.5\nrun_settle_us = 1.2\n"})
    recode = datasheet.recode_running(str(tmp_path), order)
    assert recode == {"tt": (2.2, 1.9), "ss": (2.5, 1.2)}
    assert datasheet.recode_worst(recode, order) == (("ss", 2.5), ("tt", 1.9))


@pytest.mark.parametrize("logs", [{"tt": "run_pp_pct = 2.2\nrun_settle_us = 1.9\n"},
                                  {"tt": "run_pp_pct = 2.2\n", "ss": "run_pp_pct = 2.5\nrun_settle_us = 1.2\n"},
                                  {"tt": "run_pp_pct = 999\nrun_settle_us = 1.9\n",
                                   "ss": "run_pp_pct = 2.5\nrun_settle_us = 1.2\n"}],
                         ids=["corner-missing", "figure-missing", "failing-999"])
def test_recode_running_missing_or_failing_fails(tmp_path, logs):
    recode_tree(tmp_path, logs)
    with pytest.raises(DatasheetError):
        datasheet.recode_running(str(tmp_path), ["tt", "ss"])


# ---- supply rejection against frequency (datasheet bench psrr_sweep) -----------

@pytest.mark.parametrize("text, value", [("10meg", 1e7), ("100MEG", 1e8), ("1k", 1e3), ("1m", 1e-3),
                                         ("2.5u", 2.5e-6), ("1e6", 1e6), (" 3 ", 3.0), (".5g", 5e8)])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text, "x") == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "meg", "1 meg", "1x", "ten", "1e", "1megg"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(DatasheetError, match="not a SPICE number"):
        datasheet.spice_number(text, "x")


def test_deck_param_reads_its_one_assignment(tmp_path):
    (tmp_path / "a.sp").write_text("* title\n.param vdd=1.8\n.param freq=1meg\nvf fq 0 dc {freq}\n.end\n")
    assert datasheet.deck_param(str(tmp_path), "a.sp", "freq") == 1e6
    (tmp_path / "b.sp").write_text("* title\n.param vdd=1.8\n.end\n")
    with pytest.raises(DatasheetError, match="0 '.param freq=' lines"):
        datasheet.deck_param(str(tmp_path), "b.sp", "freq")
    (tmp_path / "c.sp").write_text("* title\n.param freq=1meg\n.param freq=2meg\n.end\n")
    with pytest.raises(DatasheetError, match="2 '.param freq=' lines"):
        datasheet.deck_param(str(tmp_path), "c.sp", "freq")


PSRR_SPECS = [
    {"name": "psrr_100meg", "figure": "psrr.psrr_db", "min": 20, "at": {"freq": "100meg"}},
    {"name": "psrr", "figure": "psrr.psrr_db", "min": 30, "stretch": True},
    {"name": "gmr", "figure": "gm.gmr", "min": 0.9},
    {"name": "psrr_10meg", "figure": "psrr.psrr_db", "min": 20, "at": {"freq": "10meg"}},
]
PSRR_LINE = "| psrr | at least 30 | 24.7 | dB | ff_cold | 24.7 | 30.1 | missed on the schematic (stretch) |"


def psrr_project(root, specs=PSRR_SPECS):
    (root / "benches").mkdir(exist_ok=True)
    (root / "benches" / "psrr.sp").write_text("* psrr\n.param vdd=1.8\n.param freq=1meg\n.end\n")
    row = datasheet.parse_table_line(PSRR_LINE)
    return datasheet.Project({"bench": [{"name": "psrr", "deck": "benches/psrr.sp"}, {"name": "gm", "deck": "g"}]},
                             [], ALL, {}, {}, "", "", [(spec, row) for spec in specs], {}, {},
                             {"psrr": "macro", "gm": "macro"})


def test_psrr_points_by_frequency_from_the_rows_and_the_deck_default(tmp_path):
    print("psrr (no freq: the deck's 1meg), psrr_10meg and psrr_100meg, given out of order: sorted by frequency")
    points = datasheet.psrr_points(str(tmp_path), psrr_project(tmp_path))
    assert [(spec["name"], f) for spec, _, f in points] == [("psrr", 1e6), ("psrr_10meg", 1e7),
                                                             ("psrr_100meg", 1e8)]


@pytest.mark.parametrize("specs, match", [
    ([dict(PSRR_SPECS[0], min=None)], "has no min"),
    ([dict(PSRR_SPECS[0], at={"freq": ["10meg", "100meg"]})], "2 frequencies"),
    ([dict(PSRR_SPECS[0], at={"freq": "fast"})], "not a SPICE number"),
    ([PSRR_SPECS[2]], "no row on psrr.psrr_db"),
], ids=["no-min", "list", "garbled-freq", "none"])
def test_psrr_points_garbled_fail(tmp_path, specs, match):
    specs = [{k: v for k, v in spec.items() if v is not None} for spec in specs]
    with pytest.raises(DatasheetError, match=match):
        datasheet.psrr_points(str(tmp_path), psrr_project(tmp_path, specs))


SWEEP = np.logspace(3, 8, 51)


def sweep_run(folder, db, freq=SWEEP):
    folder.mkdir(parents=True)
    write_table(folder / "psrr_sweep.dat", ("frequency", "psrr_db"), [freq, db])
    return folder


def rejection(at_1meg, slope=20.0):
    """A rejection flat below 300 kHz and falling at `slope` dB a decade above, at_1meg at 1 MHz."""
    corner = 3e5
    return at_1meg + slope * np.log10(1e6 / corner) - slope * np.log10(np.maximum(SWEEP, corner) / corner)


def test_psrr_sweep_reads_and_gives_its_points(tmp_path):
    print("a sweep with 25 dB at 1 MHz falling 20 dB a decade: 25, 5 and -15 dB at 1, 10, 100 MHz")
    sweep_run(tmp_path / "tt", rejection(25.0))
    freq, db = datasheet.psrr_data(str(tmp_path), {("tt", None): "tt"})["tt"]
    assert [datasheet.sweep_at(freq, db, f, "tt") for f in (1e6, 1e7, 1e8)] == \
        [pytest.approx(25.0, abs=1e-6), pytest.approx(5.0, abs=1e-6), pytest.approx(-15.0, abs=1e-6)]
    with pytest.raises(DatasheetError, match="no point of the sweep at 1.5 MHz"):
        datasheet.sweep_at(freq, db, 1.5e6, "tt")


@pytest.mark.parametrize("freq", [np.logspace(3, 7, 41), np.logspace(4, 8, 41), SWEEP[::-1]],
                         ids=["stops-at-10meg", "starts-at-10k", "falling"])
def test_psrr_sweep_short_or_backwards_fails(tmp_path, freq):
    sweep_run(tmp_path / "tt", np.full(len(freq), 30.0), freq=freq)
    with pytest.raises(DatasheetError, match="sweep runs|does not rise"):
        datasheet.psrr_data(str(tmp_path), {("tt", None): "tt"})


def test_psrr_sweep_missing_fails_and_points_to_the_log(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(DatasheetError, match="psrr_sweep.dat: cannot read .*run.log"):
        datasheet.psrr_data(str(tmp_path), {("tt", None): "tt"})


@pytest.mark.parametrize("order", [["tt", "ff_cold"], ["ff_cold", "tt"]], ids=["tt-first", "ff_cold-first"])
def test_psrr_table_takes_the_least_corner_in_either_order(tmp_path, order):
    print("tt 30, 10, -10 dB at 1, 10, 100 MHz; ff_cold 24, 14, 4 dB: the least at each, named")
    at = {"tt": (rejection(30.0)), "ff_cold": rejection(24.0, slope=10.0)}
    for corner in order:
        sweep_run(tmp_path / corner, at[corner])
    data = datasheet.psrr_data(str(tmp_path), {(c, None): c for c in order})
    project = psrr_project(tmp_path)
    rows = datasheet.psrr_rows(data, datasheet.psrr_points(str(tmp_path), project), project)
    least = [row[3 + len(order)] for row in rows]
    assert least == ["24.0 (ff_cold)", "10.0 (tt)", "-10.0 (tt)"]
    assert rows[0][:3] == ("1 MHz", "`psrr`", "≥ 30 dB (stretch)")
    assert rows[2][:3] == ("100 MHz", "`psrr_100meg`", "≥ 20 dB")
    assert rows[0][3:3 + len(order)] == tuple("30.0" if c == "tt" else "24.0" for c in order)
    assert rows[0][-1] == "24.7 dB (ff_cold), missed, schematic"


def test_frequencies_read_in_their_unit():
    assert [datasheet.fmt_freq(f) for f in (1e3, 1e6, 1e7, 1e8, 500.0)] == \
        ["1 kHz", "1 MHz", "10 MHz", "100 MHz", "500 Hz"]


def test_ratio_and_psrr_plots_are_small_640_by_420_pngs(tmp_path):
    ratio_case(tmp_path / "runs" / "tt", tweak={(3, 1): 7.52 / 7.5})
    ratio_case(tmp_path / "runs" / "ss", step=1.8e-6)
    data = datasheet.ratio_data(str(tmp_path / "runs"), {("tt", None): "tt", ("ss", None): "ss"})
    sweep_run(tmp_path / "runs" / "st", rejection(30.0))
    sweep = datasheet.psrr_data(str(tmp_path / "runs"), {("tt", None): "st"})
    project = psrr_project(tmp_path)
    names = [datasheet.plot_ratio(str(tmp_path), data, ["tt", "ss"], 0.5, "test"),
             datasheet.plot_psrr(str(tmp_path), sweep, datasheet.psrr_points(str(tmp_path), project), "test")]
    assert names == ["datasheet_ratio.png", "datasheet_psrr.png"]
    for name in names:
        assert png_size(tmp_path / name) == (640, 420)
        assert (tmp_path / name).stat().st_size < 60_000


# ---- the two sections' text -----------------------------------------------------

CODE_BENCHES = {"ratio_err": "ratio", "code0": "ratio", "step_3sigma": "step_mismatch",
                "nonmonotonic": "step_mismatch", "code_midrail": "code_midrail", "compliance_code7": "compliance",
                "recode_out": "recode", "recode_ready": "recode", "recode_hold": "recode"}


def code_project(leave_out=()):
    corners = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
               {"name": "ss", "process": "ss", "vdd": 1.62, "temp": -40}]
    joined = []
    for name, bench in CODE_BENCHES.items():
        if name in leave_out:
            continue
        unit = "us" if name in ("recode_out", "recode_ready") else "%"
        spec = {"name": name, "figure": f"{bench}.x", "max": 0.5, "about": f"the row {name}"}
        joined.append((spec, datasheet.parse_table_line(
            f"| the row {name} | at most 0.5 | 0.125 | {unit} | ss | 0.1 | 0.125 | met |")))
    kinds = {bench: "macro" for bench in CODE_BENCHES.values()}
    return datasheet.Project({"bench": []}, corners, ALL, {c: f"build/gds/{c}.gds" for c in ALL}, {}, "", "",
                             joined, {}, {}, kinds)


def code_runs(root):
    ratio_case(root / "runs" / "tt", tweak={(3, 1): 7.52 / 7.5})
    ratio_case(root / "runs" / "ss", step=1.8e-6)
    runs = {("tt", None): "runs/tt", ("ss", None): "runs/ss"}
    return SimpleNamespace(ratio=datasheet.ratio_data(str(root), runs), ratio_runs=runs,
                           views={"ratio_code": "extracted macro", "psrr_sweep": "extracted macro"})


def test_ratio_code_section_says_the_rules_and_gives_the_figures(tmp_path):
    print("the section gives the code's formula, the rules of use, every row with its view, "
          "the worst running change and the table")
    text = "\n".join(datasheet.code_lines(str(tmp_path), code_project(), code_runs(tmp_path),
                                          {"tt": (2.2, 1.9), "ss": (2.5, 1.2)}, "datasheet_ratio.png"))
    for words in ("code = 4·ck_2 + 2·ck_1 + ck_0", "output k sinks code × I(4)/4",
                  "10.000 µA at tt in the runs below, so a step of 2.500 µA",
                  "a step is 1.800 µA (ss) to 2.500 µA (tt)",
                  "Write the codes while pd = 1, or before power-up", "at pd's release",
                  "tie unused code pins low", "supply must be up, and the codes at their levels, before pd falls",
                  "A change while running is outside the specification",
                  "up to 2.5 % of their current (ss, run_pp_pct)", "after 1.9 µs (tt, run_settle_us)",
                  "worst 0.125 µs (ss) and 0.125 µs (ss)",
                  "is +0.200 % of I(4) (output 2 at code 3, tt)", "0.200 % (tt), against ±0.5 % (row `ratio_err`)",
                  "| tt | 2.2 | 1.9 |", "| ss | 2.5 | 1.2 |",
                  "| tt | 2 | 0.002 | 2.500 | 5.000 | 7.520 | 10.000 | 12.500 | 15.000 | 17.500 | +0.200 (code 3) |",
                  "![current against code](datasheet_ratio.png)"):
        assert words in text, words
    for name in CODE_BENCHES:
        assert f"| `{name}` | the row {name} | at most 0.5 |" in text
    assert text.count("| extracted macro | met |") == len(CODE_BENCHES)


@pytest.mark.parametrize("name", ["code_midrail", "recode_hold", "ratio_err"])
def test_ratio_code_section_without_one_of_its_rows_fails(tmp_path, name):
    with pytest.raises(DatasheetError, match=f"no row {name}"):
        datasheet.code_lines(str(tmp_path), code_project(leave_out=(name,)), code_runs(tmp_path),
                             {"tt": (2.2, 1.9), "ss": (2.5, 1.2)}, "datasheet_ratio.png")


@pytest.mark.parametrize("where, note", [("ff_cold", False), ("ss freq=100meg", True)], ids=["swept", "not-swept"])
def test_supply_rejection_section_table_and_a_worst_corner_the_sweep_misses(tmp_path, where, note):
    print("tt 30 dB and ff_cold 24 dB at 1 MHz; a row whose worst was at ss, which the sweep skips, is said")
    for corner, db in (("tt", rejection(30.0)), ("ff_cold", rejection(24.0, slope=10.0))):
        sweep_run(tmp_path / "sweeps" / corner, db)
    runs = code_runs(tmp_path)
    runs.psrr_runs = {("tt", None): "sweeps/tt", ("ff_cold", None): "sweeps/ff_cold"}
    runs.psrr = datasheet.psrr_data(str(tmp_path), runs.psrr_runs)
    project = psrr_project(tmp_path)
    line = PSRR_LINE.replace("| ff_cold |", f"| {where} |")
    project.joined[0] = (project.joined[0][0], datasheet.parse_table_line(line))
    points = datasheet.psrr_points(str(tmp_path), project)
    text = "\n".join(datasheet.psrr_lines(str(tmp_path), project, runs, points, "datasheet_psrr.png"))
    assert "| 1 MHz | `psrr` | ≥ 30 dB (stretch) | 30.0 | 24.0 | 24.0 (ff_cold) | 24.7 dB (ff_cold), missed" in text
    assert "| 100 MHz | `psrr_100meg` | ≥ 20 dB | -10.0 | 4.0 | -10.0 (tt) |" in text
    assert "The sweep runs at tt and ff_cold" in text
    assert ("found its least rejection for row `psrr_100meg` at ss freq=100meg" in text) == note
