"""The model bench: fit the Verilog-A model at one corner, then compare it
with the transistors at points the fit did not use (bench `model`).

    python3 tools/model_bench.py        run by signoff, once a corner

signoff sets SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models, .temp and
vdd), SIGNOFF_NETLIST (the five blocks, the drawn ones extracted),
SIGNOFF_VDD and SIGNOFF_TEMP. In SIGNOFF_DIR this writes and runs:

    tahgm.osdi       model/tahgm.va compiled by OpenVAF for this run
    transistors.sp   the whole circuit, wired as ip/tahgm.spice with one
                     0 V ammeter between the core's iref and the mirror's
                     reference (the reference leg's current, I0), at the
                     fit points and the check points, then .noise; each
                     code pin driven by its own source, at the point's
                     supply (bit 1) or 0 V (bit 0)
    tr_points.dat    its currents (tools/model_fit.py's points table)
    noise2.dat       output 2's current-noise density (model_noise2.dat: the model's)
    tahgm_model.sp   the fitted .model card
    model.sp         the compiled model alone at the same points
    model_points.dat its currents

Fit points, at the corner's supply VDD0 and temperature T0 unless said,
every output at code 4: p0 (outputs at 1.0 V), pv (VDD0 +- 50 mV, towards
1.8 V), pt (T0 +- 10 C, towards 27 C), pc (outputs at 1.3 V), pd
(power-down). Check points: at code 4, the other end(s) of the supply range
1.62-1.98 V and of the temperature range -40..125 C, and the outputs at
0.45 V and at 1.62 V; at VDD0, T0 and 1.0 V, the codes the fit did not use
(CODE_CHECKS): 1, 3, 5 and 7 in a Latin square, so that each output takes
each of them once, and one point with 2, 0, 6 and 7. Prints err_pct (the
worst output-current error over the check points and the four outputs,
output by output; an output at code 0 counted against one code step, the
transistors' reference-leg current over 4: tools/model_fit.py) and the
fitted parameters. A failed simulation, a missing point or an output at the
zero-current state exits 1 with nothing on stdout.
"""

import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import model_fit, noise_int, wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

SUPPLY_ENDS = (1.62, 1.98)
TEMP_ENDS = (-40.0, 125.0)
DV = 0.05                 # V, the neighbouring supply of the fit
DT = 10.0                 # C, the neighbouring temperature of the fit
NOISE_F = 1e3             # Hz, the density that the flicker part meets
# the outputs' codes at the check points of the codes: 1, 3, 5, 7 in a Latin square
# (each output at each once, so a bit read wrong on any output shows), then the
# even codes and the off output
CODE_CHECKS = ((1, 3, 7, 5), (3, 7, 5, 1), (7, 5, 1, 3), (5, 1, 3, 7), (2, 0, 6, 7))
# the top's ports, in its order: the bench wires every deck's IP by this list
PINS = ("vdd", "vss", "pd", "iout1", "iout2", "iout3", "iout4", "ready",
        *(f"c{k}_{j}" for k in range(1, 5) for j in range(3)))
IPIN_SOURCE = "vc1_2"     # the code pin whose driver's current is ipin (high at code 4)

Point = namedtuple("Point", "name vdd temp vo pd codes")

SOURCES = """\
vsup vs 0 dc {vdd} ac 1
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
cw1 iout1 0 0.5p
cw2 iout2 0 0.5p
cw3 iout3 0 0.5p
cw4 iout4 0 0.5p
h2 n2 0 v2 1
""" + "".join(f"vc{k}_{j} c{k}_{j} 0 dc 0\n" for k in range(1, 5) for j in range(3))

