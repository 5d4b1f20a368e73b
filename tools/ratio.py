"""Output current against the ratio code (bench `ratio`).

    python3 tools/ratio.py [RUNDIR]      RUNDIR defaults to $SIGNOFF_DIR

Reads, in RUNDIR, the operating points ratio_code0 .. ratio_code7 (`<scale>
code i1 i2 i3 i4`, one row each: every output at that code) and
ratio_rel.dat (`<scale> c1 c2 c3 c4 i1 i2 i3 i4`, one row: each output's code
and its current after a release from a long power-down). Currents sink into
the outputs, in A.

Per output k, with I4_k its current at code 4 (the operating point):
    error of a current I at code c = 100 * |I / I4_k - c / 4|, in % of I4_k.
ratio_err_pct: the largest error over codes 0..7 and the four outputs, and
    over the four released currents (each at its own code).
code0_na: the largest |current| at code 0, in nA.

An output below 2 uA at code 4 is off (the zero-current state): both figures
print 999. A missing or garbled table, a code column that does not match its
file, or a released code outside 0..7 is a bench error: exit 1, nothing on
stdout. Progress (each output's worst code) goes to stderr.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

TOOL = "ratio"
OUTS = ("i1", "i2", "i3", "i4")
CODES = range(8)
I_FLOOR = 2e-6        # A, an output below this at code 4 is off
FAIL = 999.0


def read_point(folder, name, columns):
    path = os.path.join(folder, name)
    return dict(zip(columns, wrdata.single_row(wrdata.read_table(path, columns), path, columns)))


def measure_folder(folder):
    """([(name, value)], worst) from the tables in `folder`."""
    by_code = {}
    for c in CODES:
        point = read_point(folder, f"ratio_code{c}", ("code",) + OUTS)
        if point["code"] != c:
            raise DataError(f"{folder}/ratio_code{c}: code column reads {point['code']:g}")
        by_code[c] = [point[k] for k in OUTS]
    rel = read_point(folder, "ratio_rel.dat", ("c1", "c2", "c3", "c4") + OUTS)
    rel_codes = [rel[f"c{k}"] for k in range(1, 5)]
    if any(c not in CODES for c in rel_codes):
        raise DataError(f"{folder}/ratio_rel.dat: codes {rel_codes} outside 0..7")
    i4 = by_code[4]
    if min(i4) < I_FLOOR:
        wrdata.progress(TOOL, f"an output sinks {min(i4) * 1e6:.4g} uA at code 4: off")
        return [("ratio_err_pct", FAIL), ("code0_na", FAIL)]
    worst = 0.0
    for k, name in enumerate(OUTS):
        errs = [(100 * abs(by_code[c][k] / i4[k] - c / 4), f"code {c}") for c in CODES]
        errs.append((100 * abs(rel[name] / i4[k] - rel_codes[k] / 4),
                     f"code {rel_codes[k]:g} after the release"))
        err, where = max(errs)
        wrdata.progress(TOOL, f"output {k + 1}: I(4) = {i4[k] * 1e6:.5g} uA, worst {err:.4g} % at {where}")
        worst = max(worst, err)
    code0 = max(abs(i) for i in by_code[0])
    return [("ratio_err_pct", worst), ("code0_na", code0 * 1e9)]


def measure(argv):
    if len(argv) > 1:
        raise DataError("usage: ratio.py [RUNDIR]")
    return measure_folder(wrdata.run_dir(argv[0] if argv else None))


def main(argv=None):
    return wrdata.run_main(TOOL, measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
