"""Fit the Verilog-A model's parameters and compare it with the transistors.

The model (model/tahgm.va) sinks, at each output k with ratio code c_k,

    I_k = r_k * (I0 * (1 + aV*(VDD - VDD0)) * (T/T0)^(aT*T0) + g_k*(Vout - 1.0)),
    r_k = c_k / 4

with T in kelvin: code 4 is the reference's 4 units, the specification's
current. g_k is output k's conductance at code 4, scaled with r_k because
each group of units has its own cascode at the group's density. aT is the
fractional temperature coefficient at T0; the power law carries it across
the range as the mobility in 1/(mu*R^2) does (the linear form
1 + aT*(T - T0) missed the far end of the range by 3.2-3.5 %, design
notes). The fit takes, at one corner (VDD0, T0):

    I0   the reference leg's current (the ammeter between the core and the
         mirror), never an output's
    aV   (I0(V1)/I0(VDD0) - 1) / (V1 - VDD0), from a neighbouring supply V1
    aT   ln(I0(T1)/I0(T0)) / ln(T1/T0) / T0, from a neighbouring temperature T1
    g_k  (I_k(1.3 V) - I_k(1.0 V)) / 0.3 V, output k at a compliance point
    Sw, Kf   the output current's noise density S(f) = Sw + Kf/f, from the
         transistors' density at 1 kHz and their power over 1 kHz-10 MHz
    Iq, Ipd  the supply current running and in power-down
    Ipin the current a code pin held high draws (its weak pull-down)

every fit point with all four outputs at code 4. It then compares model
and transistors at points it did not use, other codes among them: err_pct
is the worst |I_model - I_tr| / I_tr in % over those points and the four
outputs. An output at code 0 sinks only leakage (nanoamperes), so its
error is counted against one code step of the same point, the transistors'
reference-leg current over 4: |I_model - I_tr| / (I0_tr / 4).

A points table (`point vdd temp vo pd c1 c2 c3 c4 i0 i1 i2 i3 i4 isup
ipin`; c1..c4 the outputs' codes, 0 to 7; currents in A, positive sinking
into the IP; isup drawn from the supply, ipin from the driver of code pin
c1_2) is written by tools/model_bench.py from the decks' output. A missing
or garbled table, a code that is not a whole number from 0 to 7, a missing
point or an output at zero current is a DataError.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from tools.wrdata import DataError  # noqa: E402

COLUMNS = ("point", "vdd", "temp", "vo", "pd", "c1", "c2", "c3", "c4",
           "i0", "i1", "i2", "i3", "i4", "isup", "ipin")
CODES = ("c1", "c2", "c3", "c4")
MEASURED = COLUMNS[COLUMNS.index("i0"):]   # what a deck writes at each point
OUTPUTS = ("i1", "i2", "i3", "i4")
CODE_FIT = 4          # every output's code at the fit points: the reference's 4 units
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
        row = dict(zip(COLUMNS[1:], values))
        if any(row[c] not in range(8) for c in CODES):
            raise DataError(f"{path}:{number}: codes {' '.join(fields[5:9])}: "
                            "each must be a whole number from 0 to 7")
        points[fields[0]] = row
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


def codes(point):
    """The point's four output codes as integers."""
    return [int(point[c]) for c in CODES]


def running(point, name):
    """A running point: its reference leg (when measured) above 2 uA, and each
    output that is on above 2 uA times its code over 4 (0.5 uA a step)."""
    floors = [(point["i0"], I_MIN)] if point["i0"] != 0 else []
    floors += [(point[k], I_MIN * code / CODE_FIT) for k, code in zip(OUTPUTS, codes(point)) if code]
    if not floors:
        raise DataError(f"point {name}: no reference-leg current and every output at code 0, "
                        "nothing shows that it runs")
    if any(current < floor for current, floor in floors):
        raise DataError(f"point {name}: a current below {I_MIN * 1e6:g} uA times its code over "
                        f"{CODE_FIT} (the zero-current state, or a failed operating point)")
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


def model_current(params, k, vdd, temp, vo, code=CODE_FIT):
    """The model's output k current at (vdd, temp degC, vo) and its code,
    running: the equation of model/tahgm.va (for tests and for reading; the
    comparison itself runs the compiled model)."""
    k0 = params["t0"] + KELVIN
    core = (params["i0"] * (1 + params["av"] * (vdd - params["vdd0"]))
            * (((temp + KELVIN) / k0) ** (params["at"] * k0)))
    ratio = code / CODE_FIT
    return ratio * (core + params[f"g{k}"] * (vo - V_OUT)) * math.tanh(vo / params["vk"])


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
    for name, point in (("p0", p0), ("pv", pv), ("pt", pt), ("pc", pc), ("pd", pd)):
        if codes(point) != [CODE_FIT] * 4:
            raise DataError(f"{path}: point {name} has codes {codes(point)}, the fit takes "
                            f"every output at code {CODE_FIT}")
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
        "ipin": max(p0["ipin"], 0.0),
    }
    for k in range(1, 5):
        params[f"g{k}"] = conductance(p0["vo"], p0[f"i{k}"], pc["vo"], pc[f"i{k}"])
    params["sw"], params["kf"] = noise_density(*noise) if noise else (0.0, 0.0)
    return params


def model_card(params, name="tahgm_m"):
    """The .model line of the fitted parameters, for the model's N element."""
    order = ("i0", "vdd0", "t0", "av", "at", "g1", "g2", "g3", "g4", "vo0", "vk",
             "sw", "kf", "iq", "ipd", "ipin")
    body = " ".join(f"{key}={params[key]:.9g}" for key in order)
    return f".model {name} tahgm {body}\n"


def output_error(mo, tr, k):
    """Output k's error in %: against the transistors' own current, or at
    code 0 against one step, the transistors' reference-leg current over 4."""
    code = int(tr[CODES[OUTPUTS.index(k)]])
    if code:
        return abs(mo[k] - tr[k]) / tr[k] * 100
    if tr["i0"] < I_MIN:
        raise DataError(f"output {k} at code 0: no reference-leg current to count it against")
    return abs(mo[k] - tr[k]) / (tr["i0"] / CODE_FIT) * 100


def worst_error(model_points, tr_points, checks):
    """(err_pct, point, output): the worst output error (output_error) in %
    over the check points and the four outputs. Every check point must be in
    both tables at the same codes, and every transistor output that is on
    above 0.5 uA a code step."""
    worst = (-1.0, "", "")
    for name in checks:
        tr = running(need(tr_points, name, "transistor points"), name)
        mo = need(model_points, name, "model points")
        if codes(mo) != codes(tr):
            raise DataError(f"point {name}: the model ran codes {codes(mo)}, "
                            f"the transistors {codes(tr)}")
        for k in OUTPUTS:
            err = output_error(mo, tr, k)
            if err > worst[0]:
                worst = (err, name, k)
    if worst[0] < 0:
        raise DataError("no check points")
    return worst
