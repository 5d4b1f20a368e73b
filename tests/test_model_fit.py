"""tools/model_fit.py and tools/model_bench.py: the model's fit and its comparison.

Known answers: points made from the model's own equation with chosen
parameters, which the fit must give back; the compiled model/tahgm.va
against the same equation, its code pins among its inputs; the bench's
points, its code pins' levels and its wiring of the top.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import model_bench, model_fit, route_caps  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

KNOWN = {"i0": 10e-6, "vdd0": 1.62, "t0": -40.0, "av": 4e-3, "at": 2.9e-3,
         "g1": 4e-9, "g2": 5e-9, "g3": 6e-9, "g4": 7e-9, "vo0": 1.0, "vk": 0.1}


def point(name, vdd, temp, vo, pd=0.0, params=KNOWN, isup=40e-6, ratio=(1, 1, 1, 1),
          codes=(4, 4, 4, 4), ipin=0.6e-6):
    """A points-table row of the model's equation (the cascode knee removed,
    so that the fit's arithmetic is exact)."""
    row = {"point": name, "vdd": vdd, "temp": temp, "vo": vo, "pd": pd, "isup": isup, "ipin": ipin}
    row.update(zip(model_fit.CODES, codes))
    k0 = params["t0"] + model_fit.KELVIN
    row["i0"] = (params["i0"] * (1 + params["av"] * (vdd - params["vdd0"]))
                 * ((temp + model_fit.KELVIN) / k0) ** (params["at"] * k0))
    for k in range(1, 5):
        row[f"i{k}"] = (model_fit.model_current(params, k, vdd, temp, vo, codes[k - 1])
                        / math.tanh(vo / params["vk"]) * ratio[k - 1])
    if pd:
        row.update(i0=1e-12, i1=1e-12, i2=1e-12, i3=1e-12, i4=1e-12, isup=5e-10, ipin=3e-12)
    return row


def fit_rows(params=KNOWN):
    v0, t0 = params["vdd0"], params["t0"]
    return [point("p0", v0, t0, 1.0, params=params), point("pv", v0 + 0.05, t0, 1.0, params=params),
            point("pt", v0, t0 + 10, 1.0, params=params),
            point("pc", v0, t0, model_fit.V_COMPLIANCE, params=params),
            point("pd", v0, t0, 1.0, pd=v0, params=params)]


def table(tmp_path, rows, name="points.dat"):
    path = tmp_path / name
    model_fit.write_points(path, rows)
    return path


# ---- coefficients ---------------------------------------------------------

def test_supply_coefficient_recovers_a_known_line():
    print("a line of slope 0.4 %/V from 1.62 V gives aV = 4e-3 /V")
    i1 = 10e-6 * (1 + 4e-3 * 0.05)
    assert model_fit.supply_coefficient(1.62, 10e-6, 1.67, i1) == pytest.approx(4e-3, rel=1e-9)


def test_supply_coefficient_swapped_points_keep_the_sign():
    print("the same rising line read downwards is still rising; a falling one is negative")
    i1 = 10e-6 * (1 + 4e-3 * 0.05)
    assert model_fit.supply_coefficient(1.67, i1, 1.62, 10e-6) == pytest.approx(4e-3, rel=1e-3)
    assert model_fit.supply_coefficient(1.62, 10e-6, 1.67, 10e-6 * (1 - 4e-3 * 0.05)) < 0
    assert model_fit.supply_coefficient(1.67, 10e-6 * (1 - 4e-3 * 0.05), 1.62, 10e-6) < 0


def test_temperature_coefficient_recovers_a_power_law():
    print("I ~ T^0.7 at 233.15 K gives aT = 0.7/233.15 /K, from either side")
    for t1 in (-30.0, -50.0):
        i1 = 10e-6 * ((t1 + 273.15) / 233.15) ** 0.7
        assert model_fit.temperature_coefficient(-40, 10e-6, t1, i1) == pytest.approx(0.7 / 233.15, rel=1e-9)


