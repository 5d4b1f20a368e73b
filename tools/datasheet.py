"""Write the tahgm datasheet: DOC/datasheet.md and its plots DOC/datasheet_*.png.

    python3 tools/datasheet.py [DOC] [--root DIR]      DOC defaults to doc/

`make datasheet` runs it after its own bench runs. Paths are relative to the
project's root (DIR, default the folder above tools/). It reads:

- the last `signoff run` of signoff/tahgm.toml: build/signoff/tahgm/report.json
  (verdict, the checks left out, the spec check's items, the faults check,
  the inputs) and spec/table.md (each row's limit, worst, where, least,
  greatest, status) and spec/values.csv (the values behind each row);
- the last `signoff run` of each drawn cell's own configuration,
  build/signoff/NAME/report.json and spec/table.md (drc, lvs, pex, and lef
  where the configuration gives the cell a LEF; its rows; its area
  CELL.area_um2; for the macro its [[goal]] on the area), and its picture
  doc/CELL.png, for each cell that signoff/tahgm.toml gives a layout: the
  configuration is signoff/CELL.toml, and signoff/tahgm_macro.toml for the
  macro tahgm, whose LEF gives each port's metal and place (PIN, LAYER, RECT)
  and whose run leaves its extracted netlist;
- signoff/tahgm.toml with its include (corners, rows, cells and layouts,
  benches and their decks), every signoff/*.toml for its [[fault]] entries and
  each fault's patch header, signoff/pending, and the .subckt line of
  ip/tahgm.spice;
- the datasheet's own runs, build/signoff/tahgm_datasheet.sim.BENCH/spec/BENCH/RUN/
  of datasheet/tahgm_datasheet.toml: gm_temp (gm_op.dat, gm_ac.dat, through
  tools/gmr.py) at every corner and at TEMPS, startup_wave (startup.dat) at
  every corner on the 1 us ramp, noise_spectrum (noise1..4.dat) at tt,
  pdcurrent (`ipd_ua = X` and `ipd_peak_ua = X` in run.log, pdcurrent.dat)
  at tt, ss and ff, ratio_code (the ratio bench's operating points
  ratio_code0..7 and ratio_rel.dat, through tools/ratio.py) at every corner,
  and psrr_sweep (psrr_sweep.dat, output 2's rejection from 1 kHz to 100 MHz)
  at tt and ff_cold. The Makefile's datasheet target makes exactly these runs;
- the last `signoff run` of signoff/tahgm.toml again: the recode bench's
  run.log at every corner, build/signoff/tahgm/spec/recode/CORNER/run.log
  (run_pp_pct and run_settle_us: a code changed while running);
- benches/psrr.sp's default frequency (.param freq), for the psrr row that
  names none.

A row's view names the netlists it was judged on, from the X lines of its
bench's deck: "extracted macro" for a deck that instantiates tahgm (the
macro's extraction, blocks and routes together), "extracted blocks" for one
that instantiates the leaf blocks (each block's own extraction, with the
routes' capacitance from the macro in benches/route_caps.inc), "model" for
the model bench's command (tools/model_bench.py), and "schematic" when none
of the cells that the bench uses was drawn in the run; a leaf block not drawn
is named, as in "extracted blocks (ready block schematic)". A bench with a
command in place of a deck (step_mismatch) runs its own decks on its `cell`:
the macro's view for the cell tahgm, the blocks' for leaf blocks. A deck that
instantiates neither or both, or a command bench on neither, is an error. A
cell counts as drawn in a run when the configuration gives it a layout and
the report lists that layout among its inputs.

Anything missing or unreadable (a file, a report section, a table line, a
row without its table line, a run folder, a bench's failing 999, a port of
the macro with no PIN in its LEF) is an error:
a message on stderr, exit status 1, and no datasheet.md written. Progress
goes to stdout.
"""

import argparse
import contextlib
import csv
import datetime
import glob
import io
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools import gmr, noise_int, ratio, wrdata  # noqa: E402

CONFIG = "signoff/tahgm.toml"
DS_CONFIG = "datasheet/tahgm_datasheet.toml"
TOP = "ip/tahgm.spice"
MACRO = "tahgm"                            # the whole IP drawn as one cell
MACRO_CONFIG = "signoff/tahgm_macro.toml"  # its own configuration (the blocks': signoff/CELL.toml)
MODEL_COMMAND = "tools/model_bench.py"     # the model bench's command (runs on the blocks it names)
PENDING = "signoff/pending"
ROUTE_CAPS = "benches/route_caps.inc"     # the routes' capacitance for the benches that wire the blocks
TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)   # degC, as `make datasheet` passes them
PLOT_CORNERS = ("tt", "ss", "ff")          # gm and power-down plots
REF = ("tt", 27.0)                         # the output current's reference point
RAMP = "1u"                                # start-up waveform's supply ramp (--at ramp=)
RAMP_TEXT = "1 µs"
FAIL = 999.0                               # a bench's failing value
FIG_SIZE = (6.4, 4.2)                      # inches at 100 dpi: 640 x 420 pixels
DPI = 100
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|not measured)(?: on the ([a-z]+(?: [a-z]+)*))?( \(stretch\))?$")
RUN_PARAM = re.compile(r"^(temp|vdd|ramp)_(.+)$")
CODES = tuple(range(8))                    # the ratio code of an output, 0 to 7
CODE_ROWS = ("ratio_err", "code0", "step_3sigma", "nonmonotonic", "code_midrail", "compliance_code7",
             "recode_out", "recode_ready", "recode_hold")
PSRR_CORNERS = ("tt", "ff_cold")           # the rejection sweep: typical, and the worst corner at 1 MHz
PSRR_FIGURE = "psrr.psrr_db"               # the rows' figure; the bench's frequency is its param freq
PSRR_SPAN = (1e3, 1e8)                     # Hz, the sweep of datasheet/psrr_sweep.sp
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


class DatasheetError(Exception):
    """An input is missing or cannot be read: no datasheet is written."""


def say(text):
    print(f"datasheet: {text}", flush=True)


# ---- reading ---------------------------------------------------------------


def read_text(root, rel):
    path = os.path.join(root, rel)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as exc:
        raise DatasheetError(f"{rel}: cannot read ({exc.strerror})") from None


def file_date(root, rel):
    """The file's modification time, as `YYYY-MM-DD HH:MM UTC`."""
    stamp = os.path.getmtime(os.path.join(root, rel))
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def load_toml(root, rel):
    try:
        return tomllib.loads(read_text(root, rel))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{rel}: not TOML ({exc})") from None


def load_config(root, rel, seen=()):
    """A configuration with its includes: lists of tables add up, included
    first; each [[corner]] and [[spec]] remembers the file it came from."""
    if rel in seen:
        raise DatasheetError(f"{rel}: includes itself")
    own = load_toml(root, rel)
    merged = {}
    if "include" in own:
        merged = load_config(root, own["include"], seen + (rel,))
    for key, value in own.items():
        if key == "include":
            continue
        if isinstance(value, list) and value and isinstance(value[0], dict):
            merged[key] = merged.get(key, []) + [dict(item, _from=rel) for item in value]
        elif isinstance(value, dict):
            merged[key] = {**merged.get(key, {}), **value}
        else:
            merged[key] = value
    return merged


def config_name(root, rel):
    """The configuration's name: its `name` key, else the file's name."""
    return load_toml(root, rel).get("name") or os.path.basename(rel).removesuffix(".toml")


def read_report(root, rel):
    """report.json, with the keys the datasheet needs checked."""
    try:
        report = json.loads(read_text(root, rel))
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{rel}: not JSON ({exc})") from None
    for key in ("verdict", "not_run", "checks", "figures", "inputs"):
        if key not in report:
            raise DatasheetError(f"{rel}: no '{key}' section")
    return report


def check_items(report, check, rel):
    """{item name: item} of a check that ran; error if it is absent."""
    if check not in report["checks"]:
        left = " (the run left it out)" if check in report["not_run"] else ""
        raise DatasheetError(f"{rel}: no '{check}' check{left}")
    items = report["checks"][check].get("items")
    if not isinstance(items, list):
        raise DatasheetError(f"{rel}: check '{check}' has no items")
    return {item["name"]: item for item in items}


@dataclass
class TableRow:
    """One line of signoff's spec/table.md."""
    about: str
    limit: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    state: str            # met, missed or not measured
    netlist: str          # signoff's word after "on the", or ""
    stretch: bool


def number_or_none(text, what, origin):
    if text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{origin}: {what} is not a number: '{text}'") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{origin}: {what} is not finite: '{text}'")
    return value


def parse_status(text, origin):
    """(state, netlist, stretch) from a status such as
    `missed on the schematic (stretch)`."""
    match = STATUS.match(text)
    if not match:
        raise DatasheetError(f"{origin}: unknown status '{text}'")
    return match.group(1), match.group(2) or "", bool(match.group(3))


