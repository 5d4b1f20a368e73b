"""tools/startup_timing.py: start-up and restart timing (benches `startup`, `restart`).

Synthetic run folders in ngspice's wrdata layout on irregular time grids
(fixed seed) with the ramp and edge corners as samples, as ngspice puts its
breakpoints. Outputs settle as F * (1 - exp(-(t - ts) / tau)), so the last
instant outside +-1 % is ts + tau * ln(100). The committed run folders in
cases/ (startup_good, startup_hang, startup_chatter, startup_ready_follows)
are the same waveforms on a coarse 0.1 us grid.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import startup_timing as st  # noqa: E402
from tools.wrdata import DataError  # noqa: E402
from wrtable import printed_figures, run_tool, write_table  # noqa: E402

CASES = ROOT / "tests" / "cases"
LN100 = math.log(100)
F = 10e-6             # A, the nominal output
OP4 = (F,) * 4


def grid(t_end, breaks=(), dt=10e-9, seed=1):
    """Irregular time points 0.5..1.5 dt apart, with the breakpoints added."""
    steps = dt * (0.5 + np.random.default_rng(seed).random(int(t_end / dt * 1.1) + 2))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.union1d(t[t < t_end], [*breaks, t_end])


def settle(t, ts, tau, final=F):
    """Zero before ts, then an exponential approach to final."""
    return np.where(t > ts, final * (1 - np.exp(-np.clip(t - ts, 0, None) / tau)), 0.0)


def step(t, t_on, v, edge=1e-9):
    """A 0 -> v step starting at t_on with a linear edge."""
    return v * np.clip((t - t_on) / edge, 0, 1)


GATES = ("vpg", "vng")


def write_startup(folder, t, vsrc, outs, ready, op=OP4, gates=None):
    """gates: {name: array} of gate-line columns after ready; by default vpg
    and vng at 0 V until the supply ramps, then following it."""
    if gates is None:
        gates = {name: 0.4 * vsrc for name in GATES}
    write_table(folder / "startup.dat", ("time", "vsrc", "i1", "i2", "i3", "i4", "ready", *gates),
                [t, vsrc, *outs, ready, *gates.values()])
    write_table(folder / "startup_op.dat", ("v-sweep", "i1", "i2", "i3", "i4"),
                [[0.0], *[[i] for i in op]])
    return folder


def startup_case(folder, ramp=1e-6, vdd=1.8, delay=0.0, after=1e-6, taus=(0.5e-6,) * 4,
                 finals=OP4, op=OP4, ready_on=(4.5e-6,), ready_off=(), run=20e-6,
                 outs=None, dt=10e-9, gates=None):
    """Supply ramp after `delay`; outputs start `after` t0; ready edges after t0.

    ready_on / ready_off: instants after t0 where ready rises / falls.
    gates: {name: function of (t, vsrc)} for the gate-line columns (default
    in write_startup).
    """
    t0 = delay + ramp * min(1.62 / vdd, 1.0)
    edges = [t0 + x for x in (*ready_on, *ready_off)]
    t = grid(t0 + run, (delay, delay + ramp, *edges, *(e + 1e-9 for e in edges)), dt=dt)
    vsrc = np.clip((t - delay) / ramp, 0, 1) * vdd
    if outs is None:
        outs = [settle(t, t0 + after, tau, fin) for tau, fin in zip(taus, finals)]
    else:
        outs = [np.full_like(t, x) for x in outs]
    ready = np.zeros_like(t)
    for x in ready_on:
        ready += step(t, t0 + x, vdd)
    for x in ready_off:
        ready -= step(t, t0 + x, vdd)
    if gates is not None:
        gates = {name: f(t, vsrc) for name, f in gates.items()}
    write_startup(folder, t, vsrc, outs, ready, op, gates)
    return t0


def run_cli(*args, env_dir=None):
    return run_tool("startup_timing.py", *args, env_dir=env_dir)


figures = printed_figures


def startup(folder):
    return dict(st.measure_startup(str(folder)))


# ---- start-up: known answers ---------------------------------------------------

def test_exponential_settling_known_answer(tmp_path):
    startup_case(tmp_path)
    fig = figures(run_cli("startup", tmp_path))
    assert [name for name, _ in fig] == ["t_out_us", "t_ready_us", "ready_ramp"]
    assert fig[2][1] == 0.0
    assert fig[0][1] == pytest.approx(1 + 0.5 * LN100, rel=0.02)
    assert fig[1][1] == pytest.approx(4.5, rel=0.02)
    assert fig[0][1] == pytest.approx(1 + 0.5 * LN100, rel=1e-3)


@pytest.mark.parametrize("ramp, vdd, t0_expected", [
    (1e-6, 1.62, 1e-6), (1e-6, 1.98, 1e-6 * 1.62 / 1.98),
    (100e-6, 1.62, 100e-6), (100e-6, 1.98, 100e-6 * 1.62 / 1.98)])
@pytest.mark.parametrize("delay", [0.0, 0.3e-6])
def test_t0_from_the_source_ramp(tmp_path, ramp, vdd, t0_expected, delay):
    startup_case(tmp_path, ramp=ramp, vdd=vdd, delay=delay, dt=20e-9)
    tab = np.loadtxt(tmp_path / "startup.dat", skiprows=1)
    t0, v, start = st.ramp_t0(tab[:, 0], tab[:, 1])
    assert tab[start, 0] == pytest.approx(delay, abs=1e-15)
    assert v == pytest.approx(vdd, abs=1e-9)
    assert t0 == pytest.approx(delay + t0_expected, rel=1e-7)
    fig = startup(tmp_path)
    assert fig["t_out_us"] == pytest.approx(1 + 0.5 * LN100, rel=0.02)
    assert fig["t_ready_us"] == pytest.approx(4.5, rel=0.02)


def test_supply_below_1v62_is_a_bench_error(tmp_path):
    startup_case(tmp_path, vdd=1.6199)
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and "below 1.62" in result.stderr
    assert result.stdout == ""


def test_supply_not_ramping_from_zero_is_a_bench_error(tmp_path):
    startup_case(tmp_path)
    tab = np.loadtxt(tmp_path / "startup.dat", skiprows=1)
    tab[:, 1] = np.maximum(tab[:, 1], 0.1)
    write_startup(tmp_path, tab[:, 0], tab[:, 1], tab[:, 2:6].T, tab[:, 6])
    with pytest.raises(DataError, match="does not ramp from 0 V"):
        st.measure_startup(str(tmp_path))


@pytest.mark.parametrize("taus", [(0.3e-6, 0.6e-6, 0.3e-6, 0.3e-6),
                                  (0.6e-6, 0.3e-6, 0.3e-6, 0.3e-6),
                                  (0.3e-6, 0.3e-6, 0.3e-6, 0.6e-6)])
def test_later_output_is_picked(tmp_path, taus):
    startup_case(tmp_path, taus=taus, ready_on=(5e-6,))
    assert startup(tmp_path)["t_out_us"] == pytest.approx(1 + 0.6 * LN100, rel=0.01)


@pytest.mark.parametrize("finals", [(10e-6, 21e-6, 10e-6, 10e-6), (21e-6, 10e-6, 10e-6, 10e-6)])
def test_later_output_is_picked_with_unequal_finals(tmp_path, finals):
    taus = (0.3e-6, 0.6e-6) if finals[0] < finals[1] else (0.6e-6, 0.3e-6)
    startup_case(tmp_path, taus=(*taus, 0.2e-6, 0.2e-6), finals=finals, op=finals,
                 ready_on=(5e-6,))
    assert startup(tmp_path)["t_out_us"] == pytest.approx(1 + 0.6 * LN100, rel=0.01)


def test_crossing_is_interpolated_between_samples(tmp_path):
    """Chosen rule: the +-1 % band crossing and the vdd/2 crossing of ready are
    linearly interpolated between the samples either side (not the next sample)."""
    vdd, t0 = 1.8, 0.9e-6
    t = np.concatenate([[0.0, 1e-6], 1e-6 * np.arange(1.9, 6.0, 1.0),
                        1e-6 * (6.0 + 0.1 * np.arange(61))])
    vsrc = np.clip(t / 1e-6, 0, 1) * vdd
    out = np.where(np.arange(len(t)) >= 3, F, 0.0)     # 0 at 1.9 us, F at 2.9 us
    ready = np.where(np.arange(len(t)) >= 6, vdd, 0.0)  # low at 4.9 us, high at 5.9 us
    write_startup(tmp_path, t, vsrc, [out] * 4, ready)
    fig = startup(tmp_path)
    assert fig["t_out_us"] == pytest.approx(2.9 - 0.01 - t0 * 1e6, abs=1e-9)
    assert fig["t_ready_us"] == pytest.approx(5.4 - t0 * 1e6, abs=1e-9)


def test_settled_before_t0_gives_zero(tmp_path):
    """Slow ramp: outputs settle at 1.45 V and ready rises before the supply passes 1.62 V."""
    t0 = startup_case(tmp_path, ramp=100e-6, vdd=1.98, after=-30e-6, ready_on=(-10e-6,),
                      dt=20e-9)
    assert t0 == pytest.approx(100e-6 * 1.62 / 1.98)
    fig = figures(run_cli("startup", tmp_path))
    assert fig == [("t_out_us", 0.0), ("t_ready_us", 0.0), ("ready_ramp", 0.0)]


# ---- start-up: failing circuits ------------------------------------------------

@pytest.mark.parametrize("outs, op", [
    ((0.0,) * 4, OP4),                     # hung at zero
    ((1e-6,) * 4, OP4),                    # stuck at 1 uA
    ((1e-6,) * 4, (1e-6,) * 4),            # at 1 uA where the op says so too: below 2 uA
    ((F, F, F, 0.0), OP4),                 # one output dead
])
def test_hung_start_up_fails(tmp_path, outs, op):
    startup_case(tmp_path, outs=outs, op=op, ready_on=())
    # at their operating point throughout (outs2), no sample is judged: 999
    ramp = 999 if outs == op else 0.0
    assert figures(run_cli("startup", tmp_path)) == [("t_out_us", 999), ("t_ready_us", 999),
                                                     ("ready_ramp", ramp)]


def test_hung_start_up_fails_even_with_ready_high(tmp_path):
    startup_case(tmp_path, outs=(0.0,) * 4, ready_on=(1e-6,))
    assert startup(tmp_path) == {"t_out_us": 999, "t_ready_us": 999, "ready_ramp": 1.0}


def test_starved_core_fails(tmp_path):
    """Settles flat at 8 uA while the operating point says 21 uA."""
    startup_case(tmp_path, finals=(8e-6,) * 4, op=(21e-6,) * 4)
    assert startup(tmp_path) == {"t_out_us": 999, "t_ready_us": 999, "ready_ramp": 1.0}


@pytest.mark.parametrize("ratio, passes", [(1.005, True), (0.995, True),
                                           (1.015, False), (0.985, False)])
def test_final_against_operating_point(tmp_path, ratio, passes):
    startup_case(tmp_path, op=(F, F * ratio, F, F))
    fig = startup(tmp_path)
    assert (fig["t_out_us"] < 999) == passes
    assert (fig["t_ready_us"] < 999) == passes


def test_not_flat_at_the_end_fails(tmp_path):
    startup_case(tmp_path)
    tab = np.loadtxt(tmp_path / "startup.dat", skiprows=1)
    tab[:, 3] *= 1 + 0.005 * np.sin(2 * np.pi * tab[:, 0] / 0.2e-6)   # +-0.5 % ripple on i2
    write_startup(tmp_path, tab[:, 0], tab[:, 1], tab[:, 2:6].T, tab[:, 6])
    assert startup(tmp_path) == {"t_out_us": 999, "t_ready_us": 999, "ready_ramp": 0.0}


def test_chattering_ready_high_while_output_low_fails(tmp_path):
    """ready pulses high at t0 + 1.7 us, when the outputs are at 75 %; ends high."""
    startup_case(tmp_path, ready_on=(1.7e-6, 4.5e-6), ready_off=(1.8e-6,))
    fig = startup(tmp_path)
    assert fig["t_out_us"] == pytest.approx(1 + 0.5 * LN100, rel=0.01)
    assert fig["t_ready_us"] == 999


def test_chattering_ready_after_settling_takes_last_rising_edge(tmp_path):
    startup_case(tmp_path, ready_on=(3.6e-6, 4.5e-6), ready_off=(4.0e-6,))
    assert startup(tmp_path)["t_ready_us"] == pytest.approx(4.5, rel=1e-3)


def test_ready_falling_at_the_end_fails(tmp_path):
    """A swapped edge: ready rises once the outputs settle, then falls and stays low."""
    startup_case(tmp_path, ready_on=(4.5e-6,), ready_off=(15e-6,))
    fig = startup(tmp_path)
    assert fig["t_out_us"] == pytest.approx(1 + 0.5 * LN100, rel=0.01)
    assert fig["t_ready_us"] == 999


def test_inverted_ready_fails(tmp_path):
    """ready high from the start and falling once the outputs settle."""
    startup_case(tmp_path, ready_on=(-0.9e-6,), ready_off=(4.5e-6,))
    assert startup(tmp_path)["t_ready_us"] == 999


def test_ready_below_half_supply_is_low(tmp_path):
    startup_case(tmp_path, ready_on=())
    tab = np.loadtxt(tmp_path / "startup.dat", skiprows=1)
    tab[:, 6] = 0.89                      # just under vdd / 2 = 0.9 V
    write_startup(tmp_path, tab[:, 0], tab[:, 1], tab[:, 2:6].T, tab[:, 6])
    assert startup(tmp_path)["t_ready_us"] == 999


# ---- start-up: ready held low through the supply ramp (review table, R24) ------

def ramp_ready(folder, shape, **kw):
    """startup_case with shape(t, vsrc) added to ready (ready_on default kept)."""
    startup_case(folder, **kw)
    tab = np.loadtxt(folder / "startup.dat", skiprows=1)
    t, vsrc = tab[:, 0], tab[:, 1]
    write_startup(folder, t, vsrc, tab[:, 2:6].T, tab[:, 6] + shape(t, vsrc),
                  gates={name: tab[:, 7 + k] for k, name in enumerate(GATES)})


def test_ready_ramp_known_answer_against_the_instantaneous_supply(tmp_path):
    """ready = 0.3 * vsrc while 0.4 <= vsrc <= 0.9 V (half the final 1.8 V):
    0.3 of the instantaneous supply, which against the final supply would read
    0.15; ready = vsrc below 0.4 V is not judged."""
    ramp_ready(tmp_path, lambda t, v: np.where(v < 0.4, v, np.where(v <= 0.9, 0.3 * v, 0.0)))
    fig = startup(tmp_path)
    assert fig["ready_ramp"] == pytest.approx(0.3, rel=1e-6)
    assert fig["t_ready_us"] == pytest.approx(4.5, rel=0.02)


def bump(t_mid, ratio, width=0.05e-6):
    """ready = ratio * vsrc within width of t_mid, 0 elsewhere."""
    return lambda t, v: np.where(np.abs(t - t_mid) <= width, ratio * v, 0.0)


@pytest.mark.parametrize("first, second", [(0.25, 0.6), (0.6, 0.25)])
def test_ready_ramp_takes_the_larger_of_two_peaks_in_either_order(tmp_path, first, second):
    a, b = bump(0.5e-6, first), bump(0.8e-6, second)
    ramp_ready(tmp_path, lambda t, v: a(t, v) + b(t, v))
    assert startup(tmp_path)["ready_ramp"] == pytest.approx(0.6, rel=1e-6)


def test_ready_ramp_ignores_ready_once_the_outputs_are_right(tmp_path):
    """ready = vsrc from t0 + 4.5 us (outputs within 1 %): not judged; a bump
    of 0.1 during the ramp is the figure."""
    ramp_ready(tmp_path, bump(0.5e-6, 0.1))
    assert startup(tmp_path)["ready_ramp"] == pytest.approx(0.1, rel=1e-6)


def test_ready_ramp_of_a_run_whose_outputs_never_settle(tmp_path):
    """Outputs hung at 0: every sample from 0.4 V on is judged, ready at 0.7
    of the supply after the ramp is the figure."""
    ramp_ready(tmp_path, lambda t, v: np.where(t > 2e-6, 0.7 * v, 0.0), outs=(0.0,) * 4,
               ready_on=())
    fig = startup(tmp_path)
    assert fig["ready_ramp"] == pytest.approx(0.7, rel=1e-6)
    assert fig["t_out_us"] == 999


def test_ready_ramp_with_no_judged_sample_fails(tmp_path):
    """Outputs at their operating point from the start: nothing to judge, so
    a failing value, not 0."""
    startup_case(tmp_path, outs=OP4)
    result = run_cli("startup", tmp_path)
    assert figures(result)[2] == ("ready_ramp", 999)
    assert "ready_ramp cannot be judged and prints 999" in result.stderr


def test_ready_ramp_garbled_ready_value_fails(tmp_path):
    startup_case(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[6] = "nan"
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and "startup.dat:31:" in result.stderr
    assert result.stdout == ""


def test_case_ready_follows_the_supply():
    """The committed case of R24: ready at 0.61 of the supply during the ramp,
    below vdd / 2 throughout, so t_ready_us passes and ready_ramp does not."""
    result = run_cli("startup", CASES / "startup_ready_follows")
    fig = figures(result)
    assert fig[1] == ("t_ready_us", pytest.approx(4.5, rel=0.02))
    assert fig[2] == ("ready_ramp", pytest.approx(0.61, rel=1e-6))


# ---- start-up: the run must start from the zero-current state (review table, R17)

def charged(level, until=None):
    """A gate line at `level` volts, from t = 0 to `until` (to the end if None)."""
    return lambda t, vsrc: np.where(t <= (np.inf if until is None else until), level, 0.0)


@pytest.mark.parametrize("level", [0.71, -0.05, 0.02])
def test_charged_gate_line_is_refused(tmp_path, level):
    startup_case(tmp_path, delay=0.1e-6, gates={"vpg": charged(0.0), "vng": charged(level)})
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert f"vng is at {level:.4g} V at sample 1, before the supply ramps" in result.stderr


@pytest.mark.parametrize("level", [0.005, -0.005])
def test_gate_line_within_10_mv_passes(tmp_path, level):
    startup_case(tmp_path, delay=0.1e-6, gates={"vpg": charged(level), "vng": charged(0.0)})
    assert startup(tmp_path)["t_out_us"] == pytest.approx(1 + 0.5 * LN100, rel=0.02)


def test_gate_line_charged_just_before_the_ramp_is_refused(tmp_path):
    startup_case(tmp_path, delay=0.3e-6,
                 gates={"vpg": lambda t, v: np.where((t > 0.2e-6) & (t <= 0.3e-6), 0.3, 0.0)})
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and "vpg is at 0.3 V at sample" in result.stderr


def test_gate_line_rising_after_the_ramp_starts_passes(tmp_path):
    startup_case(tmp_path, delay=0.3e-6, gates={"vpg": lambda t, v: 0.7 * v / 1.8})
    assert startup(tmp_path)["t_ready_us"] == pytest.approx(4.5, rel=0.02)


def test_no_gate_line_column_fails(tmp_path):
    startup_case(tmp_path, gates={})
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and "no gate-line column after ready" in result.stderr


# ---- start-up: committed cases -------------------------------------------------

def test_case_good():
    result = run_cli("startup", CASES / "startup_good")
    fig = figures(result)
    assert fig[0] == ("t_out_us", pytest.approx(1 + 0.5 * LN100, rel=0.02))
    assert fig[1] == ("t_ready_us", pytest.approx(4.5, rel=0.02))
    assert fig[2] == ("ready_ramp", 0.0)
    assert "startup_timing: the source's ramp to 1.8 V passes 1.62 V at t0 = 0.9 us" \
        in result.stderr.splitlines()


@pytest.mark.parametrize("case, expected, why", [
    ("startup_hang", [("t_out_us", 999), ("t_ready_us", 999), ("ready_ramp", 0.0)],
     "output 1 ends at 0 uA, below 2 uA: t_out_us and t_ready_us print 999"),
    ("startup_chatter", [("t_out_us", pytest.approx(1 + 0.5 * LN100, rel=0.02)),
                         ("t_ready_us", 999), ("ready_ramp", 1.0)],
     "ready is high while an output is outside +-1 %: t_ready_us prints 999"),
])
def test_case_fails(case, expected, why):
    result = run_cli("startup", CASES / case)
    assert figures(result) == expected
    assert f"startup_timing: window from 0.9 us: {why}" in result.stderr.splitlines()


def test_case_charged_start_is_refused():
    result = run_cli("startup", CASES / "startup_charged")
    assert result.returncode != 0 and result.stdout == ""
    assert "vng is at 0.71 V at sample 1, before the supply ramps" in result.stderr


# ---- start-up: bad data --------------------------------------------------------

@pytest.mark.parametrize("name", ["startup.dat", "startup_op.dat"])
def test_missing_file_fails(tmp_path, name):
    startup_case(tmp_path)
    (tmp_path / name).unlink()
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and name in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, column", [("startup.dat", "ready"), ("startup.dat", "vsrc"),
                                          ("startup.dat", "i3"), ("startup_op.dat", "i2")])
def test_missing_column_fails(tmp_path, name, column):
    startup_case(tmp_path)
    path = tmp_path / name
    text = path.read_text().split("\n", 1)
    path.write_text(text[0].replace(f" {column} ", " other ") + "\n" + text[1])
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and f"no column '{column}'" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("bad", ["1.0e-06 1.8 garbage 0 0 0 0", "1.0e-06 1.8 0 0",
                                 "1.0e-06 1.8 nan 0 0 0 0"])
def test_garbled_line_fails(tmp_path, bad):
    startup_case(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[50] = bad
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("startup", tmp_path)
    assert result.returncode != 0 and "startup.dat:51:" in result.stderr
    assert result.stdout == ""


def test_time_running_backwards_fails(tmp_path):
    startup_case(tmp_path)
    path = tmp_path / "startup.dat"
    lines = path.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    path.write_text("\n".join(lines) + "\n")
    assert run_cli("startup", tmp_path).returncode != 0


@pytest.mark.parametrize("args", [(), ("startup",), ("ramp", "."), ("startup", ".", "x")])
def test_bad_command_line_fails(args):
    result = run_cli(*args)
    assert result.returncode != 0 and result.stdout == ""


def test_run_folder_from_environment(tmp_path):
    startup_case(tmp_path)
    assert run_cli("startup", env_dir=tmp_path).stdout == run_cli("startup", tmp_path).stdout


# ---- restart -------------------------------------------------------------------

def restart_case(folder, vdd=1.62, tau=(0.6e-6, 0.2e-6), after=(0.5e-6, 0.3e-6),
                 ready_after=(4.0e-6, 2.0e-6), pulse=20e-6, run=40e-6, revive=True,
                 ready_drops=True, pulses=1):
    """pd falls at 1 us; a 20 ns pd pulse at `pulse` (and more if asked); release.

    The outputs collapse 2 ns after pd starts to rise; ready falls 3 ns after.
    Returns the release instants (vpd through half its swing).
    """
    rise = [pulse + 10e-6 * n for n in range(pulses)]
    fall = [1e-6] + [r + 21e-9 for r in rise]
    marks = [x + d for x in (*rise, *fall) for d in (0, 1e-9, 2e-9, 3e-9, 4e-9)]
    releases = [x + 0.5e-9 for x in fall]
    marks += [r + a for r, a in zip(releases, after)]
    marks += [r + a for r, a in zip(releases, ready_after)]
    t = grid(run, marks, dt=10e-9, seed=2)
    vpd = vdd - sum(step(t, x, vdd) for x in fall) + sum(step(t, x, vdd) for x in rise)
    outs, ready = np.zeros((4, len(t))), np.zeros(len(t))
    ends = rise + [run + 1]
    for n, (r, t_end) in enumerate(zip(releases, ends)):
        if n > 0 and not revive:
            break
        inside = (t >= r) & (t < t_end + 2e-9)
        outs[:, inside] = settle(t[inside], r + after[n], tau[n])
        ready[(t >= r + ready_after[n]) & (t < t_end + 3e-9)] = vdd
    if not ready_drops:
        ready[t >= releases[0] + ready_after[0]] = vdd
    write_table(folder / "restart.dat",
                ("time", "vdd", "vpd", "i1", "i2", "i3", "i4", "ready"),
                [t, np.full_like(t, vdd - 30e-6), vpd, *outs, ready])
    write_table(folder / "restart_op.dat", ("v-sweep", "i1", "i2", "i3", "i4"),
                [[0.0], *[[F]] * 4])
    return releases


def test_restart_two_releases_in_order(tmp_path):
    releases = restart_case(tmp_path)
    assert releases[0] == pytest.approx(1.0005e-6)
    fig = figures(run_cli("restart", tmp_path))
    assert [name for name, _ in fig] == ["t_out_us", "t_ready_us"] * 2
    values = [v for _, v in fig]
    assert values[0] == pytest.approx(0.5 + 0.6 * LN100, rel=0.01)
    assert values[1] == pytest.approx(4.0, rel=0.01)
    assert values[2] == pytest.approx(0.3 + 0.2 * LN100, rel=0.01)
    assert values[3] == pytest.approx(2.0, rel=0.01)


def test_restart_windows_end_where_pd_starts_to_rise(tmp_path):
    restart_case(tmp_path)
    tab = np.loadtxt(tmp_path / "restart.dat", skiprows=1)
    windows = st.release_windows(tab[:, 0], tab[:, 2], 1.62)
    assert windows == [(pytest.approx(1.0005e-6), pytest.approx(20e-6)),
                       (pytest.approx(20.0215e-6), pytest.approx(40e-6))]


def test_restart_more_releases_all_printed(tmp_path):
    restart_case(tmp_path, pulses=2, tau=(0.6e-6, 0.2e-6, 0.2e-6),
                 after=(0.5e-6, 0.3e-6, 0.3e-6), ready_after=(4e-6, 2e-6, 2e-6))
    fig = figures(run_cli("restart", tmp_path))
    assert len(fig) == 6


def test_restart_hang_after_glitch_fails_that_window(tmp_path):
    restart_case(tmp_path, revive=False)
    values = [v for _, v in figures(run_cli("restart", tmp_path))]
    assert values[0] == pytest.approx(0.5 + 0.6 * LN100, rel=0.01)
    assert values[1] == pytest.approx(4.0, rel=0.01)
    assert values[2:] == [999, 999]


def test_restart_ready_held_through_glitch_fails(tmp_path):
    """The pd pulse kills the core but ready stays high: it was high while outputs were off."""
    restart_case(tmp_path, ready_drops=False)
    values = [v for _, v in figures(run_cli("restart", tmp_path))]
    assert values[1] == pytest.approx(4.0, rel=0.01)
    assert values[2] == pytest.approx(0.3 + 0.2 * LN100, rel=0.01)
    assert values[3] == 999


def test_restart_fewer_than_two_releases_fails(tmp_path):
    restart_case(tmp_path, pulses=0)
    result = run_cli("restart", tmp_path)
    assert result.returncode != 0 and "1 pd release" in result.stderr
    assert result.stdout == ""


def test_restart_pd_never_moves_fails(tmp_path):
    restart_case(tmp_path)
    tab = np.loadtxt(tmp_path / "restart.dat", skiprows=1)
    tab[:, 2] = 0.0
    write_table(tmp_path / "restart.dat",
                ("time", "vdd", "vpd", "i1", "i2", "i3", "i4", "ready"), tab.T)
    assert run_cli("restart", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["restart.dat", "restart_op.dat"])
def test_restart_missing_file_fails(tmp_path, name):
    restart_case(tmp_path)
    (tmp_path / name).unlink()
    result = run_cli("restart", tmp_path)
    assert result.returncode != 0 and name in result.stderr


@pytest.mark.parametrize("column", ["vpd", "vdd", "i4", "ready"])
def test_restart_missing_column_fails(tmp_path, column):
    restart_case(tmp_path)
    path = tmp_path / "restart.dat"
    text = path.read_text().split("\n", 1)
    path.write_text(text[0].replace(f" {column} ", " other ") + "\n" + text[1])
    result = run_cli("restart", tmp_path)
    assert result.returncode != 0 and f"no column '{column}'" in result.stderr


def test_restart_garbled_line_fails(tmp_path):
    restart_case(tmp_path)
    path = tmp_path / "restart.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30] + "#" + lines[100][31:]
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("restart", tmp_path)
    assert result.returncode != 0 and "restart.dat:101:" in result.stderr
    assert result.stdout == ""


# ---- brown-out -------------------------------------------------------------------

def brownout_case(folder, vdd=1.8, dips=((1.1, 9e-6), (1.25, 3e-6)), edge=1e-6,
                  tau=(0.4e-6, 0.2e-6), after=(0.2e-6, 0.1e-6), ready_after=(2.5e-6, 1.5e-6),
                  ready_drops=True, revive=True, settle_run=12e-6):
    """The source falls from vdd to each dip level in `edge`, holds, rises back in
    `edge`, and stays at vdd for `settle_run`. The outputs are 0 from the start
    of each fall and settle `after` the recovery's t0; ready falls with the
    fall's start and rises `ready_after` t0. Returns the t0 of each recovery."""
    knots_t, knots_v, t0s = [0.0, 2e-6], [vdd, vdd], []
    for level, hold in dips:
        t_fall = knots_t[-1]
        knots_t += [t_fall + edge, t_fall + edge + hold, t_fall + 2 * edge + hold]
        knots_v += [level, level, vdd]
        t0s.append(t_fall + edge + hold + edge * (1.62 - level) / (vdd - level))
        knots_t.append(knots_t[-1] + settle_run)
        knots_v.append(vdd)
    falls = knots_t[1:-1:4]
    marks = [*knots_t, *(x + 0.1e-6 for x in falls), *t0s, *(x + a for x, a in zip(t0s, after)),
             *(x + a for x, a in zip(t0s, ready_after))]
    t = grid(knots_t[-1], marks, dt=10e-9, seed=3)
    vsrc = np.interp(t, knots_t, knots_v)
    outs, ready = np.full((4, len(t)), F), np.full(len(t), vdd)
    for n, (t_fall, t0) in enumerate(zip(falls, t0s)):
        later = t >= t_fall + 0.1e-6
        outs[:, later] = 0.0 if revive or n == 0 else outs[:, later]
        if ready_drops:
            ready[later] = 0.0
        if revive or n == 0:
            on = t >= t0 + after[n]
            outs[:, on] = settle(t[on], t0 + after[n], tau[n])
        if ready_drops:
            ready[t >= t0 + ready_after[n]] = vdd
    if not revive:
        outs[:, t >= falls[1] + 0.1e-6] = 0.0
    write_table(folder / "brownout.dat", ("time", "vsrc", "i1", "i2", "i3", "i4", "ready"),
                [t, vsrc, *outs, ready])
    write_table(folder / "brownout_op.dat", ("v-sweep", "i1", "i2", "i3", "i4"),
                [[0.0], *[[F]] * 4])
    return t0s