def test_temperature_coefficient_sign_and_factor():
    print("a current falling with temperature gives a negative aT; twice the exponent, twice aT")
    fall = model_fit.temperature_coefficient(27, 10e-6, 37, 10e-6 * (310.15 / 300.15) ** -0.5)
    assert fall == pytest.approx(-0.5 / 300.15, rel=1e-9)
    one = model_fit.temperature_coefficient(27, 10e-6, 37, 10e-6 * (310.15 / 300.15) ** 0.5)
    two = model_fit.temperature_coefficient(27, 10e-6, 37, 10e-6 * (310.15 / 300.15) ** 1.0)
    assert two == pytest.approx(2 * one, rel=1e-9)


def test_conductance_of_a_known_slope():
    print("1.5 nA more at 0.3 V higher output: 5 nS; the other way round, the same")
    assert model_fit.conductance(1.0, 10e-6, 1.3, 10e-6 + 1.5e-9) == pytest.approx(5e-9, rel=1e-6)
    assert model_fit.conductance(1.3, 10e-6 + 1.5e-9, 1.0, 10e-6) == pytest.approx(5e-9, rel=1e-6)


def test_coefficients_refuse_degenerate_points():
    print("equal supplies, temperatures or output voltages cannot give a slope")
    with pytest.raises(DataError):
        model_fit.supply_coefficient(1.8, 10e-6, 1.8, 10e-6)
    with pytest.raises(DataError):
        model_fit.temperature_coefficient(27, 10e-6, 27, 10e-6)
    with pytest.raises(DataError):
        model_fit.conductance(1.0, 10e-6, 1.0, 10e-6)


# ---- noise ----------------------------------------------------------------

def known_noise(sw, kf, f1=1e3, f_lo=1e3, f_hi=10e6):
    return f1, sw + kf / f1, sw * (f_hi - f_lo) + kf * math.log(f_hi / f_lo)


def test_noise_density_recovers_white_and_flicker():
    print("Sw = 5e-24 A^2/Hz and Kf = 2e-18 A^2 come back from S(1 kHz) and the band power")
    sw, kf = model_fit.noise_density(*known_noise(5e-24, 2e-18))
    assert sw == pytest.approx(5e-24, rel=1e-9)
    assert kf == pytest.approx(2e-18, rel=1e-9)


def test_noise_density_factor_two():
    print("four times the power in both parts: four times each part")
    sw, kf = model_fit.noise_density(*known_noise(2e-23, 8e-18))
    assert (sw, kf) == (pytest.approx(2e-23, rel=1e-9), pytest.approx(8e-18, rel=1e-9))


def test_noise_density_drops_a_negative_part():
    print("a density at 1 kHz below the band's white level: no flicker part, all white")
    f1, _, power = known_noise(1e-23, 0)
    sw, kf = model_fit.noise_density(f1, 0.5e-23, power)
    assert kf == 0 and sw == pytest.approx(power / (10e6 - 1e3))
    print("a band power below the 1 kHz density's flicker: no white part")
    sw, kf = model_fit.noise_density(1e3, 1e-20, 1e-20 * 1e3 * 0.5)
    assert sw == 0 and kf > 0


def test_noise_density_refuses_bad_input():
    print("zero band power, zero density or a reversed band fail")
    with pytest.raises(DataError):
        model_fit.noise_density(1e3, 1e-21, 0.0)
    with pytest.raises(DataError):
        model_fit.noise_density(1e3, 0.0, 1e-16)
    with pytest.raises(DataError):
        model_fit.noise_density(1e3, 1e-21, 1e-16, f_lo=10e6, f_hi=1e3)


def test_density_at_interpolates_a_power_law():
    print("S ~ 1/f between the rows: S(2 kHz) of 1e-20 at 1 kHz is 5e-21")
    assert model_fit.density_at([1e3, 1e4], [1e-20, 1e-21], 2e3) == pytest.approx(5e-21, rel=1e-9)
    with pytest.raises(DataError):
        model_fit.density_at([1e3, 1e4], [1e-20, 1e-21], 2e4)
    with pytest.raises(DataError):
        model_fit.density_at([1e4, 1e3], [1e-20, 1e-21], 2e3)


# ---- the fit --------------------------------------------------------------