def parse_table_line(line, origin="table.md"):
    """A TableRow from one `| about | limit | ... | status |` line."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")) or len(text) < 2:
        raise DatasheetError(f"{origin}: not a table line: '{text}'")
    # a cell's own "|" is written \| in the table (as md_table writes it)
    cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", text[1:-1])]
    if len(cells) != len(TABLE_HEADER):
        raise DatasheetError(f"{origin}: {len(cells)} cells, the table has {len(TABLE_HEADER)}: '{text}'")
    about, limit, worst, unit, where, least, greatest, status = cells
    state, netlist, stretch = parse_status(status, origin)
    row = TableRow(about, limit, number_or_none(worst, "Worst", origin), unit, where,
                   number_or_none(least, "Least", origin), number_or_none(greatest, "Greatest", origin),
                   state, netlist, stretch)
    if not about or not limit:
        raise DatasheetError(f"{origin}: a row without its text or limit: '{text}'")
    measured = (row.worst, row.least, row.greatest)
    if state == "not measured" and any(v is not None for v in measured):
        raise DatasheetError(f"{origin}: 'not measured' with a value: '{text}'")
    if state != "not measured" and (any(v is None for v in measured) or not where):
        raise DatasheetError(f"{origin}: '{state}' without worst, least, greatest and where: '{text}'")
    return row


def parse_table(root, rel):
    """[TableRow] of a spec/table.md, header and separator checked."""
    lines = [line for line in read_text(root, rel).splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{rel}: no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{rel}:1: header is not | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{rel}:2: no separator line")
    rows = [parse_table_line(line, f"{rel}:{n}") for n, line in enumerate(lines[2:], 3)]
    if not rows:
        raise DatasheetError(f"{rel}: a header and no rows")
    return rows


def read_values(root, rel):
    """{row name: [(where, value, netlist) of each value]} from spec/values.csv."""
    try:
        with open(os.path.join(root, rel), encoding="utf-8", newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as exc:
        raise DatasheetError(f"{rel}: cannot read ({exc.strerror})") from None
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{rel}:1: header is not row,where,value,unit,netlist")
    values = {}
    for n, record in enumerate(records[1:], 2):
        if len(record) != 5:
            raise DatasheetError(f"{rel}:{n}: {len(record)} fields, not 5")
        value = number_or_none(record[2], "value", f"{rel}:{n}")
        values.setdefault(record[0], []).append((record[1], value, record[4]))
    return values


def join_rows(specs, table, origin):
    """[(spec, TableRow)] in the table's order; each row's table line is found
    by its `about` text (the table's Row column), and every row must have one."""
    by_text = {}
    for spec in specs:
        key = spec.get("about") or spec["name"]
        if key in by_text:
            raise DatasheetError(f"rows {by_text[key]['name']} and {spec['name']} share the text '{key}'")
        by_text[key] = spec
    joined, found = [], set()
    for row in table:
        if row.about not in by_text:
            raise DatasheetError(f"{origin}: row '{row.about}' is no [[spec]] of the configuration")
        found.add(row.about)
        joined.append((by_text[row.about], row))
    missing = [spec["name"] for key, spec in by_text.items() if key not in found]
    if missing:
        raise DatasheetError(f"{origin}: no line for row(s) {', '.join(missing)}")
    return joined


# ---- what the figures mean --------------------------------------------------


def short_cell(cell):
    return cell.removeprefix("tahgm_")


def and_list(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def deck_instances(root, rel):
    """[(line number, subcircuit)] of the deck's X lines: the title line, comment
    lines and .control blocks are left out, continuation lines joined, inline
    comments ($ or ;) cut; the subcircuit is the last word that is no
    parameter (no '=', not 'params:'), in lower case as ngspice reads it."""
    lines, control = [], False
    for n, line in enumerate(read_text(root, rel).splitlines()[1:], 2):
        text = re.split(r"\s[$;]", " " + line)[0].strip()
        word = text.split()[0].lower() if text else ""
        if control or word == ".control":
            control = word != ".endc"
            continue
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((n, text))
    found = []
    for n, text in lines:
        words = [w for w in text.split() if "=" not in w and w.lower() != "params:"]
        if len(words) > 1 and words[0][0] in "xX":
            found.append((n, words[-1].lower()))
    return found


def bench_kind(root, bench, cells):
    """What a [[bench]] runs on: "macro" when its deck instantiates the macro
    (MACRO), "blocks" when it instantiates leaf cells (the other `cells`), and
    "model" for the model bench's command. A bench with a command in place of
    a deck runs its own decks on its `cell`: "macro" for the macro alone,
    "blocks" for leaf cells; anything else is an error."""
    name = bench.get("name", "?")
    if "deck" not in bench:
        if MODEL_COMMAND in bench.get("command", "").split():
            return "model"
        own = bench.get("cell") or []
        own = [own] if isinstance(own, str) else list(own)
        leaves = {cell for cell in cells if cell != MACRO}
        if own == [MACRO]:
            return "macro"
        if own and set(own) <= leaves:
            return "blocks"
        raise DatasheetError(f"bench {name}: no deck, and its command is not the model bench's "
                             f"({MODEL_COMMAND}) nor one on the cell {MACRO} or on leaf blocks "
                             f"(cell = {own or 'none'}): its view is unknown")
    used = {sub for _, sub in deck_instances(root, bench["deck"])}
    leaves = sorted(used & {cell.lower() for cell in cells if cell != MACRO})
    if MACRO in used and leaves:
        raise DatasheetError(f"{bench['deck']} (bench {name}): instantiates {MACRO} and the leaf "
                             f"block{'s' if len(leaves) > 1 else ''} {and_list(leaves)}: a bench runs "
                             "on the macro or on the blocks, not both")
    if MACRO in used:
        return "macro"
    if leaves:
        return "blocks"
    raise DatasheetError(f"{bench['deck']} (bench {name}): no X line instantiates {MACRO} or a leaf "
                         f"block ({', '.join(c for c in cells if c != MACRO)}): its view is unknown")


def bench_kinds(root, config):
    """{bench name: kind} of every [[bench]] of a configuration."""
    cells = config.get("library", {}).get("cells", [])
    return {bench["name"]: bench_kind(root, bench, cells) for bench in config.get("bench", [])}


def view_name(kind, cells, drawn):
    """The view of a row on a bench of `kind` (macro, blocks or model), when
    `drawn` of `cells` ran from layouts. A bench on the macro runs on the
    macro's extraction, blocks and routes together; a bench on the blocks on
    each leaf block's own, with the routes' capacitance from the macro."""
    if kind not in ("macro", "blocks", "model"):
        raise DatasheetError(f"unknown bench kind '{kind}'")
    if kind == "model":
        return "model"
    if kind == "macro" and MACRO in drawn:
        return "extracted macro"
    leaves = [cell for cell in cells if cell != MACRO]
    if not [cell for cell in leaves if cell in drawn]:
        return "schematic"
    schematic = [short_cell(cell) for cell in leaves if cell not in drawn]
    # the macro's bench without a drawn macro: the top's wiring, no routes
    routes = ", no routes" if kind == "macro" else ""
    if not schematic:
        return f"extracted blocks{routes}"
    blocks = "block" if len(schematic) == 1 else "blocks"
    return f"extracted blocks ({and_list(schematic)} {blocks} schematic{routes})"


def drawn_cells(config, report=None, origin=""):
    """Cells with a layout in the configuration; with a report, each layout
    must be among the run's inputs (else the run predates the layout)."""
    drawn = {}
    for cell in config.get("cell", []):
        if cell.get("layout"):
            drawn[cell["name"]] = cell["layout"]
    if report is not None:
        for cell, layout in drawn.items():
            if layout not in report["inputs"]:
                raise DatasheetError(f"{origin}: {layout} (the layout of {cell} in {CONFIG}) is not "
                                     f"among the run's inputs; the run predates it: run signoff again")
    return drawn


def extremes(pairs):
    """((where, least), (where, greatest)) of [(where, value)]; the first of equals."""
    pairs = list(pairs)
    if not pairs:
        raise DatasheetError("no values")
    low = min(pairs, key=lambda pair: pair[1])
    high = max(pairs, key=lambda pair: pair[1])
    return low, high


def spread(pairs, ref):
    """(least, greatest, least against ref in %, greatest against ref in %)."""
    (_, low), (_, high) = extremes(pairs)
    if ref <= 0:
        raise DatasheetError(f"reference value {ref} is not positive")
    return low, high, 100.0 * (low / ref - 1), 100.0 * (high / ref - 1)


def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def fmt_amps(ua):
    """A current given in uA, in nA below 1 uA."""
    return f"{ua:.3g} µA" if abs(ua) >= 1 else f"{ua * 1e3:.3g} nA"


def fmt_temp(temp):
    return f"{temp:g} °C"


def fmt_freq(hz):
    """1000 -> '1 kHz', 1e7 -> '10 MHz'."""
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(hz) >= scale:
            return f"{hz / scale:g} {unit}"
    return f"{hz:g} Hz"


# ---- the datasheet's own runs ------------------------------------------------


def sim_dir(bench):
    return f"build/signoff/tahgm_datasheet.sim.{bench}/spec/{bench}"


def parse_run_name(name, corners):
    """(corner, {param: value}) from a run folder's name such as
    `ss_cold_low_temp_-40.0` or `tt_ramp_1u`; the longest corner name wins."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return corner, {}
        if name.startswith(corner + "_"):
            match = RUN_PARAM.match(name[len(corner) + 1:])
            if match:
                key, value = match.groups()
                if key == "ramp":
                    return corner, {key: value}
                try:
                    return corner, {key: float(value)}
                except ValueError:
                    break
    raise DatasheetError(f"run folder '{name}' names no corner and parameter of {DS_CONFIG}")


def sim_runs(root, bench, corners, need, param=None):
    """{(corner, value of param or None): folder} of the bench's last runs;
    `need` lists the (corner, value) pairs that must be there."""
    rel = sim_dir(bench)
    base = os.path.join(root, rel)
    if not os.path.isdir(base):
        raise DatasheetError(f"{rel}: no runs (make datasheet runs `signoff sim {DS_CONFIG} {bench}`)")
    runs = {}
    for name in sorted(os.listdir(base)):
        if not os.path.isdir(os.path.join(base, name)):
            continue
        corner, params = parse_run_name(name, corners)
        runs[(corner, params.get(param) if param else None)] = os.path.join(rel, name)
    missing = [f"{c}" + (f" {param}={v:g}" if isinstance(v, float) else f" {param}={v}" if v else "")
               for c, v in need if (c, v) not in runs]
    if missing:
        raise DatasheetError(f"{rel}: no run at {', '.join(missing)}")
    return {key: runs[key] for key in need}


def runs_date(root, runs):
    return max(file_date(root, folder) for folder in runs.values())


def gm_data(root, runs):
    """{(corner, temp): (gmr, mean output current in uA)} through tools/gmr.py
    (its progress lines are kept back, and shown with an error)."""
    data = {}
    for key, folder in runs.items():
        told = io.StringIO()
        try:
            with contextlib.redirect_stderr(told):
                figures = gmr.measure(os.path.join(root, folder))
        except wrdata.DataError as exc:
            raise DatasheetError(f"{folder}: {exc}") from None
        value = dict(figures)
        iouts = [v for name, v in figures if name == "iout_ua"]
        if value.get("gmr") is None or len(iouts) != 4:
            raise DatasheetError(f"{folder}: tools/gmr.py gave no gmr or not four currents")
        if value["gmr"] == FAIL:
            raise DatasheetError(f"{folder}: tools/gmr.py found nothing to measure (gmr = 999): "
                                 f"{told.getvalue().strip()}")
        data[key] = (value["gmr"], sum(iouts) / 4)
    return data


def startup_data(root, runs):
    """{corner: table of startup.dat}."""
    data = {}
    for (corner, _), folder in runs.items():
        path = os.path.join(root, folder, "startup.dat")
        try:
            data[corner] = wrdata.read_table(path, ("time", "vsrc", "i1", "ready"))
        except wrdata.DataError as exc:
            raise DatasheetError(str(exc)) from None
    return data


def noise_data(root, folder):
    """[(frequency, density in A/rtHz, integrated noise in nA)] of outputs 1..4."""
    spectra = []
    for k in range(1, 5):
        path = os.path.join(root, folder, f"noise{k}.dat")
        try:
            table = wrdata.read_table(path, ("frequency", "onoise"))
            noise_int.check_spectrum(table["frequency"], table["onoise"], path)
        except wrdata.DataError as exc:
            raise DatasheetError(str(exc)) from None
        total = math.sqrt(noise_int.band_power(table["frequency"], table["onoise"])) * 1e9
        spectra.append((table["frequency"], table["onoise"], total))
    return spectra


def pd_data(root, runs):
    """{corner: (settled current in uA, peak in uA, table of pdcurrent.dat)}."""
    data = {}
    for (corner, _), folder in runs.items():
        path = os.path.join(root, folder, "pdcurrent.dat")
        try:
            table = wrdata.read_table(path, ("time", "ipd"))
        except wrdata.DataError as exc:
            raise DatasheetError(str(exc)) from None
        data[corner] = (printed_figure(root, folder, "ipd_ua"), printed_figure(root, folder, "ipd_peak_ua"), table)
    return data


def printed_figure(root, folder, name):
    """The one `name = value` line of the run's run.log; 999 fails."""
    rel = os.path.join(folder, "run.log")
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)\s*$")
    found = [m.group(1) for m in map(pattern.match, read_text(root, rel).splitlines()) if m]
    if len(found) != 1:
        raise DatasheetError(f"{rel}: {len(found)} lines '{name} = ...', expected 1")
    value = number_or_none(found[0], name, rel)
    if value is None or value == FAIL:
        raise DatasheetError(f"{rel}: {name} = {found[0]}: the bench could not measure")
    return value


def ratio_data(root, runs):
    """{corner: (currents, err_pct)} of the ratio bench's runs: currents[k][c]
    in uA, output k + 1 at code c, from its operating points ratio_code0 ..
    ratio_code7; err_pct its figure ratio_err_pct through tools/ratio.py (the
    release from a long power-down included), whose progress lines are kept
    back and shown with an error."""
    data = {}
    for (corner, _), folder in runs.items():
        path = os.path.join(root, folder)
        told = io.StringIO()
        try:
            points = [ratio.read_point(path, f"ratio_code{c}", ("code",) + ratio.OUTS) for c in CODES]
            with contextlib.redirect_stderr(told):
                figures = dict(ratio.measure_folder(path))
        except wrdata.DataError as exc:
            raise DatasheetError(f"{folder}: {exc}") from None
        for c, point in zip(CODES, points):
            if point["code"] != c:
                raise DatasheetError(f"{folder}/ratio_code{c}: code column reads {point['code']:g}")
        if figures.get("ratio_err_pct", FAIL) == FAIL:
            raise DatasheetError(f"{folder}: tools/ratio.py found an output off (ratio_err_pct = 999): "
                                 f"{told.getvalue().strip()}")
        currents = np.array([[point[name] * 1e6 for point in points] for name in ratio.OUTS])
        data[corner] = (currents, figures["ratio_err_pct"])
    return data


def code_errors(currents, origin):
    """err[k][c] = 100 * (I(c) / I(4) - c / 4) of each output, signed, in % of
    its own current at code 4; an output below tools/ratio.py's floor at code 4
    is off, an error."""
    i4 = currents[:, 4]
    if np.any(i4 < ratio.I_FLOOR * 1e6):
        raise DatasheetError(f"{origin}: an output sinks {float(np.min(i4)):.4g} µA at code 4: off")
    return 100.0 * (currents / i4[:, None] - np.array(CODES) / 4.0)


def worst_code_error(data):
    """(corner, output, code, err) of the largest |err| over every corner,
    output and code; the first of equals."""
    found = []
    for corner, (currents, _) in data.items():
        errs = code_errors(currents, corner)
        k, c = np.unravel_index(int(np.argmax(np.abs(errs))), errs.shape)
        found.append((corner, int(k) + 1, int(c), float(errs[k, c])))
    if not found:
        raise DatasheetError("no ratio runs")
    return max(found, key=lambda item: abs(item[3]))


def ratio_summary(data, corners):
    """The figures that the text quotes, each with its corner: the step
    I(4)/4 (mean of the outputs) least and greatest, the largest error over
    the operating points (worst_code_error), the largest ratio_err_pct (the
    release counted), and the largest current at code 0 in uA."""
    steps = [(c, float(data[c][0][:, 4].mean()) / 4) for c in corners]
    _, release = extremes([(c, data[c][1]) for c in corners])
    _, code0 = extremes([(c, float(np.max(np.abs(data[c][0][:, 0])))) for c in corners])
    return {"step": extremes(steps), "point": worst_code_error({c: data[c] for c in corners}),
            "release": release, "code0": code0}


def ratio_rows(data, corners):
    """The current-against-code table: a line an output at each corner, code 0
    in nA, codes 1 to 7 in µA, and the output's largest error with its code."""
    rows = []
    for corner in corners:
        currents, _ = data[corner]
        errs = code_errors(currents, corner)
        for k in range(currents.shape[0]):
            c = int(np.argmax(np.abs(errs[k])))
            rows.append((corner, k + 1, f"{currents[k, 0] * 1e3:.3g}",
                         *[f"{currents[k, code]:.3f}" for code in CODES[1:]],
                         f"{errs[k, c]:+.3f} (code {c})"))
    return rows


def recode_running(root, corners):
    """{corner: (run_pp_pct, run_settle_us)} of the recode bench's second run (a
    code changed while running) in the last signoff run, from each corner's
    run.log; a missing corner, figure or a failing 999 is an error."""
    name = config_name(root, CONFIG)
    data = {}
    for corner in corners:
        folder = f"build/signoff/{name}/spec/recode/{corner}"
        data[corner] = (printed_figure(root, folder, "run_pp_pct"), printed_figure(root, folder, "run_settle_us"))
    return data


def recode_worst(recode, corners):
    """((corner, largest run_pp_pct), (corner, longest run_settle_us))."""
    return (extremes([(c, recode[c][0]) for c in corners])[1],
            extremes([(c, recode[c][1]) for c in corners])[1])


def spice_number(text, origin):
    """A SPICE number such as 10meg, 1k, 2.5u or 1e6 (ngspice's scale
    suffixes, in any case; m is milli, meg mega); anything else is an error."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", str(text).strip().lower())
    if not match:
        raise DatasheetError(f"{origin}: '{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def deck_param(root, rel, name):
    """The value of `.param name=value` in a deck: its one such assignment."""
    pattern = re.compile(rf"^\.param\b.*?\b{re.escape(name)}\s*=\s*([^\s{{}}]+)", re.IGNORECASE)
    found = [m.group(1) for m in map(pattern.match, read_text(root, rel).splitlines()) if m]
    if len(found) != 1:
        raise DatasheetError(f"{rel}: {len(found)} '.param {name}=' lines, expected 1")
    return spice_number(found[0], f"{rel}: .param {name}")


def psrr_points(root, project):
    """[(spec, TableRow, frequency in Hz)] of every row on the psrr bench's
    figure, by frequency: a row's own `at` freq, else the deck's default. A
    row without a lower bound, or with a list of frequencies, is an error."""
    bench = next((b for b in project.config.get("bench", []) if b["name"] == PSRR_FIGURE.split(".")[0]), None)
    if bench is None or "deck" not in bench:
        raise DatasheetError(f"{CONFIG}: no [[bench]] {PSRR_FIGURE.split('.')[0]} with a deck")
    default = None
    points = []
    for spec, row in project.joined:
        if spec.get("figure") != PSRR_FIGURE:
            continue
        if "min" not in spec:
            raise DatasheetError(f"{CONFIG}: row {spec['name']} on {PSRR_FIGURE} has no min")
        freq = spec.get("at", {}).get("freq")
        if isinstance(freq, list):
            raise DatasheetError(f"{CONFIG}: row {spec['name']} reads {len(freq)} frequencies, the datasheet one")
        if freq is None:
            default = deck_param(root, bench["deck"], "freq") if default is None else default
            freq = default
        else:
            freq = spice_number(freq, f"{CONFIG}: row {spec['name']}")
        points.append((spec, row, freq))
    if not points:
        raise DatasheetError(f"{CONFIG}: no row on {PSRR_FIGURE}")
    return sorted(points, key=lambda point: point[2])


def psrr_data(root, runs):
    """{corner: (frequency in Hz, rejection in dB)} of each psrr_sweep run's
    psrr_sweep.dat; a sweep that does not rise through 1 kHz to 100 MHz is an error."""
    data = {}
    for (corner, _), folder in runs.items():
        path = os.path.join(root, folder, "psrr_sweep.dat")
        try:
            table = wrdata.read_table(path, ("frequency", "psrr_db"))
        except wrdata.DataError as exc:
            raise DatasheetError(f"{exc} (the deck writes no sweep when output 2 is off; see its run.log)") from None
        freq, db = table["frequency"], table["psrr_db"]
        if len(freq) < 2 or np.any(np.diff(freq) <= 0):
            raise DatasheetError(f"{path}: frequency does not rise")
        if freq[0] > PSRR_SPAN[0] * (1 + 1e-6) or freq[-1] < PSRR_SPAN[1] * (1 - 1e-6):
            raise DatasheetError(f"{path}: the sweep runs {freq[0]:g} to {freq[-1]:g} Hz, not "
                                 f"{PSRR_SPAN[0]:g} to {PSRR_SPAN[1]:g} Hz")
        data[corner] = (freq, db)
    return data


def sweep_at(freq, values, f, origin):
    """The value at the sweep's point f (within 1 ppm); no such point is an error."""
    near = np.flatnonzero(np.abs(freq / f - 1) <= 1e-6)
    if len(near) != 1:
        raise DatasheetError(f"{origin}: no point of the sweep at {fmt_freq(f)}")
    return float(values[near[0]])


def psrr_rows(data, points, project):
    """The rejection table: a line each row's frequency, with each sweep
    corner's value, their least, and the row as the last signoff run judged it."""
    rows = []
    for spec, row, f in points:
        values = [(corner, sweep_at(freq, db, f, f"psrr_sweep {corner}")) for corner, (freq, db) in data.items()]
        (low_at, low), _ = extremes(values)
        judged = "not measured" if row.worst is None else f"{row.worst:.1f} dB ({row.where}), {row.state}"
        bound = f"≥ {spec['min']:g} dB" + (" (stretch)" if spec.get("stretch") else "")
        rows.append((fmt_freq(f), f"`{spec['name']}`", bound, *[f"{v:.1f}" for _, v in values],
                     f"{low:.1f} ({low_at})", f"{judged}, {project.view(spec_bench(spec, project.kinds))}"))
    return rows


MODEL_KEYS = ("i0", "vdd0", "t0", "av", "at", "g1", "g2", "g3", "g4", "sw", "kf", "iq", "ipd")


def parse_card(text, origin):
    """{parameter: value} of the one `.model NAME tahgm key=value ...` line."""
    lines = [line.split() for line in text.splitlines() if line.lower().startswith(".model")]
    if len(lines) != 1 or len(lines[0]) < 3 or lines[0][2] != "tahgm":
        raise DatasheetError(f"{origin}: not one .model line of the tahgm module")
    card = {}
    for field in lines[0][3:]:
        key, sep, value = field.partition("=")
        number = number_or_none(value, key, origin) if sep else None
        if number is None:
            raise DatasheetError(f"{origin}: '{field}' is not key=number")
        card[key] = number
    missing = [k for k in MODEL_KEYS if k not in card]
    if missing:
        raise DatasheetError(f"{origin}: no {', '.join(missing)}")
    return card


def model_errors(values, corners, origin="values.csv"):
    """{corner: err_pct} of row model_agreement in read_values' table, one a corner."""
    errors = {where: value for where, value, _ in values.get("model_agreement", [])}
    missing = [c for c in corners if errors.get(c) is None]
    if missing:
        raise DatasheetError(f"{origin}: no model_agreement value at {', '.join(missing)}")
    return errors


def model_data(root, project):
    """{corner: (fitted card, err_pct)} from the last signoff run's model bench."""
    name = config_name(root, CONFIG)
    errors = model_errors(project.values, project.corner_names, f"build/signoff/{name}/spec/values.csv")
    data = {}
    for corner in project.corner_names:
        rel = f"build/signoff/{name}/spec/model/{corner}/tahgm_model.sp"
        data[corner] = (parse_card(read_text(root, rel), rel), errors[corner])
    say(f"read the model bench's fitted cards at {len(data)} corners")
    return data


# ---- plots ---------------------------------------------------------------------


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, doc, name, source):
    """The figure as a 64-colour PNG (a third of matplotlib's own size)."""
    from PIL import Image, PngImagePlugin
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(fig)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "python3 tools/datasheet.py (make datasheet)")
    info.add_text("Source", source)
    path = os.path.join(doc, name)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=info)
    say(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
    return name


def plot_gm(doc, data, source):
    plt = pyplot()
    fig, (ax_g, ax_i) = plt.subplots(1, 2, figsize=FIG_SIZE)
    for corner in PLOT_CORNERS:
        ax_g.plot(TEMPS, [data[(corner, t)][0] for t in TEMPS], marker="o", label=corner)
        ax_i.plot(TEMPS, [data[(corner, t)][1] for t in TEMPS], marker="o", label=corner)
    ax_g.set(xlabel="temperature (°C)", ylabel="gm·R of the replica", title="gm·R")
    ax_i.set(xlabel="temperature (°C)", ylabel="output current, mean of four (µA)", title="output current")
    for ax in (ax_g, ax_i):
        ax.grid(True, alpha=0.3)
        ax.legend(title="corner")
    fig.tight_layout()
    return save(fig, doc, "datasheet_gm.png", source)


def plot_startup(doc, data, corners, source):
    plt = pyplot()
    fig, (ax_i, ax_r) = plt.subplots(2, 1, figsize=FIG_SIZE, sharex=True)
    top = 0.0
    for corner in corners:
        table = data[corner]
        t_us = table["time"] * 1e6
        line, = ax_i.plot(t_us, table["i1"] * 1e6, label=corner, linewidth=1)
        ax_r.plot(t_us, table["ready"], color=line.get_color(), linewidth=1)
        ax_r.plot(t_us, table["vsrc"], color=line.get_color(), linewidth=0.8, linestyle="--")
        top = max(top, float(table["i1"][-1]) * 1e6)
    # the first nanosecond's charging of the bench's 0.5 pF is off this scale
    ax_i.set_ylim(-0.5, 1.4 * top)
    ax_i.set(ylabel="output 1 (µA)", title=f"start-up, {RAMP_TEXT} supply ramp from 0 V")
    ax_r.set(xlabel="time (µs)", ylabel="ready —, supply - - (V)")
    for ax in (ax_i, ax_r):
        ax.grid(True, alpha=0.3)
    ax_i.legend(title="corner", ncol=3, fontsize="small", loc="lower right")
    fig.tight_layout()
    return save(fig, doc, "datasheet_startup.png", source)


def plot_noise(doc, spectra, title, source, model=None):
    plt = pyplot()
    from matplotlib.ticker import NullFormatter, ScalarFormatter
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    for k, (freq, dens, total) in enumerate(spectra, 1):
        ax.loglog(freq, dens * 1e12, label=f"output {k}: {total:.2f} nA, 1 kHz–10 MHz", linewidth=1)
    if model is not None:
        freq = spectra[0][0]
        ax.loglog(freq, np.sqrt(model["sw"] + model["kf"] / freq) * 1e12, "k--", linewidth=1,
                  label="Verilog-A model, fitted at tt")
    ax.set(xlabel="frequency (Hz)", ylabel="output current noise (pA/√Hz)",
           title=title)
    low = min(float(np.min(dens)) for _, dens, _ in spectra) * 1e12
    high = max(float(np.max(dens)) for _, dens, _ in spectra) * 1e12
    ax.set_yticks([t for t in (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000) if low / 2 <= t <= high * 2])
    ax.set_ylim(low / 1.2, high * 1.2)
    ax.yaxis.set_major_formatter(ScalarFormatter())
    ax.yaxis.set_minor_formatter(NullFormatter())
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize="small")
    fig.tight_layout()
    return save(fig, doc, "datasheet_noise.png", source)


