"""gm times R of the replica, the output currents and the 2-3 pair (bench `gm`).

    python3 tools/gmr.py [RUNDIR]        RUNDIR defaults to $SIGNOFF_DIR

Reads RUNDIR/gm_ac.dat (`frequency idr idi vgr vgi`: the replica's drain AC
current and its gate's AC voltage, real and imaginary parts) and
RUNDIR/gm_op.dat (`<scale> rv ri i1 i2 i3 i4`, one row: DC voltage and
current of a bench copy of the core resistor, the four output currents in
A, positive = sinking). Prints

    gmr = |id / vg| * rv / ri              at the row nearest 10 kHz
    iout_ua = I * 1e6                      four lines, outputs 1..4
    pair_pct = 100 * (i2 - i3) / i3

A circuit at zero current cannot have a gm: if any output is below 0.5 uA,
or ri <= 0, rv <= 0 or |vg| == 0, or the largest output exceeds the
smallest by more than 10 % (a failed .op that ngspice replaced with another
point), both gmr and pair_pct print the failing value 999 and the output
currents print as measured. A bench error (missing or
bad table, no row within 1 % of 10 kHz) exits 1 with nothing on stdout.
Progress (the tables read, the reason for a 999) goes to stderr.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

F_MEAS = 10e3         # Hz, the bench's AC point
F_TOL = 0.01          # relative: a row must lie within 1 % of F_MEAS
I_MIN = 0.5e-6        # A, below this an output counts as off
SPREAD = 0.10         # outputs further apart than 10 % are not an operating point
FAIL = 999.0          # failing value: outside every gm and pair limit

AC_COLUMNS = ("frequency", "idr", "idi", "vgr", "vgi")
OP_COLUMNS = ("rv", "ri", "i1", "i2", "i3", "i4")


def ac_point(table, path="gm_ac.dat"):
    """(id, vg, f) at the row nearest 10 kHz: id and vg complex, f its frequency."""
    freq = table["frequency"]
    k = int(abs(freq - F_MEAS).argmin())
    if abs(freq[k] - F_MEAS) > F_TOL * F_MEAS:
        raise DataError(f"{path}: no row within 1 % of 10 kHz "
                        f"(nearest {freq[k]:.6g} Hz)")
    i_d = complex(table["idr"][k], table["idi"][k])
    v_g = complex(table["vgr"][k], table["vgi"][k])
    return i_d, v_g, float(freq[k])


def dead_reason(v_g, rv, ri, iouts):
    """Why there is nothing to measure, or "" when there is something: an
    output off, no R, no signal, or outputs so far apart (> 10 %) that the DC
    solution is not the circuit's operating point (ngspice falls back silently
    when .op fails)."""
    if min(iouts) < I_MIN:
        return f"an output below {I_MIN * 1e6:g} uA"
    if ri <= 0 or rv <= 0:
        return "the resistor copy's rv or ri not positive"
    if abs(v_g) == 0:
        return "no AC signal on the replica's gate"
    if max(iouts) > (1 + SPREAD) * min(iouts):
        return "outputs more than 10 % apart, not the circuit's operating point"
    return ""


def gm_times_r(i_d, v_g, rv, ri):
    """gm * R from magnitudes: the phase of id and vg does not matter."""
    return abs(i_d) / abs(v_g) * rv / ri


def pair_pct(iouts):
    """100 * (i2 - i3) / i3."""
    return 100.0 * (iouts[1] - iouts[2]) / iouts[2]


def measure(folder):
    """Read both tables in `folder` and return the figures as (name, value)."""
    ac_path = os.path.join(folder, "gm_ac.dat")
    op_path = os.path.join(folder, "gm_op.dat")
    ac_table = wrdata.read_table(ac_path, AC_COLUMNS)
    i_d, v_g, f_used = ac_point(ac_table, ac_path)
    rv, ri, *iouts = wrdata.single_row(wrdata.read_table(op_path, OP_COLUMNS),
                                       op_path, OP_COLUMNS)
    rows = wrdata.count(len(ac_table["frequency"]), "row")
    wrdata.progress("gmr", f"read gm_op.dat (1 row), gm_ac.dat ({rows}, {f_used:.6g} Hz used) "
                           f"in {folder}")
    reason = dead_reason(v_g, rv, ri, iouts)
    failed = bool(reason)
    if failed:
        wrdata.progress("gmr", f"nothing to measure ({reason}): gmr and pair_pct print {FAIL:g}")
    figures = [("gmr", FAIL if failed else gm_times_r(i_d, v_g, rv, ri))]
    figures += [("iout_ua", i * 1e6) for i in iouts]
    figures.append(("pair_pct", FAIL if failed else pair_pct(iouts)))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def run(args):
        if len(args) > 1:
            raise DataError("usage: gmr.py [RUNDIR]")
        return measure(wrdata.run_dir(args[0] if args else None))

    return wrdata.run_main("gmr", run, argv)


if __name__ == "__main__":
    sys.exit(main())