def test_fit_recovers_known_parameters(tmp_path):
    print("points of a known model at ss_cold corner values give its parameters back")
    points = model_fit.read_points(table(tmp_path, fit_rows()))
    params = model_fit.fit(points, 1.62, -40.0, noise=known_noise(5e-24, 2e-18))
    for key in ("i0", "av", "at", "g1", "g2", "g3", "g4"):
        assert params[key] == pytest.approx(KNOWN[key], rel=1e-6), key
    assert params["iq"] == pytest.approx(40e-6) and params["ipd"] == pytest.approx(5e-10)
    assert params["ipin"] == pytest.approx(0.6e-6)
    assert params["sw"] == pytest.approx(5e-24, rel=1e-6)
    card = model_fit.model_card(params)
    assert card.startswith(".model tahgm_m tahgm i0=1e-05 ") and " kf=2e-18" in card
    assert " ipin=6e-07" in card and " r1=" not in card


def test_fit_takes_i0_from_the_reference_leg_not_the_outputs(tmp_path):
    print("an output 10 % high does not move I0; the comparison then shows 10 %")
    rows = fit_rows()
    rows[0] = point("p0", 1.62, -40.0, 1.0, ratio=(1, 1.1, 1, 1))
    params = model_fit.fit(model_fit.read_points(table(tmp_path, rows)), 1.62, -40.0)
    assert params["i0"] == pytest.approx(KNOWN["i0"], rel=1e-9)
    tr = model_fit.read_points(table(tmp_path, [point("t125", 1.62, 125.0, 1.0, ratio=(1, 1.1, 1, 1))], "tr.dat"))
    mo = model_fit.read_points(table(tmp_path, [point("t125", 1.62, 125.0, 1.0)], "mo.dat"))
    err, where, output = model_fit.worst_error(mo, tr, ["t125"])
    assert (where, output) == ("t125", "i2")
    assert err == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-6)


def test_fit_refuses_a_fit_point_at_another_code(tmp_path):
    print("the fit takes every output at code 4: pc with output 3 at code 5 fails")
    rows = fit_rows()
    rows[3] = point("pc", 1.62, -40.0, model_fit.V_COMPLIANCE, codes=(4, 4, 5, 4))
    with pytest.raises(DataError, match="code 4"):
        model_fit.fit(model_fit.read_points(table(tmp_path, rows)), 1.62, -40.0)


def test_fit_refuses_missing_and_dead_points(tmp_path):
    print("no p0, an output at zero current, or p0 away from the corner: fail")
    rows = fit_rows()
    with pytest.raises(DataError, match="no point p0"):
        model_fit.fit(model_fit.read_points(table(tmp_path, rows[1:])), 1.62, -40.0)
    dead = [dict(r) for r in rows]
    dead[2]["i3"] = 1e-9
    with pytest.raises(DataError, match="zero-current"):
        model_fit.fit(model_fit.read_points(table(tmp_path, dead)), 1.62, -40.0)
    with pytest.raises(DataError, match="corner"):
        model_fit.fit(model_fit.read_points(table(tmp_path, rows)), 1.8, -40.0)


def test_worst_error_picks_the_worst_in_either_order(tmp_path):
    print("errors of 1 % at v1.98 and 2 % at o0.45 give 2 % at o0.45, whichever comes first")
    tr_rows = [point("v1.98", 1.98, -40, 1.0), point("o0.45", 1.62, -40, 0.45)]
    mo_rows = [dict(r) for r in tr_rows]
    mo_rows[0]["i4"] *= 1.01
    mo_rows[1]["i1"] *= 0.98
    for order in (slice(None), slice(None, None, -1)):
        tr = model_fit.read_points(table(tmp_path, tr_rows[order], "tr.dat"))
        mo = model_fit.read_points(table(tmp_path, mo_rows[order], "mo.dat"))
        err, where, output = model_fit.worst_error(mo, tr, [r["point"] for r in tr_rows[order]])
        assert (round(err, 9), where, output) == (2.0, "o0.45", "i1")


# ---- the codes ----------------------------------------------------------------

def test_model_current_goes_with_the_code():
    print("code 1 sinks a quarter of code 4, code 7 seven quarters, code 0 nothing; g scales too")
    four = model_fit.model_current(KNOWN, 2, 1.62, -40.0, 1.3)
    assert four == pytest.approx((10e-6 + 5e-9 * 0.3) * math.tanh(13), rel=1e-12)
    assert model_fit.model_current(KNOWN, 2, 1.62, -40.0, 1.3, code=1) == pytest.approx(four / 4, rel=1e-12)
    assert model_fit.model_current(KNOWN, 2, 1.62, -40.0, 1.3, code=7) == pytest.approx(four * 7 / 4, rel=1e-12)
    assert model_fit.model_current(KNOWN, 2, 1.62, -40.0, 1.3, code=0) == 0
    low = model_fit.model_current(KNOWN, 3, 1.62, -40.0, 0.7, code=6)
    assert low == pytest.approx(1.5 * (10e-6 - 6e-9 * 0.3) * math.tanh(7), rel=1e-12)