def plot_pd(doc, data, source):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    for corner, (table, temp) in data.items():
        keep = table["time"] > 0
        ax.loglog(table["time"][keep] * 1e3, np.maximum(table["ipd"][keep] * 1e9, 1e-3),
                  label=f"{corner} ({fmt_temp(temp)})", linewidth=1)
    ax.set(xlabel="time after power-up with pd high (ms)", ylabel="supply current (nA)",
           title="supply current in power-down")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(title="corner")
    fig.tight_layout()
    return save(fig, doc, "datasheet_pdcurrent.png", source)


def plot_ratio(doc, data, corners, limit, source):
    """Left: each corner's current against code, the mean of the four outputs;
    right: each corner's error at each code (the output furthest from code/4),
    against the ratio_err row's limit."""
    plt = pyplot()
    fig, (ax_i, ax_e) = plt.subplots(1, 2, figsize=FIG_SIZE)
    for corner in corners:
        currents, _ = data[corner]
        errs = code_errors(currents, corner)
        worst = errs[np.argmax(np.abs(errs), axis=0), np.arange(len(CODES))]
        line, = ax_i.plot(CODES, currents.mean(axis=0), marker="o", markersize=3, linewidth=1, label=corner)
        ax_e.plot(CODES, worst, marker="o", markersize=3, linewidth=1, color=line.get_color(), label=corner)
    for bound in (-limit, limit):
        ax_e.axhline(bound, color="k", linestyle="--", linewidth=0.8)
    ax_e.set_ylim(-1.3 * limit, 1.3 * limit)
    ax_i.set(xlabel="code", ylabel="output current, mean of four (µA)", title="current against code")
    ax_e.set(xlabel="code", ylabel="I(code)/I(4) − code/4 (% of I(4))", title=f"ratio error, limit ±{limit:g} %")
    for ax in (ax_i, ax_e):
        ax.set_xticks(CODES)
        ax.grid(True, alpha=0.3)
    ax_i.legend(title="corner", fontsize="small")
    fig.tight_layout()
    return save(fig, doc, "datasheet_ratio.png", source)


