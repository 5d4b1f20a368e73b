"""tools/datasheet.py: the datasheet's readers and the figures it computes.

Inputs are written inline into pytest's tmp_path; the table lines are copied
from the form of signoff's spec/table.md.
"""

import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import datasheet  # noqa: E402
from tools.datasheet import DatasheetError  # noqa: E402
from wrtable import write_rows  # noqa: E402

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