def test_worst_error_compares_output_by_output_at_the_codes(tmp_path):
    print("output 3 0.5 % high at code 7 (k1375) and 1 % low at code 1 (k7513): 1 % at k7513, i3, "
          "in either order of the points")
    tr_rows = [point("k1375", 1.62, -40, 1.0, codes=(1, 3, 7, 5)),
               point("k7513", 1.62, -40, 1.0, codes=(7, 5, 1, 3))]
    mo_rows = [dict(r) for r in tr_rows]
    mo_rows[0]["i3"] *= 1.005
    mo_rows[1]["i3"] *= 0.99
    for order in (slice(None), slice(None, None, -1)):
        tr = model_fit.read_points(table(tmp_path, tr_rows[order], "tr.dat"))
        mo = model_fit.read_points(table(tmp_path, mo_rows[order], "mo.dat"))
        err, where, output = model_fit.worst_error(mo, tr, [r["point"] for r in tr_rows[order]])
        assert (round(err, 9), where, output) == (1.0, "k7513", "i3")
    print("the rows' code 1 sinks a quarter of the 10 uA reference")
    assert tr_rows[0]["i1"] == pytest.approx(2.5e-6, rel=1e-9)


def test_a_code0_output_is_counted_against_one_step(tmp_path):
    print("code 0: 5 nA of leakage that the model leaves out is 5 nA / (10 uA / 4) = 0.2 %")
    tr_row = point("k2067", 1.62, -40, 1.0, codes=(2, 0, 6, 7))
    assert tr_row["i2"] == 0 and tr_row["i0"] == pytest.approx(10e-6)
    tr_row["i2"] = 5e-9
    mo_row = dict(tr_row, i2=0.0)
    tr = model_fit.read_points(table(tmp_path, [tr_row], "tr.dat"))
    mo = model_fit.read_points(table(tmp_path, [mo_row], "mo.dat"))
    assert model_fit.output_error(mo["k2067"], tr["k2067"], "i2") == pytest.approx(0.2, rel=1e-9)
    assert model_fit.worst_error(mo, tr, ["k2067"]) == (pytest.approx(0.2, rel=1e-9), "k2067", "i2")
    print("a model that sinks at code 0 what code 1 would: 100 %, the worst against 1 % elsewhere, "
          "in either order")
    mo_row = dict(tr_row, i2=5e-9 + 2.5e-6)
    other_tr = point("k1375", 1.62, -40, 1.0, codes=(1, 3, 7, 5))
    other_mo = dict(other_tr, i4=other_tr["i4"] * 1.01)
    for trs, mos in (([tr_row, other_tr], [mo_row, other_mo]), ([other_tr, tr_row], [other_mo, mo_row])):
        tr = model_fit.read_points(table(tmp_path, trs, "tr.dat"))
        mo = model_fit.read_points(table(tmp_path, mos, "mo.dat"))
        err, where, output = model_fit.worst_error(mo, tr, ["k2067", "k1375"])
        assert (round(err, 6), where, output) == (100.0, "k2067", "i2")
    print("a code-0 output with no reference-leg current to count it against fails")
    with pytest.raises(DataError, match="code 0"):
        model_fit.output_error(mo["k2067"], dict(tr["k2067"], i0=0.0), "i2")


def test_worst_error_refuses_points_at_other_codes(tmp_path):
    print("the model ran codes 1, 3, 7, 5 where the transistors ran 1, 3, 5, 7: fail")
    tr = model_fit.read_points(table(tmp_path, [point("k1375", 1.62, -40, 1.0, codes=(1, 3, 5, 7))], "tr.dat"))
    mo = model_fit.read_points(table(tmp_path, [point("k1375", 1.62, -40, 1.0, codes=(1, 3, 7, 5))], "mo.dat"))
    with pytest.raises(DataError, match="codes"):
        model_fit.worst_error(mo, tr, ["k1375"])