def test_brownout_two_recoveries_known_answer(tmp_path):
    t0s = brownout_case(tmp_path)
    assert t0s[0] == pytest.approx(2e-6 + 1e-6 + 9e-6 + 1e-6 * 0.52 / 0.7)
    fig = figures(run_cli("brownout", tmp_path))
    assert [name for name, _ in fig] == ["t_out_us", "t_ready_us"] * 2
    values = [v for _, v in fig]
    assert values[0] == pytest.approx(0.2 + 0.4 * LN100, rel=0.01)
    assert values[1] == pytest.approx(2.5, rel=0.01)
    assert values[2] == pytest.approx(0.1 + 0.2 * LN100, rel=0.01)
    assert values[3] == pytest.approx(1.5, rel=0.01)


def test_brownout_t0_from_the_source_at_the_range_ends(tmp_path):
    """A supply of exactly 1.62 V is passed only at the top of its rise."""
    t0s = brownout_case(tmp_path, vdd=1.62)
    tab = np.loadtxt(tmp_path / "brownout.dat", skiprows=1)
    windows, vdd = st.dip_windows(tab[:, 0], tab[:, 1])
    assert vdd == pytest.approx(1.62)
    assert [w[0] for w in windows] == [pytest.approx(x, abs=1e-12) for x in t0s]
    assert t0s[0] == pytest.approx(13e-6)
    assert windows[0][1] == pytest.approx(25e-6)