def plot_psrr(doc, data, points, source):
    """Rejection against frequency, a line a corner, each row's bound marked
    at its frequency and each corner's value there dotted."""
    plt = pyplot()
    fig, ax = plt.subplots(figsize=FIG_SIZE)
    for corner, (freq, db) in data.items():
        line, = ax.semilogx(freq, db, linewidth=1, label=corner)
        ax.plot([f for _, _, f in points], [sweep_at(freq, db, f, corner) for _, _, f in points], "o",
                markersize=4, color=line.get_color())
    for spec, _, f in points:
        ax.plot([f / 1.6, f * 1.6], [spec["min"]] * 2, color="k", linewidth=2)
        ax.annotate(f"{spec['name']}\n≥ {spec['min']:g} dB" + (" (stretch)" if spec.get("stretch") else ""),
                    (f, spec["min"]), textcoords="offset points", xytext=(0, -4), ha="center", va="top",
                    fontsize="x-small")
    low = min(min(float(np.min(db)) for _, db in data.values()), min(spec["min"] for spec, _, _ in points))
    ax.set_ylim(bottom=low - 8)
    ax.set(xlabel="supply frequency (Hz)", ylabel="(dVDD/VDD)/(dIout/Iout) (dB)",
           title="supply rejection of output 2")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(title="corner", fontsize="small")
    fig.tight_layout()
    return save(fig, doc, "datasheet_psrr.png", source)


# ---- the parts of the datasheet -------------------------------------------------

# the consumer's device at which gm·R = 1 holds: the gm bench's replica
CONSUMER = ("gm·R = 1 holds for your NMOS drawn as 5 units of W = 4 µm, L = 4 µm at 10 µA (output 1 at "
            "code 4), that is 0.5 µA per µm of width at L = 4 µm. A device at M1's own density reads a "
            "lower gm·R, below the gm rows' 0.9 at slow transistors, 125 °C, passives low.")

PORTS = [
    (r"vdd", "supply", "positive supply, {vmin:g} to {vmax:g} V"),
    (r"vss", "supply", "ground"),
    (r"pd", "input", "power-down, active high: core and outputs off, ready low, start-up re-armed; "
                     "releasing it starts the IP as from a supply ramp. Hold pd high for at least 20 ns. "
                     "A shorter pulse can collapse the outputs while ready stays high. The restart "
                     "bench's second release follows a 20 ns pulse, judged by rows restart_out and "
                     "restart_ready. "
                     "Drive it from logic on vdd"),
    (r"iout1", "output", "NMOS sink, cascoded, 10 µA at code 4 (code × 2.5 µA, section Ratio codes): the "
                         "output that biases your replica device, whose gm·R the gm rows judge (the gm "
                         "bench puts the replica's source on this pin). " + CONSUMER),
    (r"iout[2-4]", "output", "NMOS sink, cascoded, 10 µA at code 4 (code × 2.5 µA, section Ratio codes); "
                             "output voltage 0.45 to 1.62 V (compliance rows)"),
    (r"ready", "output", "bias-ready: high once every output is within 1 % of its final value, "
                         "after a supply ramp or a pd pulse of at least 20 ns; low in power-down. "
                         "Ready is not a supply monitor: when the supply falls below {vmin:g} V within "
                         "microseconds, the outputs can drop by more than 1 % before ready falls. "
                         "After the supply returns from a dip below 1.1 V, ready can rise while an "
                         "output is still more than 1 % off. "
                         "It is held low from a supply of 0.4 V until the outputs are right by a 402 kΩ "
                         "pull-down, whatever its load (ready_ramp rows); "
                         "the benches load it with one kit inverter's input"),
    (r"c([1-4])_([0-2])", "input", "bit {1} of output {0}'s ratio code (code = 4·c{0}_2 + 2·c{0}_1 + c{0}_0, "
                                   "section Ratio codes); CMOS level on vdd, set while pd = 1 and taken at "
                                   "pd's release; tie low if unused"),
]


def top_ports(root):
    """The port names of the .subckt tahgm line of ip/tahgm.spice."""
    lines, joined = read_text(root, TOP).splitlines(), []
    for n, line in enumerate(lines):
        if re.match(r"^\.subckt\s+tahgm\s", line, re.IGNORECASE):
            joined = line.split()[2:]
            for more in lines[n + 1:]:
                if not more.startswith("+"):
                    break
                joined += more[1:].split()
            break
    if not joined:
        raise DatasheetError(f"{TOP}: no '.subckt tahgm' line with ports")
    return joined


def port_rows(ports, vmin, vmax):
    rows = []
    for port in ports:
        for pattern, direction, text in PORTS:
            match = re.fullmatch(pattern, port)
            if match:
                rows.append((port, direction, text.format(*match.groups(), vmin=vmin, vmax=vmax)))
                break
        else:
            raise DatasheetError(f"{TOP}: port '{port}' has no description in tools/datasheet.py")
    return rows


def patch_plants(root, rel):
    """The first sentence of a fault patch's description (its header, after
    the `deliberate test bug` line, before the diff)."""
    text = []
    for line in read_text(root, rel).splitlines():
        if line.startswith(("--- ", "diff ", "Index: ")):
            break
        if not line.lower().startswith("deliberate test bug"):
            text.append(line.strip())
    words = " ".join(text).strip()
    if not words:
        raise DatasheetError(f"{rel}: no description of the fault before the diff")
    match = re.match(r"(.+?\.)(\s+[A-Z]|$)", words)
    return match.group(1) if match else words


def fault_rows(root):
    """[(config, fault, what it plants, row that catches it, result)] for
    every [[fault]] of signoff/*.toml, with the faults check of its last run."""
    rows = []
    for rel in sorted(glob.glob(os.path.join(root, "signoff", "*.toml"))):
        rel = os.path.relpath(rel, root)
        if rel.endswith(".limits.toml"):
            continue
        faults = [f for f in load_config(root, rel).get("fault", []) if f["_from"] == rel]
        if not faults:
            continue
        name = config_name(root, rel)
        report_rel = f"build/signoff/{name}/report.json"
        report = read_report(root, report_rel)
        say(f"faults of {rel}: {report_rel}, verdict {report['verdict']}")
        for fault in faults:
            for key in ("name", "patch", "fails"):
                if key not in fault:
                    raise DatasheetError(f"{rel}: a [[fault]] without '{key}'")
            if "faults" in report["not_run"]:
                result = f"not run: the last run (verdict {report['verdict']}) left the faults check out"
            else:
                item = check_items(report, "faults", report_rel).get(fault["name"])
                if item is None:
                    result = "not in the last run (the run predates this fault)"
                elif item["status"] == "pass":
                    result = item["text"] if item["text"].startswith("caught") else f"caught: {item['text']}"
                else:
                    result = f"not caught ({item['status']}): {item['text']}"
            rows.append((name, fault["name"], patch_plants(root, fault["patch"]), fault["fails"], result))
    return rows