def test_running_floor_goes_with_the_code():
    print("code 1 at 1 uA runs (floor 0.5 uA); code 4 at 1 uA does not; code 0 at 0 A is not asked")
    row = point("k", 1.62, -40, 1.0, codes=(1, 0, 4, 7))
    assert model_fit.running(dict(row, i1=1e-6), "k")
    with pytest.raises(DataError, match="zero-current"):
        model_fit.running(dict(row, i3=1e-6), "k")
    with pytest.raises(DataError, match="zero-current"):
        model_fit.running(dict(row, i1=0.4e-6), "k")
    print("the reference leg below 2 uA fails; no reference and every output at code 0: nothing runs")
    with pytest.raises(DataError, match="zero-current"):
        model_fit.running(dict(row, i0=1e-6), "k")
    dark = point("k", 1.62, -40, 1.0, codes=(0, 0, 0, 0))
    with pytest.raises(DataError, match="nothing shows"):
        model_fit.running(dict(dark, i0=0.0), "k")


def test_read_points_refuses_codes_out_of_range(tmp_path):
    print("a code of 8, of -1 or of 2.5 fails; 0 and 7 read")
    good = point("k", 1.62, -40, 1.0, codes=(0, 7, 3, 1))
    assert model_fit.codes(model_fit.read_points(table(tmp_path, [good]))["k"]) == [0, 7, 3, 1]
    for bad in (8, -1, 2.5):
        with pytest.raises(DataError, match="whole number"):
            model_fit.read_points(table(tmp_path, [dict(good, c3=bad)]))


def test_worst_error_needs_every_check_point(tmp_path):
    print("a check point missing from the model's table fails")
    tr = model_fit.read_points(table(tmp_path, [point("t125", 1.62, 125, 1.0)], "tr.dat"))
    mo = model_fit.read_points(table(tmp_path, [point("t-40", 1.62, -40, 1.0)], "mo.dat"))
    with pytest.raises(DataError, match="no point t125"):
        model_fit.worst_error(mo, tr, ["t125"])


def test_read_points_refuses_missing_and_garbled_tables(tmp_path):
    print("no file, a wrong header, a short row, a word for a number, a point twice: fail")
    with pytest.raises(DataError, match="cannot read"):
        model_fit.read_points(tmp_path / "none.dat")
    good = table(tmp_path, fit_rows()).read_text().splitlines()
    cases = {"header": ["point vdd temp"] + good[1:],
             "old": [good[0].replace(" c1 c2 c3 c4", "")] + [" ".join(l.split()[:5] + l.split()[9:])
                                                             for l in good[1:]],
             "short": good[:2] + [" ".join(good[2].split()[:-1])],
             "word": good[:2] + [good[2].replace(good[2].split()[3], "abc", 1)],
             "twice": good[:2] + [good[1]]}
    for name, lines in cases.items():
        (tmp_path / f"{name}.dat").write_text("\n".join(lines) + "\n")
        with pytest.raises(DataError):
            model_fit.read_points(tmp_path / f"{name}.dat")


# ---- the bench's points and wiring ---------------------------------------

CODE_POINTS = {"k1375", "k3751", "k7513", "k5137", "k2067"}


def test_points_reach_the_other_ends():
    print("tt checks both supply ends and both temperature ends; ss only the far ones")
    fit, checks = model_bench.points_for(1.8, 27.0)
    assert {c[0] for c in checks} == {"v1.62", "v1.98", "t-40", "t125", "o0.45", "o1.62"} | CODE_POINTS
    fit, checks = model_bench.points_for(1.62, -40.0)
    assert {c[0] for c in checks} == {"v1.98", "t125", "o0.45", "o1.62"} | CODE_POINTS
    named = {p[0]: p for p in fit}
    assert named["pv"][1] == pytest.approx(1.67) and named["pt"][2] == -30.0
    fit, checks = model_bench.points_for(1.98, 125.0)
    named = {p[0]: p for p in fit}
    assert named["pv"][1] == pytest.approx(1.93) and named["pt"][2] == 115.0
    assert not {p[0] for p in fit} & {c[0] for c in checks}


