"""Fit the Verilog-A model's parameters and compare it with the transistors.

The model (model/tahgm.va) sinks, at each output k,

    I_k = I0 * (1 + aV*(VDD - VDD0)) * (T/T0)^(aT*T0) * r_k + g_k*(Vout - 1.0)

with T in kelvin. aT is the fractional temperature coefficient at T0; the
power law carries it across the range as the mobility in 1/(mu*R^2) does
(the linear form 1 + aT*(T - T0) missed the far end of the range by
3.2-3.5 %, design notes). The fit takes, at one corner (VDD0, T0):

    I0   the reference leg's current (the ammeter between the core and the
         mirror), never an output's
    aV   (I0(V1)/I0(VDD0) - 1) / (V1 - VDD0), from a neighbouring supply V1
    aT   ln(I0(T1)/I0(T0)) / ln(T1/T0) / T0, from a neighbouring temperature T1
    g_k  (I_k(1.3 V) - I_k(1.0 V)) / 0.3 V, output k at a compliance point
    Sw, Kf   the output current's noise density S(f) = Sw + Kf/f, from the
         transistors' density at 1 kHz and their power over 1 kHz-10 MHz
    Iq, Ipd  the supply current running and in power-down

and compares model and transistors at points it did not use: err_pct is
the worst |I_model - I_tr| / I_tr over those points and the four outputs.

A points table (`point vdd temp vo pd i0 i1 i2 i3 i4 isup`, currents in A,
positive sinking into the IP; isup drawn from the supply) is written by
tools/model_bench.py from the decks' output. A missing or garbled table, a
missing point or an output at zero current is a DataError.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools.wrdata import DataError  # noqa: E402

COLUMNS = ("point", "vdd", "temp", "vo", "pd", "i0", "i1", "i2", "i3", "i4", "isup")
OUTPUTS = ("i1", "i2", "i3", "i4")
V_COMPLIANCE = 1.3    # V, the output voltage of the conductance fit
V_OUT = 1.0           # V, the outputs' voltage at every other fit point
I_MIN = 2e-6          # A: below this a running point sits at the zero-current state
KELVIN = 273.15


def read_points(path):
    """{point name: {column: value}} from a points table; DataError if it
    is missing, empty, garbled or names a point twice."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise DataError(f"{path}: cannot read ({err.strerror})") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DataError(f"{path}: header is not {' '.join(COLUMNS)}")
    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError:
            raise DataError(f"{path}:{number}: not numbers: {' '.join(fields[1:])}") from None
        if not all(math.isfinite(v) for v in values):
            raise DataError(f"{path}:{number}: NaN or infinity")
        if fields[0] in points:
            raise DataError(f"{path}:{number}: point {fields[0]} twice")
        points[fields[0]] = dict(zip(COLUMNS[1:], values))
    if not points:
        raise DataError(f"{path}: no points")
    return points


def write_points(path, rows):
    """Write rows (dicts with every column) as a points table."""
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join([row["point"]] + [f"{row[c]:.9g}" for c in COLUMNS[1:]]) + "\n")


def need(points, name, path="points"):
    if name not in points:
        raise DataError(f"{path}: no point {name}")
    return points[name]


def running(point, name):
    """A running point: its reference leg (when measured) and outputs above 2 uA."""
    currents = [point[k] for k in OUTPUTS] + ([point["i0"]] if point["i0"] != 0 else [])
    if min(currents) < I_MIN:
        raise DataError(f"point {name}: a current below {I_MIN * 1e6:g} uA "
                        "(the zero-current state, or a failed operating point)")
    return point


def supply_coefficient(v0, i0, v1, i1):
    """aV in 1/V: the fractional change of I0 per volt between two supplies."""
    if v1 == v0 or i0 <= 0:
        raise DataError("supply coefficient: the two points need different supplies and I0 > 0")
    return (i1 / i0 - 1) / (v1 - v0)


def temperature_coefficient(t0, i0, t1, i1):
    """aT in 1/K at t0 (degC): the exponent of I ~ T^n between two points,
    divided by T0 in kelvin, so that d(ln I)/dT = aT at t0."""
    k0, k1 = t0 + KELVIN, t1 + KELVIN
    if k1 == k0 or i0 <= 0 or i1 <= 0:
        raise DataError("temperature coefficient: two temperatures and positive currents needed")
    return math.log(i1 / i0) / math.log(k1 / k0) / k0


def conductance(v0, i0, v1, i1):
    """Output conductance in S between two output voltages."""
    if v1 == v0:
        raise DataError("conductance: the two points need different output voltages")
    return (i1 - i0) / (v1 - v0)