def md_table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return out


def corner_rows(config):
    rows = []
    for c in config.get("corner", []):
        passives = "typical" if "res" not in c else f"res {c['res']}, cap {c.get('cap', 'typical')}"
        origin = "specification" if c["_from"].endswith(".limits.toml") else "project's own"
        rows.append((c["name"], c["process"], f"{c['vdd']:g} V", fmt_temp(c["temp"]), passives, origin))
    return rows


def spec_status(row, item):
    text = row.state + (" (stretch)" if row.stretch else "")
    if item is not None and item.get("pending"):
        text += f"; pending: {item['pending']}"
    return text


@dataclass
class Project:
    """signoff/tahgm.toml with its include, and its last signoff run."""
    config: dict
    corners: list
    cells: list
    drawn: dict
    report: dict
    report_rel: str
    report_date: str
    joined: list          # [(spec, TableRow)]
    items: dict           # the spec check's items by row name
    values: dict          # row name -> [(where, value, netlist) of each value]
    kinds: dict           # bench name -> macro, blocks or model

    @property
    def corner_names(self):
        return [c["name"] for c in self.corners]

    def corner(self, name):
        return next(c for c in self.corners if c["name"] == name)

    def own_temp(self, name):
        return self.corner(name)["temp"]

    def span(self, key):
        return min(c[key] for c in self.corners), max(c[key] for c in self.corners)

    def view(self, bench):
        return view_name(self.kinds[bench], self.cells, self.drawn)

    @property
    def model_view(self):
        """The transistors that the model bench fits and compares: its cells."""
        bench = next(b for b in self.config["bench"] if self.kinds[b["name"]] == "model")
        cells = bench.get("cell") or self.cells
        return view_name("blocks", [cells] if isinstance(cells, str) else cells, self.drawn)


def spec_bench(spec, kinds):
    """The bench of a row: its figure's first part."""
    bench = spec["figure"].split(".")[0]
    if bench not in kinds:
        raise DatasheetError(f"{CONFIG}: row {spec['name']}'s figure {spec['figure']} names no [[bench]]")
    return bench


def read_project(root):
    say(f"reading {CONFIG} with its include")
    config = load_config(root, CONFIG)
    corners = config.get("corner", [])
    if not corners or not config.get("spec"):
        raise DatasheetError(f"{CONFIG}: no [[corner]] or no [[spec]]")
    for needed in PLOT_CORNERS:
        if needed not in [c["name"] for c in corners]:
            raise DatasheetError(f"{CONFIG}: no corner '{needed}'")
    cells = config.get("library", {}).get("cells", [])
    if not cells:
        raise DatasheetError(f"{CONFIG}: no [library] cells")
    name = config_name(root, CONFIG)
    report_rel = f"build/signoff/{name}/report.json"
    report = read_report(root, report_rel)
    report_date = file_date(root, report_rel)
    say(f"read {report_rel}: verdict {report['verdict']}, dated {report_date}")
    items = check_items(report, "spec", report_rel)
    table_rel = f"build/signoff/{name}/spec/table.md"
    table = parse_table(root, table_rel)
    values = read_values(root, f"build/signoff/{name}/spec/values.csv")
    say(f"read {table_rel}: {len(table)} rows; values.csv: {sum(map(len, values.values()))} values")
    joined = join_rows(config["spec"], table, table_rel)
    for spec, row in joined:
        if row.state != "not measured" and not values.get(spec["name"]):
            raise DatasheetError(f"values.csv: no value of row {spec['name']}, which table.md gives a worst")
    kinds = bench_kinds(root, config)
    for spec, _ in joined:
        spec_bench(spec, kinds)
    if "model" not in kinds.values():
        raise DatasheetError(f"{CONFIG}: no model bench ({MODEL_COMMAND})")
    say("views from the decks: " + "; ".join(
        f"{kind} {', '.join(b for b, k in kinds.items() if k == kind)}" for kind in ("macro", "blocks", "model")))
    return Project(config, corners, cells, drawn_cells(config, report, report_rel), report, report_rel,
                   report_date, joined, items, values, kinds)


def block_config(cell):
    """A drawn cell's own configuration: the macro's, else signoff/CELL.toml."""
    return MACRO_CONFIG if cell == MACRO else f"signoff/{cell}.toml"


def cell_entry(config, cell, key):
    """A key of the cell's [[cell]] table, else of [library] with {cell} filled in."""
    value = next((c[key] for c in config.get("cell", []) if c.get("name") == cell and key in c),
                 config.get("library", {}).get(key))
    if isinstance(value, str):
        return value.replace("{cell}", cell)
    return [item.replace("{cell}", cell) for item in value] if value else value


@dataclass
class Block:
    """A drawn cell, judged alone by its own configuration's last run."""
    cell: str
    config_rel: str
    config: dict
    report: dict
    report_rel: str
    date: str
    area: float
    checks: dict          # drc, lvs, pex (and lef where the configuration gives one): "status: text"
    rows: list            # [(spec, TableRow)]
    picture: str          # link from DOC
    layout: str
    lefs: list


def cell_check(report, check, cell, origin):
    """"status: text" of a check's item on the cell, or of its items CELL/PART
    together (each part's text after its name; the first status that is not
    pass, else pass)."""
    items = check_items(report, check, origin)
    if cell in items:
        return f"{items[cell]['status']}: {items[cell]['text']}"
    parts = [(name.split("/", 1)[1], item) for name, item in items.items() if name.startswith(cell + "/")]
    if not parts:
        raise DatasheetError(f"{origin}: check '{check}' has no item '{cell}' or '{cell}/...'")
    status = next((item["status"] for _, item in parts if item["status"] != "pass"), "pass")
    return f"{status}: " + "; ".join(f"{part} {item['text']}" for part, item in parts)


def read_block(root, cell, doc):
    rel = block_config(cell)
    config = load_config(root, rel)
    if cell not in config.get("library", {}).get("cells", []):
        raise DatasheetError(f"{rel}: [library] cells has no {cell}, which {CONFIG} draws")
    name = config_name(root, rel)
    report_rel = f"build/signoff/{name}/report.json"
    report = read_report(root, report_rel)
    say(f"read {report_rel}: verdict {report['verdict']}")
    lefs = cell_entry(config, cell, "lef") or []
    lefs = [lefs] if isinstance(lefs, str) else lefs
    checks = {check: cell_check(report, check, cell, report_rel)
              for check in ("drc", "lvs", "pex") + (("lef",) if lefs else ())}
    area = report["figures"].get(f"{cell}.area_um2")
    if area is None:
        raise DatasheetError(f"{report_rel}: no figure {cell}.area_um2")
    table_rel = f"build/signoff/{name}/spec/table.md"
    specs = config.get("spec", [])
    rows = join_rows(specs, parse_table(root, table_rel), table_rel) if specs else []
    picture = os.path.join(root, "doc", f"{cell}.png")
    if not os.path.isfile(picture):
        raise DatasheetError(f"doc/{cell}.png: no layout picture (make layout-png draws it)")
    return Block(cell, rel, config, report, report_rel, file_date(root, report_rel), area, checks, rows,
                 os.path.relpath(picture, os.path.abspath(doc)), cell_entry(config, cell, "layout") or "", lefs)


def read_blocks(root, drawn, doc):
    """[Block] of every drawn cell, in the configuration's order."""
    return [read_block(root, cell, doc) for cell in drawn]


# ---- the macro: its LEF, pins and area goal ---------------------------------------


def lef_macro(root, rel, macro):
    """(size (w, h), {pin: [(layer, (x0, y0, x1, y1))]}) of `MACRO macro` in a
    LEF, rectangles moved by the macro's ORIGIN so that (0, 0) is its lower
    left corner. Error if the file, the macro, its SIZE or a pin's RECT is missing."""
    tokens = re.sub(r"#[^\n]*", " ", read_text(root, rel)).replace(";", " ; ").split()

    def end_of(start, name):
        for i in range(start, len(tokens) - 1):
            if tokens[i] == "END" and tokens[i + 1] == name:
                return i
        raise DatasheetError(f"{rel}: no 'END {name}'")
    starts = [i for i in range(len(tokens) - 1) if tokens[i] == "MACRO" and tokens[i + 1] == macro]
    if len(starts) != 1:
        raise DatasheetError(f"{rel}: {len(starts)} 'MACRO {macro}', expected 1")
    body = tokens[starts[0] + 2:end_of(starts[0] + 2, macro)]
    pins, outside, i = {}, [], 0
    while i < len(body):
        if body[i] == "PIN" and i + 1 < len(body):
            name = body[i + 1]
            stop = next((j for j in range(i + 2, len(body) - 1) if body[j] == "END" and body[j + 1] == name), None)
            if stop is None:
                raise DatasheetError(f"{rel}: PIN {name} has no 'END {name}'")
            if name in pins:
                raise DatasheetError(f"{rel}: PIN {name} twice")
            pins[name] = lef_shapes(body[i + 2:stop], f"{rel}: PIN {name}")
            i = stop + 2
        else:
            outside.append(body[i])
            i += 1
    statements = " ".join(outside).split(";")
    size = [s.split() for s in statements if s.split()[:1] == ["SIZE"]]
    origin = [s.split() for s in statements if s.split()[:1] == ["ORIGIN"]]
    try:
        width, height = float(size[0][1]), float(size[0][3])
        ox, oy = (float(origin[0][1]), float(origin[0][2])) if origin else (0.0, 0.0)
    except (IndexError, ValueError):
        raise DatasheetError(f"{rel}: MACRO {macro} has no 'SIZE W BY H' or a garbled ORIGIN") from None
    moved = {pin: [(layer, (x0 + ox, y0 + oy, x1 + ox, y1 + oy)) for layer, (x0, y0, x1, y1) in shapes]
             for pin, shapes in pins.items()}
    return (width, height), moved


def lef_shapes(tokens, origin):
    """[(layer, rect)] of a PIN's PORT statements (LAYER and RECT, MASK and
    the other keys skipped); a pin without a RECT, or a POLYGON, is an error."""
    shapes, layer = [], None
    for statement in " ".join(tokens).split(";"):
        words = [w for w in statement.split() if w not in ("PORT", "END")]
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif words[0] == "POLYGON":
            raise DatasheetError(f"{origin}: a POLYGON, which the datasheet does not read")
        elif words[0] == "RECT":
            numbers = words[3:] if words[1:2] == ["MASK"] else words[1:]
            try:
                x0, y0, x1, y1 = map(float, numbers)
            except ValueError:
                raise DatasheetError(f"{origin}: garbled RECT '{statement.strip()}'") from None
            if layer is None:
                raise DatasheetError(f"{origin}: a RECT before any LAYER")
            shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
    if not shapes:
        raise DatasheetError(f"{origin}: no RECT")
    return shapes


def edges(rect, size):
    """The sides of the macro that a rectangle reaches."""
    (x0, y0, x1, y1), (width, height), tol = rect, size, 1e-6
    sides = [("left", x0 <= tol), ("bottom", y0 <= tol), ("right", x1 >= width - tol), ("top", y1 >= height - tol)]
    return [side for side, reached in sides if reached]