def test_points_fit_at_code_4_and_check_the_other_codes():
    print("every fit point has the four outputs at code 4; the code checks give each output 1, 3, 5 "
          "and 7, and 0, 2 and 6 appear, at the corner's supply and temperature")
    fit, checks = model_bench.points_for(1.62, -40.0)
    assert all(p.codes == (4, 4, 4, 4) for p in fit)
    coded = [c for c in checks if c.codes != (4, 4, 4, 4)]
    assert {c.name for c in coded} == CODE_POINTS
    assert all((c.vdd, c.temp, c.vo, c.pd) == (1.62, -40.0, 1.0, 0.0) for c in coded)
    for k in range(4):
        assert {1, 3, 5, 7} <= {c.codes[k] for c in coded}, k
    assert {0, 2, 6} <= {code for c in coded for code in c.codes}
    assert all(c.name == "k" + "".join(map(str, c.codes)) for c in coded)


def test_code_levels_put_bit_0_on_pin_0():
    print("codes 1, 6, 7, 0 at 1.62 V: c1_0 high only; c2_1 and c2_2; all of output 3; none of output 4")
    levels = model_bench.code_levels((1, 6, 7, 0), 1.62)
    high = {pin for pin, volts in levels.items() if volts == 1.62}
    assert high == {"c1_0", "c2_1", "c2_2", "c3_0", "c3_1", "c3_2"}
    assert len(levels) == 12 and all(levels[pin] == 0.0 for pin in levels if pin not in high)
    print("code 4 is c_2 alone, not c_0 (the bits' order)")
    assert [pin for pin, volts in model_bench.code_levels((4, 0, 0, 0), 1.8).items() if volts] == ["c1_2"]
    for bad in ((8, 4, 4, 4), (4, 4, 4), (4, 4, 4, -1)):
        with pytest.raises(DataError):
            model_bench.code_levels(bad, 1.8)


def test_control_drives_the_code_pins_at_the_point_supply():
    print("a point at 1.98 V with codes 1, 3, 7, 5 sets c1_0 to 1.98 V and c1_1 to 0 V before its op")
    point = model_bench.Point("k1375", 1.98, 27.0, 1.0, 0.0, (1, 3, 7, 5))
    lines = model_bench.control([point], "tr", "i(v.xdut.vi0)").splitlines()
    assert "alter vc1_0 dc=1.98" in lines and "alter vc1_1 dc=0" in lines
    assert "alter vc3_2 dc=1.98" in lines and "alter vc4_1 dc=0" in lines
    assert lines.index("alter vc4_2 dc=1.98") < lines.index("op")
    assert "wrdata tr_k1375.dat i0 i1 i2 i3 i4 isup ipin" in lines


def test_instance_wires_every_pin_in_the_top_order():
    print("the instance line: vss on 0, the code pins after ready, c1_0 first and c4_2 last")
    fields = model_bench.instance("n1", "tahgm_m").split()
    assert fields[:10] == ["n1", "vdd", "0", "pd", "iout1", "iout2", "iout3", "iout4", "ready", "c1_0"]
    assert fields[-2:] == ["c4_2", "tahgm_m"] and len(fields) == 22


def test_probe_wiring_puts_one_ammeter_in_the_reference_leg(tmp_path):
    print("the top's core drives iref_core; vi0 joins it to the mirror's iref")
    text = model_bench.probe_wiring(ROOT / "ip" / "tahgm.spice")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt tahgm_probe vdd vss pd")
    core = [line for line in lines if line.split()[-1] == "tahgm_core"]
    assert len(core) == 1 and "iref_core" in core[0].split() and "iref" not in core[0].split()
    assert "vi0 iref_core iref dc 0" in lines
    print("the ports, continued on + lines, are the bench's; the mirror's instance is one line")
    assert lines[0].split()[2:] == list(model_bench.PINS)
    mirror = [line for line in lines if line.split()[-1] == "tahgm_mirror"]
    assert len(mirror) == 1 and mirror[0].split()[-13:-1] == list(model_bench.PINS[8:])
    assert not any(line.startswith("+") for line in lines)
    print("the routes' capacitance reaches the code pins too, in route_caps.py's port order")
    routes = [line.split() for line in lines if line.split()[-1] == "tahgm_routes"]
    assert len(routes) == 1 and routes[0][1:-1] == list(route_caps.ROUTE_PORTS)
    print("a top with two cores or none, or with two code pins swapped, fails")
    top = (ROOT / "ip" / "tahgm.spice").read_text()
    core_line = next(line for line in top.splitlines() if line.split()[-1:] == ["tahgm_core"])
    swapped = top.replace("+ c1_0 c1_1 c1_2", "+ c1_1 c1_0 c1_2", 1)
    assert swapped != top
    for name, body in (("two", top.replace(core_line, core_line + "\n" + core_line)),
                       ("none", top.replace(core_line, "")), ("swapped", swapped)):
        (tmp_path / f"{name}.spice").write_text(body)
        with pytest.raises(DataError):
            model_bench.probe_wiring(tmp_path / f"{name}.spice")


