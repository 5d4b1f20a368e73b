"""Integrated output current noise, 1 kHz to 10 MHz (bench `noise`).

    python3 tools/noise_int.py [RUNDIR]       RUNDIR defaults to $SIGNOFF_DIR

Reads RUNDIR/noise1.dat .. noise4.dat (`frequency onoise`: the noise
density of output k's current in A/sqrt(Hz), from onoise_spectrum of a
1 ohm CCVS on the output's ammeter) and prints, per output in order 1..4,

    noise_na = sqrt( integral of onoise^2 df over 1 kHz..10 MHz ) * 1e9

The integral is exact for a density that is a power law between adjacent
points: on each interval S = onoise^2 goes as f^a with a from the two end
points, so white and 1/f segments integrate without error at any point
spacing. An interval with a zero end falls back to the trapezoid on S.
The data must cover 1 kHz..10 MHz within 1 % (first point <= 1.01 kHz,
last >= 9.9 MHz); the integral runs over the part of the data inside
1 kHz..10 MHz, with the end intervals cut at the band edges. A table that
does not cover the band, or has frequencies out of order or a negative
density, is a bench error: exit 1, nothing on stdout. Progress (each table
read, its points and band) goes to stderr.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

F_LO = 1e3            # Hz, band start
F_HI = 10e6           # Hz, band end
COVER = 0.01          # the data reach each band edge within 1 %
N_OUT = 4


def check_spectrum(freq, dens, path):
    if len(freq) < 2 or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise DataError(f"{path}: frequencies not positive and increasing")
    if np.any(dens < 0):
        raise DataError(f"{path}: negative noise density")
    if freq[0] > F_LO * (1 + COVER) or freq[-1] < F_HI * (1 - COVER):
        raise DataError(f"{path}: covers {freq[0]:.6g}..{freq[-1]:.6g} Hz, "
                        f"not 1 kHz..10 MHz within 1 %")


def segment_integral(fa, fb, sa, sb, x1, x2):
    """Integral over [x1, x2] (inside [fa, fb]) of S through (fa, sa), (fb, sb)."""
    if sa <= 0 or sb <= 0:
        s1 = sa + (sb - sa) * (x1 - fa) / (fb - fa)
        s2 = sa + (sb - sa) * (x2 - fa) / (fb - fa)
        return (s1 + s2) / 2 * (x2 - x1)
    p = math.log(sb / sa) / math.log(fb / fa) + 1     # S ~ f^(p - 1)
    l1, l2 = math.log(x1 / fa), math.log(x2 / fa)
    if abs(p) < 1e-12:
        return sa * fa * (l2 - l1)
    return sa * fa * (math.expm1(p * l2) - math.expm1(p * l1)) / p


def band_power(freq, dens):
    """Integral of dens^2 over the data inside F_LO..F_HI, in A^2."""
    power = dens.astype(float) ** 2
    total = 0.0
    for i in range(len(freq) - 1):
        fa, fb = float(freq[i]), float(freq[i + 1])
        x1, x2 = max(fa, F_LO), min(fb, F_HI)
        if x2 > x1:
            total += segment_integral(fa, fb, power[i], power[i + 1], x1, x2)
    return total


def measure(folder):
    figures = []
    for k in range(1, N_OUT + 1):
        path = os.path.join(folder, f"noise{k}.dat")
        tab = wrdata.read_table(path, ("frequency", "onoise"))
        freq, dens = tab["frequency"], tab["onoise"]
        check_spectrum(freq, dens, path)
        wrdata.progress("noise_int", f"read noise{k}.dat ({wrdata.count(len(freq), 'point')}, "
                                     f"{freq[0]:.6g}..{freq[-1]:.6g} Hz)")
        figures.append(("noise_na", math.sqrt(band_power(freq, dens)) * 1e9))
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def run(args):
        if len(args) > 1:
            raise DataError("usage: noise_int.py [RUNDIR]")
        return measure(wrdata.run_dir(args[0] if args else None))

    return wrdata.run_main("noise_int", run, argv)


if __name__ == "__main__":
    sys.exit(main())
