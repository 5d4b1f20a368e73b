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

@pytest.mark.parametrize("bench, drawn, view", [
    ("gm", CELLS[:4], "extracted (ready block schematic)"),
    ("gm", CELLS, "extracted"),
    ("gm", [], "schematic"),
    ("gm", CELLS[:3], "extracted (mirror and ready blocks schematic)"),
    ("model", CELLS[:4], "model"),
    ("model", [], "model"),
], ids=["four-drawn", "all-drawn", "none-drawn", "three-drawn", "model-mixed", "model-none"])
def test_view_names(bench, drawn, view):
    assert datasheet.view_name(bench, CELLS, drawn) == view


def test_drawn_block_needs_its_layout_among_the_run_inputs():
    config = {"cell": [{"name": "tahgm_core", "layout": "build/gds/tahgm_core.gds"},
                       {"name": "tahgm_mirror", "layout": "build/gds/tahgm_mirror.gds"}]}
    both = {"inputs": {"build/gds/tahgm_core.gds": "x", "build/gds/tahgm_mirror.gds": "y"}}
    assert sorted(datasheet.drawn_cells(config, both)) == ["tahgm_core", "tahgm_mirror"]
    with pytest.raises(DatasheetError, match="tahgm_mirror"):
        datasheet.drawn_cells(config, {"inputs": {"build/gds/tahgm_core.gds": "x"}})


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
        "r1=1 r2=1 r3=1 r4=1 g1=4.5e-09 g2=4.6e-09 g3=4.7e-09 g4=4.8e-09 vo0=1 vk=0.1 "
        "sw=5.2e-24 kf=2.0e-18 iq=4.64e-05 ipd=5.2e-10\n")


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