# ---- the compiled model reads like its equation --------------------------

def test_compiled_model_matches_its_equation(tmp_path):
    print("OpenVAF's model/tahgm.va in ngspice against model_current at 1.98 V, 125 C, outputs at "
          "0.45, 1.0, 1.62 and 1.3 V and codes 4, 1, 6 and 3, the pins at 0.55 and 0.45 of the supply")
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed for this test"
    osdi = tmp_path / "tahgm.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "tahgm.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    params = dict(KNOWN, sw=0.0, kf=0.0, iq=40e-6, ipd=1e-9, ipin=0.6e-6)
    codes = (4, 1, 6, 3)
    hi, lo = 0.55 * 1.98, 0.45 * 1.98
    # c4_2 is left to the model's own pull-down: a floating pin reads 0, so output 4 is at code 3
    pins = [f"v{pin} {pin} 0 dc {hi if volts else lo:g}"
            for pin, volts in model_bench.code_levels(codes, 1.0).items() if pin != "c4_2"]
    deck = tmp_path / "m.sp"
    deck.write_text("\n".join([
        "* model against its equation",
        "vsup vdd 0 dc 1.98", "vpd pd 0 dc 0",
        "v1 iout1 0 dc 0.45", "v2 iout2 0 dc 1.0", "v3 iout3 0 dc 1.62", "v4 iout4 0 dc 1.3", *pins,
        "rr ready 0 1meg", model_bench.instance("n1", "tahgm_m"),
        model_fit.model_card(params), ".temp 125", ".control", f"pre_osdi {osdi}", "op",
        'echo "currents $&i(v1) $&i(v2) $&i(v3) $&i(v4) $&i(vsup) $&v(ready)"',
        'echo "pins $&i(vc1_2) $&i(vc1_1) $&v(c4_2)"',
        f"alter vc1_0 dc={0.5 * 1.98:g}", "op", 'echo "half $&i(v1)"',
        "alter vpd dc=1.98", "op", 'echo "off $&i(v1) $&v(ready) $&i(vc1_2)"', ".endc", ".end"]))
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout

    def echoed(tag):
        return [float(x) for x in next(line for line in out.splitlines() if line.startswith(tag)).split()[1:]]

    on = echoed("currents")
    for k, vo in zip(range(1, 5), (0.45, 1.0, 1.62, 1.3)):
        expect = model_fit.model_current(params, k, 1.98, 125.0, vo, codes[k - 1])
        assert -on[k - 1] == pytest.approx(expect, rel=1e-4), k
    core = model_fit.model_current(dict(params, g1=0), 1, 1.98, 125.0, 1e3) / params["i0"]
    assert -on[4] == pytest.approx(1e-9 + (40e-6 - 1e-9) * core, rel=1e-4)
    assert on[5] > 1.9
    print("a pin above the knee draws ipin scaled as the core's current, at 0.55 and at 0.45 of the "
          "supply alike; the floating pin sits at 0 V")
    high, low, floating = echoed("pins")
    assert -high == pytest.approx(0.6e-6 * (1e-9 + (40e-6 - 1e-9) * core) / 40e-6, rel=1e-4)
    assert low == pytest.approx(high, rel=1e-6) and abs(floating) < 1e-3
    print("c1_0 at exactly half the supply: half a bit, output 1 at code 4.5")
    half = echoed("half")[0]
    assert -half == pytest.approx(model_fit.model_current(params, 1, 1.98, 125.0, 0.45, 4.5), rel=1e-4)
    print("pd high: the outputs and ready are off, a high pin draws ipin*ipd/iq")
    off = echoed("off")
    assert abs(off[0]) < 1e-9 and off[1] < 0.1
    assert -off[2] == pytest.approx(0.6e-6 * 1e-9 / 40e-6, rel=1e-3)