def test_brownout_ready_held_through_dip_fails(tmp_path):
    """Ready never drops: it is high while the outputs recover, which fails."""
    brownout_case(tmp_path, ready_drops=False)
    values = [v for _, v in figures(run_cli("brownout", tmp_path))]
    assert values[0] == pytest.approx(0.2 + 0.4 * LN100, rel=0.01)
    assert values[1] == 999 and values[3] == 999


def test_brownout_ready_early_fails_only_that_window(tmp_path):
    """Ready back 0.5 us after t0 of the second dip, outputs settle at ~1.0 us."""
    brownout_case(tmp_path, ready_after=(2.5e-6, 0.5e-6))
    values = [v for _, v in figures(run_cli("brownout", tmp_path))]
    assert values[1] == pytest.approx(2.5, rel=0.01)
    assert values[3] == 999


def test_brownout_hang_after_second_dip_fails(tmp_path):
    brownout_case(tmp_path, revive=False)
    values = [v for _, v in figures(run_cli("brownout", tmp_path))]
    assert values[0] == pytest.approx(0.2 + 0.4 * LN100, rel=0.01)
    assert values[2:] == [999, 999]


def test_brownout_dip_above_1v62_fails(tmp_path):
    brownout_case(tmp_path, dips=((1.1, 9e-6), (1.7, 3e-6)))
    result = run_cli("brownout", tmp_path)
    assert result.returncode != 0 and "not below 1.62" in result.stderr
    assert result.stdout == ""