def pin_rows(ports, size, pins, rel):
    """[(port, metal, position, edge)] of each port, in the ports' order, from
    the LEF's pins; a port with no pin, or a pin that is no port, is an error."""
    missing = [port for port in ports if port not in pins]
    if missing:
        raise DatasheetError(f"{rel}: no PIN {', '.join(missing)} (port{'s' if len(missing) > 1 else ''} of "
                             f".subckt {MACRO} in {TOP})")
    extra = [pin for pin in pins if pin not in ports]
    if extra:
        raise DatasheetError(f"{rel}: PIN {', '.join(extra)} is no port of .subckt {MACRO} in {TOP}")
    rows = []
    for port in ports:
        shapes = pins[port]
        metals = list(dict.fromkeys(layer for layer, _ in shapes))
        where = "; ".join(f"x {x0:.3f} to {x1:.3f}, y {y0:.3f} to {y1:.3f}" for _, (x0, y0, x1, y1) in shapes)
        sides = list(dict.fromkeys(side for _, rect in shapes for side in edges(rect, size)))
        rows.append((port, ", ".join(metals), where, and_list(sides) if sides else "inside"))
    return rows


def goal_text(block, figure, value, unit):
    """The value against the configuration's [[goal]] on `figure`: the goals
    check's verdict when the run has one, else against the goal's bounds."""
    goals = [g for g in block.config.get("goal", []) if g.get("figure") == figure]
    if not goals:
        return "no [[goal]] on it"
    goal = goals[0]
    bounds = " and ".join(f"{word} {goal[key]:,.0f} {unit}".replace(",", " ")
                          for key, word in (("min", "at least"), ("max", "at most")) if key in goal)
    head = f"its goal of {bounds} (a [[goal]] of `{block.config_rel}`)"
    if "goals" in block.report["checks"]:
        items = check_items(block.report, "goals", block.report_rel)
        item = items.get(figure) or next((it for it in items.values() if figure in it.get("text", "")), None)
        if item is None:
            raise DatasheetError(f"{block.report_rel}: the goals check has no item on {figure}")
        return f"{head}: the run's goals check gives {item['status']}, {item['text']}"
    met = goal.get("min", -math.inf) <= value <= goal.get("max", math.inf)
    by = ""
    if "max" in goal and value > goal["max"]:
        by = f", {100 * (value / goal['max'] - 1):.0f} % over"
    elif "min" in goal and value < goal["min"]:
        by = f", {100 * (1 - value / goal['min']):.0f} % under"
    left = "the run left it out" if "goals" in block.report["not_run"] else "the run has none"
    return (f"{head}: {'met' if met else 'missed'}{by}, judged here against the configuration's bound, "
            f"since no goals check judged it ({left})")


@dataclass
class Runs:
    """The datasheet's own runs: their folders and what they hold."""
    views: dict           # bench -> its view
    gm_runs: dict
    gm: dict
    su_runs: dict
    startup: dict
    noise_run: str
    spectra: list
    pd_runs: dict
    pd: dict
    ratio_runs: dict
    ratio: dict
    psrr_runs: dict
    psrr: dict


def read_runs(root, project):
    names = project.corner_names
    ds_config = load_config(root, DS_CONFIG)
    kinds, drawn = bench_kinds(root, ds_config), drawn_cells(ds_config)
    views = {}
    for bench in DS_BENCHES:
        if bench not in kinds:
            raise DatasheetError(f"{DS_CONFIG}: no [[bench]] {bench}")
        views[bench] = view_name(kinds[bench], project.cells, drawn)
    gm_runs = sim_runs(root, "gm_temp", names, [(c, t) for c in names for t in TEMPS], "temp")
    gm = gm_data(root, gm_runs)
    say(f"read {len(gm_runs)} gm_temp runs")
    su_runs = sim_runs(root, "startup_wave", names, [(c, RAMP) for c in names], "ramp")
    startup = startup_data(root, su_runs)
    say(f"read {len(su_runs)} startup_wave runs")
    noise_run = sim_runs(root, "noise_spectrum", names, [("tt", None)])[("tt", None)]
    spectra = noise_data(root, noise_run)
    say("read the noise_spectrum run at tt")
    pd_runs = sim_runs(root, "pdcurrent", names, [(c, None) for c in PLOT_CORNERS])
    pd = pd_data(root, pd_runs)
    say(f"read {len(pd_runs)} pdcurrent runs")
    ratio_runs = sim_runs(root, "ratio_code", names, [(c, None) for c in names])
    codes = ratio_data(root, ratio_runs)
    say(f"read {len(ratio_runs)} ratio_code runs")
    psrr_runs = sim_runs(root, "psrr_sweep", names, [(c, None) for c in PSRR_CORNERS])
    psrr = psrr_data(root, psrr_runs)
    say(f"read {len(psrr_runs)} psrr_sweep runs")
    return Runs(views, gm_runs, gm, su_runs, startup, noise_run, spectra, pd_runs, pd, ratio_runs, codes,
                psrr_runs, {c: psrr[c] for c in PSRR_CORNERS})


SIM = f"signoff sim {DS_CONFIG}"
DS_BENCHES = ("gm_temp", "startup_wave", "noise_spectrum", "pdcurrent", "ratio_code", "psrr_sweep")
TEMP_LIST = ",".join(f"{t:g}" for t in TEMPS)
COMMANDS = {
    "gm": f"{SIM} gm_temp --at temp={TEMP_LIST}",
    "startup": f"{SIM} startup_wave --at ramp={RAMP}",
    "noise": f"{SIM} noise_spectrum --corner tt",
    "pd": f"{SIM} pdcurrent --corner {','.join(PLOT_CORNERS)}",
    "ratio": f"{SIM} ratio_code",
    "psrr": f"{SIM} psrr_sweep --corner {','.join(PSRR_CORNERS)}",
}


def row_spec(project, name):
    """(spec, TableRow) of the row `name` in the last signoff run."""
    found = [(spec, row) for spec, row in project.joined if spec["name"] == name]
    if not found:
        raise DatasheetError(f"{CONFIG}: no row {name} in the last signoff run")
    return found[0]


def draw_plots(doc, project, runs, points, model=None):
    os.makedirs(doc, exist_ok=True)
    ratio_limit = row_spec(project, "ratio_err")[0]["max"]
    return {
        "ratio": plot_ratio(doc, runs.ratio, project.corner_names, ratio_limit, COMMANDS["ratio"]),
        "psrr": plot_psrr(doc, runs.psrr, points, COMMANDS["psrr"]),
        "gm": plot_gm(doc, runs.gm, COMMANDS["gm"]),
        "startup": plot_startup(doc, runs.startup, project.corner_names, COMMANDS["startup"]),
        "noise": plot_noise(doc, runs.spectra, f"output current noise at tt ({project.corner('tt')['vdd']:g} V, "
                            f"{fmt_temp(project.own_temp('tt'))})", COMMANDS["noise"], model=model),
        "pd": plot_pd(doc, {c: (runs.pd[c][2], project.own_temp(c)) for c in PLOT_CORNERS}, COMMANDS["pd"]),
    }


def temperature_twins(corners):
    """Groups of corner names that differ in temperature alone."""
    groups = {}
    for c in corners:
        key = (c["process"], c["vdd"], c.get("res"), c.get("cap"), str(c.get("params")))
        groups.setdefault(key, []).append(c["name"])
    return [names for names in groups.values() if len(names) > 1]


def folder_of(runs):
    return os.path.dirname(next(iter(runs.values())))


def head_lines(root, project, command):
    report = project.report
    not_run = report["not_run"]
    left_out = f" (the run left out {', '.join(not_run)}: a run with --only or --early)" if not_run else ""
    vmin, vmax = project.span("vdd")
    tmin, tmax = project.span("temp")
    return [
        "# tahgm datasheet: constant-gm bias generator on SKY130",
        "",
        f"Generated by `{command}` (`make datasheet`); do not edit it by hand. It reads the last "
        f"`signoff run {CONFIG}`: `{project.report_rel}`, verdict **{report['verdict']}**{left_out}, "
        f"file dated {project.report_date}. The drawn blocks' runs, the faults' runs and the plots' "
        "runs are named where they are used.",
        "",
        "## What it is",
        "",
        "tahgm holds the transconductance of your NMOS at gm = 1/R: four cascoded sink outputs from a "
        "self-biased beta-multiplier core, matched to a replica of your device, each set by its own "
        "3-bit ratio code from off to 17.5 µA in 2.5 µA steps, 10 µA at code 4.",
        CONSUMER,
        "It starts from the zero-current state on any supply ramp, has a power-down pin and a "
        f"bias-ready output, and runs from {vmin:g} to {vmax:g} V over {tmin:g} to {tmax:g} °C.",
        "",
        "## Ports",
        "",
        f"From the `.subckt tahgm` line of `{TOP}`.",
        "",
        *md_table(["port", "direction", "what it is"], port_rows(top_ports(root), vmin, vmax)),
        "",
        "## Operating conditions",
        "",
        f"Supply {vmin:g} to {vmax:g} V, temperature {tmin:g} to {tmax:g} °C. Every row is judged at every "
        f"corner below unless it names its own (from `{CONFIG}` and its include); the gm·R rows add "
        "−40, 27 and 125 °C at each corner.",
        "",
        *md_table(["corner", "process", "vdd", "temperature", "resistors, capacitors", "from"],
                  corner_rows(project.config)),
        "",
    ]


def view_text(view, project):
    """What a view's runs were simulated on, for the Specification section."""
    gds = project.drawn.get(MACRO, "")
    if view == "extracted macro":
        return (f"the netlist extracted from the whole macro (`{gds}`), its blocks and the routes "
                "between them together")
    if view == "extracted blocks":
        return ("each leaf block's own extraction, with the routes' capacitance from the macro's "
                f"extraction (`{ROUTE_CAPS}`)")
    if view.startswith("extracted blocks"):
        return ("the drawn leaf blocks' own extractions and the schematics of the blocks named"
                + (", with no routes (the macro was not drawn)" if "no routes" in view
                   else f", with the routes' capacitance from `{ROUTE_CAPS}`"))
    if view == "schematic":
        return "the schematics, since none of the cells that the decks use was drawn in this run"
    return f"the Verilog-A model, compared with the transistors ({project.model_view})"


def spec_lines(project):
    rows = []
    for spec, row in project.joined:
        n_values = len(project.values.get(spec["name"], []))
        worst = "not measured" if row.worst is None else fmt(row.worst, 5)
        span = "" if row.least is None else f"{fmt(row.least, 5)} to {fmt(row.greatest, 5)} ({n_values})"
        rows.append((f"`{spec['name']}`", spec.get("about", ""), row.limit, worst, row.unit, row.where, span,
                     project.view(spec_bench(spec, project.kinds)),
                     spec_status(row, project.items.get(spec["name"]))))
    benches = {}
    for bench, kind in project.kinds.items():
        benches.setdefault((project.view(bench), kind), []).append(bench)
    kinds = {"macro": (f"its deck instantiates `{MACRO}`", f"their decks instantiate `{MACRO}`"),
             "blocks": ("its deck wires the leaf blocks", "their decks wire the leaf blocks"),
             "model": (f"`{MODEL_COMMAND}`", f"`{MODEL_COMMAND}`")}
    commands = {b["name"]: b for b in project.config.get("bench", []) if "deck" not in b}
    views = []
    for (view, kind), names in benches.items():
        decks = [n for n in names if kind == "model" or n not in commands]
        parts = [f"bench{'es' if len(decks) > 1 else ''} {and_list(decks)} ({kinds[kind][len(decks) > 1]})"
                 ] if decks else []
        for n in names:
            if n not in decks:
                cells = commands[n].get("cell")
                cells = [cells] if isinstance(cells, str) else cells
                parts.append(f"bench {n} (`{commands[n].get('command', '')}`, its own decks on the cell"
                             f"{'s' if len(cells) > 1 else ''} {and_list(f'`{c}`' for c in cells)})")
        views.append(f"**{view}**: {' and '.join(parts)}, on {view_text(view, project)}")
    drawn = list(project.drawn)
    return [
        "## Specification",
        "",
        f"Every row of `{CONFIG}`, as the run above judged it (its `spec/table.md`, and the number of "
        "values behind each row from `spec/values.csv`). A row's view names the netlists that its "
        "bench was simulated on, from the cells that the bench's deck instantiates and the cells "
        f"drawn in this run ({and_list(drawn) if drawn else 'none'}):",
        "",
        *[f"- {line}." for line in views],
        "",
        *md_table(["row", "what", "limit", "worst", "unit", "where", "range (values)", "view", "status"], rows),
        "",
    ]


