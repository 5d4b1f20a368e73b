"""Read the tables that ngspice's `wrdata` writes, for tahgm's post scripts.

A deck sets `wr_singlescale` and `wr_vecnames`, so a table is one header
line of column names (the first is the scale: time, frequency, or any name
for an operating point) and then rows of numbers, whitespace separated:

     time            vsrc            i1              ready
     0.00000000e+00  0.00000000e+00 -0.00000000e+00  0.00000000e+00

A complex vector is written by ngspice as two columns under the same name;
such a name cannot be looked up, so decks write real() and imag() as
separate vectors. Anything that is not a clean table is an error: a missing
or empty file, a missing or doubled column, a line that is not numbers, a
row of the wrong length, NaN or infinity.

The post scripts share the few helpers here: where the run folder is, how a
figure is printed, how a script reports its progress (on stderr: stdout
carries only the figures that signoff reads), and how a bench error ends a
script (message on stderr, exit status 1, nothing on stdout).
"""

import math
import os
import sys

import numpy as np


class DataError(Exception):
    """The data cannot be measured: a bench or file error, not a circuit result."""


def read_table(path, columns=()):
    """Read a wrdata table into a dict: column name -> numpy array of floats.

    `columns` lists the names the caller needs; each must be present once.
    Raises DataError with the file and line on any defect.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise DataError(f"{path}: cannot read ({exc.strerror})") from None

    numbered = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise DataError(f"{path}: empty file")
    header_line, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise DataError(f"{path}:{header_line}: no header line of column names "
                        f"(set wr_vecnames in the deck)")
    if len(numbered) < 2:
        raise DataError(f"{path}: header only, no rows")

    rows = [_parse_row(path, n, fields, len(names)) for n, fields in numbered[1:]]
    data = np.array(rows, dtype=float)

    doubled = {name for name in names if names.count(name) > 1}
    for name in columns:
        if name not in names:
            raise DataError(f"{path}: no column '{name}' (columns: {' '.join(names)})")
        if name in doubled:
            raise DataError(f"{path}: column '{name}' appears twice "
                            f"(a complex vector? write real() and imag() apart)")
    return {name: data[:, i] for i, name in enumerate(names) if name not in doubled}


def _parse_row(path, line_no, fields, width):
    if len(fields) != width:
        raise DataError(f"{path}:{line_no}: {len(fields)} values, header has {width}")
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise DataError(f"{path}:{line_no}: not a number: '{field}'") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{line_no}: non-finite value '{field}'")
        values.append(value)
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def single_row(table, path, columns):
    """The values of an operating-point table that must hold exactly one row."""
    n_rows = len(table[columns[0]])
    if n_rows != 1:
        raise DataError(f"{path}: {n_rows} rows, an operating point has one")
    return [float(table[name][0]) for name in columns]


def check_time(t, path):
    """A transient's scale must not run backwards (ngspice may repeat a time
    point) and must span some time."""
    if len(t) < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise DataError(f"{path}: time does not run forward")


def run_dir(arg=None):
    """The run folder: the argument if given, else $SIGNOFF_DIR."""
    folder = arg if arg else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise DataError("no run folder: give RUNDIR or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise DataError(f"run folder '{folder}' does not exist")
    return folder


def figure_line(name, value):
    """One `name = value` line as the checks read it."""
    return f"{name} = {value:.6g}"


def count(n, noun):
    """'1 row', '3 rows': a count for a progress line."""
    return f"{n} {noun}" if n == 1 else f"{n} {noun}s"


def progress(tool, text):
    """One `tool: text` progress line on stderr, never on stdout."""
    print(f"{tool}: {text}", file=sys.stderr, flush=True)


def run_main(tool, measure, argv):
    """Call measure(argv) -> list of (name, value); print them, or fail.

    Every figure is computed before any is printed, so a bench error never
    leaves a partial set of figures on stdout.
    """
    try:
        figures = measure(argv)
    except DataError as exc:
        print(f"{tool}: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(figure_line(name, value))
    progress(tool, f"{len(figures)} figures printed")
    return 0