READY_LOAD = """\
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def joined(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def probe_wiring(top_path):
    """The top's .subckt tahgm, renamed tahgm_probe, with a 0 V ammeter vi0
    from the core's iref port to the net that the mirror and filter read,
    and the routes between the blocks (tahgm_routes, benches/route_caps.inc).
    The top's ports must be PINS, in that order."""
    text = "\n".join(joined(Path(top_path).read_text()))
    match = re.search(r"^\.subckt\s+tahgm\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise DataError(f"{top_path}: no .subckt tahgm ... .ends")
    ports = match.group(1).split()
    if tuple(ports) != PINS:
        raise DataError(f"{top_path}: the top's ports are {' '.join(ports)}, "
                        f"the bench wires {' '.join(PINS)}")
    body = [line for line in match.group(2).splitlines() if line.strip()]
    cores = [i for i, line in enumerate(body) if line.split()[-1] == "tahgm_core"]
    if len(cores) != 1:
        raise DataError(f"{top_path}: {len(cores)} instances of tahgm_core, expected one")
    fields = body[cores[0]].split()
    if fields[1:-1].count("iref") != 1:
        raise DataError(f"{top_path}: the core instance has no single iref net")
    fields[fields.index("iref", 1)] = "iref_core"
    body[cores[0]] = " ".join(fields)
    body.append("vi0 iref_core iref dc 0")
    body.append("xroutes vdd vss pd vpg vpc vng vnc iref icas vngf std isense1 isense2 ready "
                "iout1 iout2 iout3 iout4 " + " ".join(PINS[8:]) + " tahgm_routes")
    return "\n".join([f".subckt tahgm_probe {' '.join(ports)}"] + body + [".ends tahgm_probe"]) + "\n"


def instance(name, subckt):
    """The IP's instance line, every port on the bench's net of the same name but vss on 0."""
    return " ".join([name] + ["0" if pin == "vss" else pin for pin in PINS] + [subckt])


def points_for(vdd0, t0):
    """(fit points, check points) as Points (name, vdd, temp, vo, pd, codes)."""
    dv = DV if vdd0 < 1.8 - 1e-9 else -DV
    dt = DT if t0 <= 27 else -DT
    fit_codes = (model_fit.CODE_FIT,) * 4
    fit = [Point("p0", vdd0, t0, 1.0, 0.0, fit_codes),
           Point("pv", round(vdd0 + dv, 6), t0, 1.0, 0.0, fit_codes),
           Point("pt", vdd0, t0 + dt, 1.0, 0.0, fit_codes),
           Point("pc", vdd0, t0, model_fit.V_COMPLIANCE, 0.0, fit_codes),
           Point("pd", vdd0, t0, 1.0, vdd0, fit_codes)]
    checks = [Point(f"v{v:g}", v, t0, 1.0, 0.0, fit_codes) for v in SUPPLY_ENDS if abs(v - vdd0) > 0.01]
    checks += [Point(f"t{t:g}", vdd0, t, 1.0, 0.0, fit_codes) for t in TEMP_ENDS if abs(t - t0) > 1]
    checks += [Point("o0.45", vdd0, t0, 0.45, 0.0, fit_codes), Point("o1.62", vdd0, t0, 1.62, 0.0, fit_codes)]
    checks += [Point("k" + "".join(map(str, c)), vdd0, t0, 1.0, 0.0, c) for c in CODE_CHECKS]
    return fit, checks


def code_levels(codes, vdd):
    """{pin: volts} of the twelve code pins: bit j of output k's code at vdd or 0 V."""
    if len(codes) != 4 or any(c not in range(8) for c in codes):
        raise DataError(f"codes {codes}: four whole numbers from 0 to 7 needed")
    return {f"c{k}_{j}": (vdd if (code >> j) & 1 else 0.0)
            for k, code in enumerate(codes, start=1) for j in range(3)}


def control(points, prefix, i0_probe, osdi=None, noise="noise2.dat"):
    """The .control block: one operating point a point, each written to
    PREFIX_POINT.dat (currents sinking into the IP positive; ipin the current
    that code pin c1_2's driver supplies)."""
    # optran: fewer, larger gmin steps and a 30 us transient operating point as
    # the solver's last resort (design notes, note 38)
    lines = [".control", "set num_threads=1", "optran 1 1 1 10n 30u 0", "set wr_singlescale",
             "set wr_vecnames"]
    if osdi:
        lines.append(f"pre_osdi {osdi}")
    for name, vdd, temp, vo, pd, codes in points:
        lines += ["destroy all", f"option temp={temp:g}", f"alter vsup dc={vdd:g}",
                  f"alter vpd dc={pd:g}"]
        lines += [f"alter v{k} dc={vo:g}" for k in range(1, 5)]
        lines += [f"alter v{pin} dc={level:g}" for pin, level in code_levels(codes, vdd).items()]
        lines += ["op", f"let i0 = {i0_probe}", "let isup = -i(vsup)", f"let ipin = -i({IPIN_SOURCE})"]
        lines += [f"let i{k} = -i(v{k})" for k in range(1, 5)]
        lines.append(f"wrdata {prefix}_{name}.dat {' '.join(model_fit.MEASURED)}")
        if name == "p0":
            lines += ["noise v(n2) vsup dec 20 100 10meg", "setplot previous",
                      "let onoise = onoise_spectrum", f"wrdata {noise} onoise"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(run, deck, prefix, text, points):
    """Run one deck in ngspice; its points as rows of the points table."""
    for old in run.glob(f"{prefix}_*.dat"):
        old.unlink()
    (run / deck).write_text(text)
    log(f"ngspice {deck} ({len(points)} operating points)")
    done = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True)
    (run / (deck[:-3] + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DataError(f"{deck}: ngspice exit {done.returncode}")
    rows = []
    for name, vdd, temp, vo, pd, codes in points:
        table = wrdata.read_table(run / f"{prefix}_{name}.dat", model_fit.MEASURED)
        row = wrdata.single_row(table, f"{prefix}_{name}.dat", model_fit.MEASURED)
        rows.append(dict(zip(model_fit.MEASURED, row), point=name, vdd=vdd, temp=temp,
                         vo=vo, pd=pd, **dict(zip(model_fit.CODES, codes))))
    return rows


def spectrum(run, name):
    """(table, power over 1 kHz-10 MHz in A^2) of a current-noise table that .noise wrote."""
    table = wrdata.read_table(run / name, ("frequency", "onoise"))
    noise_int.check_spectrum(table["frequency"], table["onoise"], name)
    return table, noise_int.band_power(table["frequency"], table["onoise"])


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd0 = float(os.environ["SIGNOFF_VDD"])
        t0 = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        print(f"model: signoff's environment is incomplete ({err})", file=sys.stderr)
        return 1
    try:
        osdi = run / "tahgm.osdi"
        done = subprocess.run(["openvaf", str(ROOT / "model" / "tahgm.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not osdi.exists():
            raise DataError(f"openvaf failed: {done.stdout}{done.stderr}")
        log(f"compiled model/tahgm.va into {osdi}")
        fit_points, checks = points_for(vdd0, t0)
        every = fit_points + checks

        deck = ["* tahgm model bench: the transistors at the fit and check points",
                f".include {header}", f".include {netlist}",
                f".include {ROOT / 'benches' / 'route_caps.inc'}", probe_wiring(ROOT / "ip" / "tahgm.spice"),
                instance("xdut", "tahgm_probe"), SOURCES, READY_LOAD,
                f".include {ROOT / 'benches' / 'running_state.inc'}",
                control(every, "tr", "i(v.xdut.vi0)")]
        tr_rows = run_deck(run, "transistors.sp", "tr", "\n".join(deck), every)
        model_fit.write_points(run / "tr_points.dat", tr_rows)
        tr = model_fit.read_points(run / "tr_points.dat")

        table, tr_power = spectrum(run, "noise2.dat")
        noise = (NOISE_F, model_fit.density_at(table["frequency"], table["onoise"] ** 2, NOISE_F), tr_power)
        params = model_fit.fit(tr, vdd0, t0, noise=noise, path="tr_points.dat")
        card = model_fit.model_card(params)
        (run / "tahgm_model.sp").write_text(card)
        log("fitted " + card.strip())

        deck = ["* tahgm model bench: the compiled model at the fit and check points",
                instance("n1", "tahgm_m"), card, SOURCES,
                "rrdy ready 0 1meg", f".param vdd={vdd0:g}", control(every, "model", "0", osdi=osdi, noise="model_noise2.dat")]
        mo_rows = run_deck(run, "model.sp", "model", "\n".join(deck), every)
        model_fit.write_points(run / "model_points.dat", mo_rows)
        mo = model_fit.read_points(run / "model_points.dat")

        err, where, output = model_fit.worst_error(mo, tr, [c.name for c in checks])
        band = [math.sqrt(power) * 1e9 for power in (tr_power, spectrum(run, "model_noise2.dat")[1])]
        code = int(tr[where][model_fit.CODES[model_fit.OUTPUTS.index(output)]])
        log(f"worst error {err:.3g} % at {where}, {output} (code {code})")
    except DataError as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    print(f"err_pct = {err:.6g}")
    print(f"i0_ua = {params['i0'] * 1e6:.6g}")
    print(f"av_pct_per_v = {params['av'] * 100:.6g}")
    print(f"at_ppm_per_k = {params['at'] * 1e6:.6g}")
    for k in range(1, 5):
        print(f"gout_ns = {params[f'g{k}'] * 1e9:.6g}")
    print(f"white_pa_rthz = {math.sqrt(params['sw']) * 1e12:.6g}")
    print(f"flicker_pa_rthz_1hz = {math.sqrt(params['kf']) * 1e12:.6g}")
    print(f"tr_noise_na = {band[0]:.6g}")
    print(f"model_noise_na = {band[1]:.6g}")
    print(f"iq_ua = {params['iq'] * 1e6:.6g}")
    print(f"ipd_na = {params['ipd'] * 1e9:.6g}")
    print(f"ipin_ua = {params['ipin'] * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