def current_lines(root, project, runs, png):
    gm = runs.gm
    ref_gmr, ref_i = gm[REF]
    rows = []
    for corner in project.corner_names:
        pairs = [(t, gm[(corner, t)][1]) for t in TEMPS]
        (t_lo, _), (t_hi, _) = extremes(pairs)
        low, high, low_pct, high_pct = spread(pairs, ref_i)
        g_low, g_high, _, _ = spread([(t, gm[(corner, t)][0]) for t in TEMPS], ref_gmr)
        rows.append((corner, f"{low:.2f} ({fmt_temp(t_lo)})", f"{high:.2f} ({fmt_temp(t_hi)})",
                     f"{low_pct:+.1f} % / {high_pct:+.1f} %", f"{g_low:.3f} to {g_high:.3f}"))
    every = [((c, t), gm[(c, t)][1]) for c in project.corner_names for t in TEMPS]
    twins = [and_list(group) for group in temperature_twins(project.corners)]
    twin_text = (f" Corners that differ only in temperature ({'; '.join(twins)}) coincide here, "
                 "since the sweep sets the temperature." if twins else "")
    ((c_lo, t_lo), _), ((c_hi, t_hi), _) = extremes(every)
    low, high, low_pct, high_pct = spread(every, ref_i)
    return [
        "## Output current",
        "",
        f"Each output sinks {ref_i:.2f} µA at tt, 27 °C. The core holds gm·R, not the current: the "
        "current follows 1/(µR²) with process, temperature and the resistor, so you get "
        f"{low:.2f} µA ({c_lo}, {fmt_temp(t_lo)}) to {high:.2f} µA ({c_hi}, {fmt_temp(t_hi)}), "
        f"{low_pct:+.1f} % to {high_pct:+.1f} % against tt at 27 °C, over every corner at "
        f"{', '.join(f'{t:g}' for t in TEMPS)} °C, while gm·R stays within the rows above.",
        "",
        f"![gm·R and output current against temperature]({png})",
        "",
        f"`{COMMANDS['gm']}` (the gm bench, benches/gm.sp with tools/gmr.py), {runs.views['gm_temp']}, runs in "
        f"`{folder_of(runs.gm_runs)}` dated {runs_date(root, runs.gm_runs)}; the plot shows "
        f"{', '.join(PLOT_CORNERS)}, the table every corner. Output current is the mean of the four "
        f"outputs; tt at 27 °C is the reference.{twin_text}",
        "",
        *md_table(["corner", "least (µA)", "greatest (µA)", "against tt, 27 °C", "gm·R"], rows),
        "",
    ]


def unit_text(unit):
    return {"us": "µs", "uA": "µA", "uV": "µV"}.get(unit, unit)


def row_worst_text(row):
    """A row's worst as the last signoff run judged it, with its unit and where."""
    if row.worst is None:
        return "not measured"
    return f"{fmt(row.worst, 4)} {unit_text(row.unit)} ({row.where})".replace("  ", " ")


def code_lines(root, project, runs, recode, png):
    """The ratio codes: pins, rules of use, their rows, and the current against code."""
    data, names = runs.ratio, project.corner_names
    i4_tt = float(data["tt"][0][:, 4].mean())
    summary = ratio_summary(data, names)
    (lo_at, lo), (hi_at, hi) = summary["step"]
    w_corner, w_out, w_code, w_err = summary["point"]
    rel_at, rel_err = summary["release"]
    off_at, off = summary["code0"]
    ratio_spec, _ = row_spec(project, "ratio_err")
    rows = []
    for name in CODE_ROWS:
        spec, row = row_spec(project, name)
        rows.append((f"`{name}`", spec.get("about", ""), row.limit, row_worst_text(row),
                     project.view(spec_bench(spec, project.kinds)), spec_status(row, project.items.get(name))))
    (pp_at, pp), (st_at, st) = recode_worst(recode, names)
    out_row, ready_row, hold_row = (row_spec(project, n)[1] for n in ("recode_out", "recode_ready", "recode_hold"))
    recode_view = project.view("recode")
    return [
        "## Ratio codes",
        "",
        "Each output k has a 3-bit ratio code on the pins ck_2, ck_1 and ck_0 (`c1_0` to `c4_2`): "
        "code = 4·ck_2 + 2·ck_1 + ck_0, and output k sinks code × I(4)/4, where I(4) is its current at "
        f"code 4, the specification's 10 µA ({i4_tt:.3f} µA at tt in the runs below, so a step of "
        f"{i4_tt / 4:.3f} µA; over the corners a step is {lo:.3f} µA ({lo_at}) to {hi:.3f} µA ({hi_at}), "
        "as I(4) follows the core current). Code 0 turns the output off (row `code0`); code 7 sinks "
        "7/4 of I(4). Elsewhere in this datasheet every output is at code 4, unless its row says otherwise.",
        "",
        "- The code pins are CMOS inputs on vdd: drive them from logic on the IP's own supply. Each pin "
        "drives its switch through two inverters, so a pin held between the rails still gives a "
        "rail-level gate (row `code_midrail`), and a weak pull-down reads a floating pin as 0; tie unused "
        "code pins low all the same.",
        "- Write the codes while pd = 1, or before power-up. The outputs take them at pd's release, with "
        f"the restart rows' timing: rows `recode_out` and `recode_ready`, worst {row_worst_text(out_row)} "
        f"and {row_worst_text(ready_row)}; row `recode_hold`: outputs whose codes did not change keep "
        f"their current within {row_worst_text(hold_row)}.",
        "- The code drivers' supply must be up, and the codes at their levels, before pd falls: a code "
        "that arrives after the release is a change while running.",
        "- A change while running is outside the specification: a group that turns on or off moves "
        "charge on its output's cascode gate line and on the lines that every output shares, so the "
        "other outputs move too. The recode bench's second run records it: output 1 from code 7 to 3 "
        f"while running, and outputs 2 to 4 moved by up to {pp:.3g} % of their current ({pp_at}, "
        f"run_pp_pct) and were back within 0.1 % after {st:.3g} µs ({st_at}, run_settle_us), from the "
        f"last `signoff run {CONFIG}` ({recode_view}, `build/signoff/tahgm/spec/recode/CORNER/run.log`):",
        "",
        *md_table(["corner", "run_pp_pct (%)", "run_settle_us (µs)"],
                  [(c, f"{recode[c][0]:.3g}", f"{recode[c][1]:.3g}") for c in names]),
        "",
        "The rows of the codes, from the specification table above:",
        "",
        *md_table(["row", "what", "limit", "worst (where)", "view", "status"], rows),
        "",
        "### Current against code",
        "",
        f"Each output at each code, every output at the same code, into 1.0 V. The largest deviation "
        f"from code × I(4)/4 over these points is {w_err:+.3f} % of I(4) (output {w_out} at code {w_code}, "
        f"{w_corner}); with the bench's release from a long power-down at codes 1, 2, 4 and 7 counted too "
        f"(its figure ratio_err_pct), {rel_err:.3f} % ({rel_at}), against ±{ratio_spec['max']:g} % "
        f"(row `ratio_err`). At code 0 an output sinks at most {off * 1e3:.3g} nA ({off_at}, at the "
        "corner's own temperature; row `code0` reads 125 °C).",
        "",
        f"![current against code]({png})",
        "",
        f"`{COMMANDS['ratio']}` (benches/ratio.sp with tools/ratio.py: one operating point a code), "
        f"{runs.views['ratio_code']}, every corner at its own supply and temperature, runs in "
        f"`{folder_of(runs.ratio_runs)}` dated {runs_date(root, runs.ratio_runs)}. Code 0 in nA, codes 1 to "
        "7 in µA; the last column is the output's largest I(code)/I(4) − code/4, in % of I(4).",
        "",
        *md_table(["corner", "output", "0 (nA)", *[str(c) for c in CODES[1:]], "largest error (%)"],
                  ratio_rows(data, names)),
        "",
    ]


def psrr_lines(root, project, runs, points, png):
    """Supply rejection against frequency, with the rows at its frequencies."""
    corners = list(runs.psrr)
    rows = psrr_rows(runs.psrr, points, project)
    elsewhere = [f"row `{spec['name']}` at {row.where}" for spec, row, _ in points
                 if row.where and row.where.split()[0] not in corners]
    note = (f" The last signoff run found its least rejection for {and_list(elsewhere)}, a corner the "
            "sweep does not run." if elsewhere else "")
    return [
        "## Supply rejection",
        "",
        "The rejection of output 2, (dVDD/VDD)/(dIout/Iout), with the outputs held at 1.0 V and the code "
        "pins on the IP's own vdd, so that they move with the supply (the conservative reading). The "
        "specification reads 1 MHz (row `psrr`, a stretch row); the project's rows `psrr_10meg` and "
        "`psrr_100meg` read 10 and 100 MHz, where a die's clocks put its supply noise. The sweep runs at "
        f"{and_list(corners)}: typical, and the corner with the least rejection at 1 MHz.{note}",
        "",
        *md_table(["frequency", "row", "limit", *[f"{c} (dB)" for c in corners], "least (corner)",
                   "the row in the last signoff run: worst (where), status, view"], rows),
        "",
        f"![supply rejection against frequency]({png})",
        "",
        f"`{COMMANDS['psrr']}` (datasheet/psrr_sweep.sp: the circuit of benches/psrr.sp, swept by .ac from "
        "1 kHz to 100 MHz, 10 points a decade), "
        f"{runs.views['psrr_sweep']}, runs in `{folder_of(runs.psrr_runs)}` dated "
        f"{runs_date(root, runs.psrr_runs)}. The rows' own figures come from the psrr bench in the last "
        f"`signoff run {CONFIG}`, one frequency a run.",
        "",
    ]


def startup_noise_lines(root, runs, pngs):
    return [
        "## Start-up",
        "",
        f"The supply ramps from 0 V to its corner's vdd in {RAMP_TEXT} (after 0.1 µs at 0 V), every node "
        "from 0 V, pd low. You can use the outputs once ready is high; the start-up rows above time "
        "both from the instant the supply passes 1.62 V, and the ready_ramp rows hold ready below 0.2 "
        "of the instantaneous supply from 0.4 V until every output is within 1 %.",
        "",
        f"![start-up waveforms]({pngs['startup']})",
        "",
        f"`{COMMANDS['startup']}` (benches/startup.sp, its startup.dat), {runs.views['startup_wave']}, every corner, "
        f"runs in `{folder_of(runs.su_runs)}` dated {runs_date(root, runs.su_runs)}. The first "
        "nanosecond, in which the bench's 1.0 V source charges the output's 0.5 pF, is off the current scale.",
        "",
        "## Noise",
        "",
        f"![output current noise]({pngs['noise']})",
        "",
        f"`{COMMANDS['noise']}` (benches/noise.sp, integrated as tools/noise_int.py does), "
        f"{runs.views['noise_spectrum']}, run in `{runs.noise_run}` dated {file_date(root, runs.noise_run)}.",
        "",
    ]