def test_brownout_no_dip_fails(tmp_path):
    brownout_case(tmp_path)
    tab = np.loadtxt(tmp_path / "brownout.dat", skiprows=1)
    tab[:, 1] = 1.8
    write_table(tmp_path / "brownout.dat", ("time", "vsrc", "i1", "i2", "i3", "i4", "ready"), tab.T)
    result = run_cli("brownout", tmp_path)
    assert result.returncode != 0 and "never dips" in result.stderr


def test_brownout_supply_not_back_at_the_end_fails(tmp_path):
    brownout_case(tmp_path)
    tab = np.loadtxt(tmp_path / "brownout.dat", skiprows=1)
    tab = tab[tab[:, 0] < 12.5e-6]
    tab[-1, 1] = 1.8
    write_table(tmp_path / "brownout.dat", ("time", "vsrc", "i1", "i2", "i3", "i4", "ready"), tab.T)
    assert run_cli("brownout", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["brownout.dat", "brownout_op.dat"])
def test_brownout_missing_file_fails(tmp_path, name):
    brownout_case(tmp_path)
    (tmp_path / name).unlink()
    result = run_cli("brownout", tmp_path)
    assert result.returncode != 0 and name in result.stderr


# ---- recode: one release, timed as restart's -----------------------------------

def recode_case(folder, **kwargs):
    releases = restart_case(folder, **kwargs)
    for suffix in (".dat", "_op.dat"):
        (folder / f"restart{suffix}").rename(folder / f"recode{suffix}")
    return releases


def test_recode_one_release(tmp_path):
    recode_case(tmp_path, pulses=0)
    fig = figures(run_cli("recode", tmp_path))
    assert [name for name, _ in fig] == ["t_out_us", "t_ready_us"]
    assert fig[0][1] == pytest.approx(0.5 + 0.6 * LN100, rel=0.01)
    assert fig[1][1] == pytest.approx(4.0, rel=0.01)


def test_recode_reads_its_own_table(tmp_path):
    restart_case(tmp_path, pulses=0)            # restart.dat only
    result = run_cli("recode", tmp_path)
    assert result.returncode != 0 and "recode.dat" in result.stderr
    assert result.stdout == ""