def noise_density(f1, s1, power, f_lo=1e3, f_hi=10e6):
    """(Sw, Kf) in A^2/Hz and A^2 of S(f) = Sw + Kf/f with the density s1
    at f1 and the band power (A^2) over f_lo..f_hi of the transistors:
        s1    = Sw + Kf/f1
        power = Sw*(f_hi - f_lo) + Kf*ln(f_hi/f_lo)
    The model then gives the output's noise at f1 and its integral over the
    band that the specification judges. A part that comes out negative is
    dropped and the other takes the whole band power."""
    if f1 <= 0 or s1 <= 0 or power <= 0 or not 0 < f_lo < f_hi:
        raise DataError("noise density: positive frequencies, density and band power needed")
    band, logs = f_hi - f_lo, math.log(f_hi / f_lo)
    kf = (s1 - power / band) / (1 / f1 - logs / band)
    sw = (power - kf * logs) / band
    if kf < 0:
        return power / band, 0.0
    if sw < 0:
        return 0.0, power / logs
    return sw, kf


def density_at(freq, density, f):
    """A power density at f, interpolated as a power law between the two
    table rows around it; DataError outside the table or on a bad table."""
    pairs = list(zip(freq, density))
    if len(pairs) < 2 or any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise DataError("noise table: frequencies not increasing")
    if any(s <= 0 for _, s in pairs) or not pairs[0][0] <= f <= pairs[-1][0]:
        raise DataError(f"noise table: {f:g} Hz outside {pairs[0][0]:g}..{pairs[-1][0]:g} Hz "
                        "or a density not positive")
    for (fa, sa), (fb, sb) in zip(pairs, pairs[1:]):
        if fa <= f <= fb:
            slope = math.log(sb / sa) / math.log(fb / fa)
            return sa * (f / fa) ** slope
    raise DataError(f"noise table: {f:g} Hz not found")


def model_current(params, k, vdd, temp, vo):
    """The model's output k current at (vdd, temp degC, vo), running, away
    from the cascode knee: the equation of model/tahgm.va (for tests and
    for reading; the comparison itself runs the compiled model)."""
    k0 = params["t0"] + KELVIN
    core = (params["i0"] * (1 + params["av"] * (vdd - params["vdd0"]))
            * (((temp + KELVIN) / k0) ** (params["at"] * k0)))
    return (core * params[f"r{k}"] + params[f"g{k}"] * (vo - V_OUT)) * math.tanh(vo / params["vk"])


def fit(points, vdd0, t0, noise=None, path="points"):
    """The model's parameters from the fit points p0 (VDD0, T0), pv (other
    supply), pt (other temperature), pc (outputs at 1.3 V) and pd (power
    down); noise is (f1, s1, f2, s2) of an output's current or None."""
    p0 = running(need(points, "p0", path), "p0")
    pv = running(need(points, "pv", path), "pv")
    pt = running(need(points, "pt", path), "pt")
    pc = running(need(points, "pc", path), "pc")
    pd = need(points, "pd", path)
    for name, point in (("p0", p0), ("pc", pc), ("pd", pd)):
        if abs(point["vdd"] - vdd0) > 1e-6 or abs(point["temp"] - t0) > 1e-6:
            raise DataError(f"{path}: point {name} is not at the corner's supply and temperature")
    if p0["vo"] != V_OUT or pc["vo"] != V_COMPLIANCE:
        raise DataError(f"{path}: p0 must have its outputs at {V_OUT} V and pc at {V_COMPLIANCE} V")
    params = {
        "i0": p0["i0"],
        "vdd0": vdd0,
        "t0": t0,
        "av": supply_coefficient(p0["vdd"], p0["i0"], pv["vdd"], pv["i0"]),
        "at": temperature_coefficient(p0["temp"], p0["i0"], pt["temp"], pt["i0"]),
        "vo0": V_OUT,
        "vk": 0.1,
        "iq": p0["isup"],
        "ipd": max(pd["isup"], 0.0),
    }
    for k in range(1, 5):
        params[f"r{k}"] = 1.0
        params[f"g{k}"] = conductance(p0["vo"], p0[f"i{k}"], pc["vo"], pc[f"i{k}"])
    params["sw"], params["kf"] = noise_density(*noise) if noise else (0.0, 0.0)
    return params


def model_card(params, name="tahgm_m"):
    """The .model line of the fitted parameters, for the model's N element."""
    order = ("i0", "vdd0", "t0", "av", "at", "r1", "r2", "r3", "r4",
             "g1", "g2", "g3", "g4", "vo0", "vk", "sw", "kf", "iq", "ipd")
    body = " ".join(f"{key}={params[key]:.9g}" for key in order)
    return f".model {name} tahgm {body}\n"


def worst_error(model_points, tr_points, checks):
    """(err_pct, point, output): the worst |I_model - I_tr| / I_tr in % over
    the check points and the four outputs. Every check point must be in
    both tables, and every transistor current above 2 uA."""
    worst = (-1.0, "", "")
    for name in checks:
        tr = running(need(tr_points, name, "transistor points"), name)
        mo = need(model_points, name, "model points")
        for k in OUTPUTS:
            err = abs(mo[k] - tr[k]) / tr[k] * 100
            if err > worst[0]:
                worst = (err, name, k)
    if worst[0] < 0:
        raise DataError("no check points")
    return worst