def supply_lines(root, project, runs, png):
    pd = runs.pd
    iqs = [f"{row.worst:.1f} {row.unit.replace('uA', 'µA')} at {row.where} (row `{spec['name']}`, "
           f"{project.view(spec_bench(spec, project.kinds))})"
           for spec, row in project.joined if spec["name"] in ("iq", "iq_macro") and row.worst is not None]
    iq_text = f"With the IP running, it draws {' and '.join(iqs)}, outputs excluded. " if iqs else ""
    rows = [(c, fmt_temp(project.own_temp(c)), fmt_amps(pd[c][0]), fmt_amps(pd[c][1])) for c in PLOT_CORNERS]
    _, (settled_at, settled) = extremes([(c, pd[c][0]) for c in PLOT_CORNERS])
    _, (peak_at, peak) = extremes([(c, pd[c][1]) for c in PLOT_CORNERS])
    return [
        "## Supply current",
        "",
        f"{iq_text}With pd high it settles to {fmt_amps(settled)} at most ({settled_at}, "
        f"{fmt_temp(project.own_temp(settled_at))}); the outputs sink nothing then. If you power up "
        "with pd high, nodes that only leakage moves take up to a few hundred milliseconds to come to "
        f"rest, and on the way the supply current peaks at up to {fmt_amps(peak)} ({peak_at}, "
        f"{fmt_temp(project.own_temp(peak_at))}).",
        "",
        *md_table(["corner", "temperature", "settled, pd high", "peak after power-up"], rows),
        "",
        f"![supply current in power-down]({png})",
        "",
        f"`{COMMANDS['pd']}` (datasheet/pdcurrent.sp: supply and pd, through 1 kΩ, rise together from "
        "0 V in 1 µs, 300 ms run; settled = mean over the last 25 ms, checked against the 25 ms before; "
        "peak from 20 µs on; the bench's output sources are not counted), "
        f"{runs.views['pdcurrent']}, runs in `{folder_of(runs.pd_runs)}` dated {runs_date(root, runs.pd_runs)}.",
        "",
    ]


def model_lines(project, model):
    """The Verilog-A model: its fitted parameters and agreement at each corner."""
    rows = []
    for corner in project.corner_names:
        card, err = model[corner]
        rows.append((corner, f"{card['i0'] * 1e6:.3f}", f"{card['av'] * 100:.3f}", f"{card['at'] * 1e6:.0f}",
                     f"{min(card[f'g{k}'] for k in range(1, 5)) * 1e9:.2f} to "
                     f"{max(card[f'g{k}'] for k in range(1, 5)) * 1e9:.2f}",
                     f"{math.sqrt(card['sw']) * 1e12:.2f}", f"{math.sqrt(card['kf']) * 1e9:.2f}",
                     f"{card['iq'] * 1e6:.2f}", f"{card['ipd'] * 1e9:.3g}", f"{err:.2f}"))
    tt_card = model["tt"][0]
    return [
        "## Model",
        "",
        "`model/tahgm.va` is a Verilog-A model of the whole IP with its ports, for your system "
        "simulations; `make model` compiles it with OpenVAF into `build/model/tahgm.osdi`, which "
        "ngspice loads with `pre_osdi`. Output k sinks "
        "r_k·(I0·(1 + aV·(VDD − VDD0))·(T/T0)^(aT·T0) + g·(Vout − 1 V)), gated by pd and by the "
        "supply's headroom, with r_k = code_k/4 read from its three code pins (each bit a smooth "
        "threshold at VDD/2); ready follows a lag of the core current; the outputs share one white "
        "plus flicker noise source, scaled by r_k. The model bench fits it at each corner from the "
        "transistors with every output at code 4 (I0 from the reference leg, aV and aT from a "
        "neighbouring supply and temperature, g from each output at 1.3 V, the noise from .noise, "
        "Iq, Ipd and the code pins' pull-down current from operating points) and compares the output "
        "currents where the fit did not look: the other ends of the supply and temperature ranges, "
        "the outputs at 0.45 V and 1.62 V, and the codes 0, 1, 2, 3, 5, 6 and 7. Its noise matches the transistors' density at 1 kHz and "
        "their integral over 1 kHz–10 MHz, not the spectrum's shape in between (the dashed line in "
        "the noise plot).",
        "",
        f"Fitted at each corner by the last `signoff run {CONFIG}` (bench model, "
        "`build/signoff/tahgm/spec/model/CORNER/tahgm_model.sp`), model against the transistors "
        f"({project.model_view}):",
        "",
        *md_table(["corner", "I0 (µA)", "aV (%/V)", "aT (ppm/K)", "g (nS)", "white (pA/√Hz)",
                   "flicker at 1 Hz (nA/√Hz)", "Iq (µA)", "Ipd (nA)", "err_pct (%)"], rows),
        "",
        "The card fitted at tt:",
        "",
        "```",
        ".model tahgm_m tahgm " + " ".join(f"{k}={tt_card[k]:.6g}" for k in tt_card),
        "```",
        "",
    ]


def area_text(area):
    return f"{area:,.0f}".replace(",", " ")


def block_lines(blocks):
    rows, pictures, corners = [], [], []
    for block in blocks:
        failed = [check for check, result in block.report["checks"].items() if result.get("status") == "fail"]
        verdict = block.report["verdict"] + (f" (failed: {', '.join(failed)})" if failed else "")
        first = (block.cell, area_text(block.area), block.checks["drc"], block.checks["lvs"], block.checks["pex"],
                 block.checks.get("lef", "—"))
        for spec, row in block.rows or [(None, None)]:
            if row is None:
                rows.append(first + ("no row", "", "", f"{verdict}, {block.date}"))
                continue
            worst = "not measured" if row.worst is None else f"{fmt(row.worst, 4)} {row.unit}".strip()
            rows.append(first + (f"`{spec['name']}`: {spec.get('about', '')}", row.limit,
                                 f"{worst} ({row.where})" if row.where else worst,
                                 f"{verdict}, {block.date}"))
        if block.cell != MACRO:
            pictures += [f"![{block.cell}]({block.picture})", ""]
        corners += [c["name"] for c in block.config.get("corner", []) if c["name"] not in corners]
    macro = [block for block in blocks if block.cell == MACRO]
    own = (f"`signoff run signoff/CELL.toml`, the macro `{MACRO}` by `signoff run {MACRO_CONFIG}`"
           if macro else "`signoff run signoff/CELL.toml`")
    return [
        "## Drawn blocks",
        "",
        f"Each drawn cell is judged alone by its own configuration ({own}; report in "
        "`build/signoff/NAME/report.json`, NAME the configuration's): DRC in KLayout and Magic, LVS "
        "against its schematic, extraction, " + ("the macro's LEF abstract, " if macro else "")
        + "and its rows on its own extracted netlist at its configuration's corners "
        f"({and_list(corners) if corners else 'none'}). The area is the LVS check's figure CELL.area_um2.",
        "",
        *md_table(["cell", "area (µm²)", "drc", "lvs", "pex", "lef", "row", "limit", "worst (where)",
                   "verdict, run dated"], rows),
        "",
        *pictures,
    ]


def macro_lines(root, block):
    """The macro's own subsection: area against its goal, views, pins."""
    if len(block.lefs) != 1:
        raise DatasheetError(f"{block.config_rel}: {MACRO} has {len(block.lefs)} LEF files, expected 1")
    lef = block.lefs[0]
    size, pins = lef_macro(root, lef, MACRO)
    rows = pin_rows(top_ports(root), size, pins, lef)
    say(f"read {lef}: MACRO {MACRO} {size[0]:g} x {size[1]:g} um, {len(pins)} pins")
    name = config_name(root, block.config_rel)
    netlist = f"build/signoff/{name}/netlists/{MACRO}.spice"
    if not os.path.isfile(os.path.join(root, netlist)):
        raise DatasheetError(f"{netlist}: no extracted netlist of the macro (the pex check of "
                             f"`signoff run {block.config_rel}` writes it)")
    area = block.area
    return [
        "### The macro",
        "",
        f"`{MACRO}` is the whole IP as one cell: its blocks and the routes between them "
        f"(`layout/macro.py`), judged by `signoff run {block.config_rel}` (`{block.report_rel}`, verdict "
        f"{block.report['verdict']}, dated {block.date}). Area {area_text(area)} µm² "
        f"({size[0]:g} × {size[1]:g} µm, the LEF's SIZE), against "
        + goal_text(block, f"{MACRO}.area_um2", area, "µm²") + ".",
        "",
        *md_table(["view", "file", "made by"], [
            ("GDS", f"`{block.layout}`", "`make layout`"),
            ("LEF abstract", f"`{lef}`", "`make lef` (Magic, from the GDS)"),
            ("extracted netlist", f"`{netlist}`",
             f"the pex check of `signoff run {block.config_rel}`; `signoff extract {block.config_rel} {MACRO}` "
             f"writes `build/extracted/{MACRO}.spice`"),
        ]),
        "",
        f"Pins: each port of the `.subckt {MACRO}` line of `{TOP}`, with its metal and rectangle from "
        f"`{lef}` (µm from the macro's lower left corner) and the side of the macro that it reaches.",
        "",
        *md_table(["port", "metal", "position (µm)", "edge"], rows),
        "",
        f"![{MACRO}]({block.picture})",
        "",
    ]


def closing_lines(root, faults):
    return [
        "## Planted faults",
        "",
        "Each fault is a patch applied to a copy of the project, rebuilt and rerun; the row or check "
        "named must then fail. Results from each configuration's last `signoff run`.",
        "",
        *md_table(["configuration", "fault", "what it plants", "caught by", "result"], faults),
        "",
        "## Open items",
        "",
        f"`{PENDING}`, as it stands:",
        "",
        "```",
        read_text(root, PENDING).rstrip("\n"),
        "```",
        "",
    ]


def build(root, doc, command):
    """Read everything, draw the plots, and return the datasheet's text."""
    project = read_project(root)
    blocks = read_blocks(root, project.drawn, doc)
    faults = fault_rows(root)
    runs = read_runs(root, project)
    model = model_data(root, project)
    recode = recode_running(root, project.corner_names)
    points = psrr_points(root, project)
    head = head_lines(root, project, command)
    closing = closing_lines(root, faults)
    macro = [line for block in blocks if block.cell == MACRO for line in macro_lines(root, block)]
    pngs = draw_plots(doc, project, runs, points, model=model["tt"][0])
    return "\n".join(head + spec_lines(project) + current_lines(root, project, runs, pngs["gm"])
                     + code_lines(root, project, runs, recode, pngs["ratio"])
                     + startup_noise_lines(root, runs, pngs) + psrr_lines(root, project, runs, points, pngs["psrr"])
                     + supply_lines(root, project, runs, pngs["pd"])
                     + model_lines(project, model) + block_lines(blocks) + macro + closing)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Write DOC/datasheet.md and its plots.")
    parser.add_argument("doc", nargs="?", default="doc", help="output folder (default doc)")
    parser.add_argument("--root", default=ROOT, help="the project's root (default: above tools/)")
    args = parser.parse_args(argv)
    command = "python3 tools/datasheet.py " + " ".join(argv) if argv else "python3 tools/datasheet.py"
    doc = os.path.join(args.root, args.doc) if not os.path.isabs(args.doc) else args.doc
    try:
        text = build(args.root, doc, command.strip())
    except DatasheetError as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    path = os.path.join(doc, "datasheet.md")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)
    say(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
