"""tools/noise_int.py: integrated output noise, 1 kHz..10 MHz (bench `noise`).

Synthetic run folders in ngspice's wrdata layout (noise1.dat .. noise4.dat,
`frequency onoise`) with densities whose band integral is known in closed
form: white (S * 9.999e6 Hz), 1/f (K * ln(1e4)), 1/f^2 (K * (1/1e3 - 1/1e7)).
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import noise_int as ni  # noqa: E402
from wrtable import printed_figures, run_tool, write_table  # noqa: E402

WHITE = 10e-12                              # A/rtHz
WHITE_NA = math.sqrt(9.999e6) * WHITE * 1e9  # nA over 1 kHz..10 MHz
LOG_DECADES = np.logspace(3, 7, 41)          # 1 kHz..10 MHz, 10 points a decade


def write_noise(folder, spectra):
    """spectra: four (freq, density) pairs, for noise1.dat .. noise4.dat."""
    for k, (freq, dens) in enumerate(spectra, 1):
        write_table(folder / f"noise{k}.dat", ("frequency", "onoise"), [freq, dens])
    return folder


def white(freq=LOG_DECADES, level=WHITE):
    """A white density on a copy of freq (tests edit the arrays)."""
    return np.array(freq, dtype=float), np.full(len(freq), level)


def power_law(freq, a, s_1k=WHITE ** 2):
    """Density whose square is s_1k * (f / 1 kHz)^a."""
    freq = np.array(freq, dtype=float)
    return freq, np.sqrt(s_1k * (freq / 1e3) ** a)


def exact_power_law(a, s_1k=WHITE ** 2, f1=1e3, f2=1e7):
    """Integral of s_1k * (f / 1 kHz)^a over f1..f2, in A^2."""
    if a == -1:
        return s_1k * 1e3 * math.log(f2 / f1)
    return s_1k * 1e3 * ((f2 / 1e3) ** (a + 1) - (f1 / 1e3) ** (a + 1)) / (a + 1)


def run_cli(*args, env_dir=None):
    return run_tool("noise_int.py", *args, env_dir=env_dir)


figures = printed_figures


def noise_na(freq, dens):
    """The figure for one spectrum, straight from the integral (no print rounding)."""
    return math.sqrt(ni.band_power(np.asarray(freq, float), np.asarray(dens, float))) * 1e9


def fails(result, text=""):
    assert result.returncode == 1
    assert result.stdout == ""
    assert text in result.stderr


# ---- known answers -------------------------------------------------------------

def test_white_known_answer(tmp_path):
    write_noise(tmp_path, [white()] * 4)
    result = run_cli(tmp_path)
    fig = figures(result)
    assert [name for name, _ in fig] == ["noise_na"] * 4
    for _, value in fig:
        assert value == pytest.approx(WHITE_NA, rel=1e-5)
    assert WHITE_NA == pytest.approx(31.6212, rel=1e-5)
    assert result.stderr.splitlines() == [
        f"noise_int: read noise{k}.dat (41 points, 1000..1e+07 Hz)" for k in (1, 2, 3, 4)
    ] + ["noise_int: 4 figures printed"]


@pytest.mark.parametrize("a", [-2, -1, 1])
def test_power_law_known_answer(a):
    """1/f integrates to a log; 1/f^2 and f to their closed forms."""
    expected = math.sqrt(exact_power_law(a)) * 1e9
    assert noise_na(*power_law(LOG_DECADES, a)) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_is_a_log():
    k = WHITE ** 2 * 1e3                   # S = K / f
    assert noise_na(*power_law(LOG_DECADES, -1)) == pytest.approx(
        math.sqrt(k * math.log(1e4)) * 1e9, rel=1e-9)


def test_factor_two_density_gives_exactly_twice():
    freq = LOG_DECADES
    dens = WHITE * np.sqrt(1 + 1e4 / freq) * (1 + 0.3 * np.sin(np.log(freq)))
    assert noise_na(freq, 2 * dens) == pytest.approx(2 * noise_na(freq, dens), rel=1e-12)
    assert noise_na(freq, 2 * dens) != pytest.approx(math.sqrt(2) * noise_na(freq, dens))


@pytest.mark.parametrize("a", [-2, -1, 0, 1])
@pytest.mark.parametrize("freq", [
    [1e3, 1e7],                                            # one interval
    [1e3, 2e3, 1e5, 1e7],                                  # uneven
    np.logspace(3, 7, 401),                                # dense
    np.union1d([1e3, 1e7], 10 ** np.random.default_rng(3).uniform(3, 7, 37)),  # irregular
], ids=["2pts", "4pts", "401pts", "irregular"])
def test_point_spacing_does_not_matter_for_power_laws(a, freq):
    expected = math.sqrt(exact_power_law(a)) * 1e9
    assert noise_na(*power_law(freq, a)) == pytest.approx(expected, rel=1e-9)


def test_zero_end_falls_back_to_trapezoid():
    s = WHITE ** 2
    assert noise_na([1e3, 1e7], [0.0, WHITE]) == pytest.approx(
        math.sqrt(s / 2 * (1e7 - 1e3)) * 1e9, rel=1e-12)
    assert noise_na(LOG_DECADES, np.zeros(len(LOG_DECADES))) == 0.0


# ---- band edges ----------------------------------------------------------------

def test_data_outside_the_band_is_left_out(tmp_path):
    """10 Hz..1 GHz; loud (1 uA/rtHz) outside the band, white at 10 pA inside it."""
    freq = np.logspace(1, 9, 81)
    inside = (freq >= 1e3 * (1 - 1e-9)) & (freq <= 1e7 * (1 + 1e-9))
    dens = np.where(inside, WHITE, 1e-6)
    write_noise(tmp_path, [(freq, dens)] * 4)
    for _, value in figures(run_cli(tmp_path)):
        assert value == pytest.approx(WHITE_NA, rel=1e-5)


@pytest.mark.parametrize("a", [-2, -1, 0, 1])
def test_band_edges_cut_inside_an_interval(a):
    """Points at 10^(n + 0.5) Hz: both band edges fall inside an interval."""
    freq = 10 ** (np.arange(1, 9) + 0.5)                   # 31.6 Hz .. 316 MHz
    expected = math.sqrt(exact_power_law(a)) * 1e9
    assert noise_na(*power_law(freq, a)) == pytest.approx(expected, rel=1e-9)


def test_band_edges_cut_white_over_one_wide_interval():
    assert noise_na([500.0, 20e6], [WHITE, WHITE]) == pytest.approx(WHITE_NA, rel=1e-12)


@pytest.mark.parametrize("f_first, f_last", [(1.01e3, 1e7), (1e3, 9.9e6)])
def test_data_within_one_percent_of_the_edges_is_enough(tmp_path, f_first, f_last):
    freq = np.geomspace(f_first, f_last, 41)
    write_noise(tmp_path, [white(freq)] * 4)
    expected = math.sqrt(f_last - f_first) * WHITE * 1e9
    for _, value in figures(run_cli(tmp_path)):
        assert value == pytest.approx(expected, rel=1e-5)


# ---- four outputs --------------------------------------------------------------

@pytest.mark.parametrize("scales", [(3, 1, 4, 2), (2, 4, 1, 3)])
def test_four_outputs_in_order(tmp_path, scales):
    write_noise(tmp_path, [white(level=s * WHITE) for s in scales])
    fig = figures(run_cli(tmp_path))
    assert [name for name, _ in fig] == ["noise_na"] * 4
    assert [value for _, value in fig] == pytest.approx([s * WHITE_NA for s in scales],
                                                        rel=1e-5)


def test_run_folder_from_environment(tmp_path):
    write_noise(tmp_path, [white(level=s * WHITE) for s in (3, 1, 4, 2)])
    assert run_cli(env_dir=tmp_path).stdout == run_cli(tmp_path).stdout != ""


# ---- bad data ------------------------------------------------------------------

@pytest.mark.parametrize("k", [1, 3, 4])
def test_missing_file_fails(tmp_path, k):
    write_noise(tmp_path, [white()] * 4)
    (tmp_path / f"noise{k}.dat").unlink()
    fails(run_cli(tmp_path), f"noise{k}.dat")


@pytest.mark.parametrize("bad", ["1.0e+04 garbage", "1.0e+04", "1.0e+04 1e-11 1e-11",
                                 "1.0e+04 nan", "1.0e+04 inf"])
def test_garbled_line_fails(tmp_path, bad):
    write_noise(tmp_path, [white()] * 4)
    path = tmp_path / "noise2.dat"
    lines = path.read_text().splitlines()
    lines[11] = bad
    path.write_text("\n".join(lines) + "\n")
    fails(run_cli(tmp_path), "noise2.dat:12:")


def test_missing_column_fails(tmp_path):
    write_noise(tmp_path, [white()] * 4)
    path = tmp_path / "noise4.dat"
    path.write_text(path.read_text().replace(" onoise ", " inoise ", 1))
    fails(run_cli(tmp_path), "no column 'onoise'")


def test_negative_density_fails(tmp_path):
    freq, dens = white()
    dens[20] = -WHITE
    write_noise(tmp_path, [white(), white(), (freq, dens), white()])
    fails(run_cli(tmp_path), "noise3.dat: negative noise density")


@pytest.mark.parametrize("swap", [(5, 6), (0, 1), (39, 40)])
def test_frequencies_out_of_order_fail(tmp_path, swap):
    freq, dens = white()
    freq[list(swap)] = freq[list(swap[::-1])]
    write_noise(tmp_path, [(freq, dens), white(), white(), white()])
    fails(run_cli(tmp_path), "noise1.dat: frequencies not positive and increasing")


def test_repeated_frequency_fails(tmp_path):
    freq, dens = white()
    freq[10] = freq[9]
    write_noise(tmp_path, [white(), (freq, dens), white(), white()])
    fails(run_cli(tmp_path), "noise2.dat: frequencies")


@pytest.mark.parametrize("f_first, f_last", [(1.02e3, 1e7), (1e3, 9.8e6), (2e3, 5e6)])
def test_data_not_covering_the_band_fails(tmp_path, f_first, f_last):
    write_noise(tmp_path, [white(), white(), white(), white(np.geomspace(f_first, f_last, 41))])
    fails(run_cli(tmp_path), "noise4.dat: covers")


def test_single_row_fails(tmp_path):
    write_noise(tmp_path, [white(), white([1e3]), white(), white()])
    fails(run_cli(tmp_path), "noise2.dat")


@pytest.mark.parametrize("args", [("a", "b"), ()])
def test_bad_command_line_fails(args):
    fails(run_cli(*args))


def test_missing_run_folder_fails(tmp_path):
    fails(run_cli(tmp_path / "nothing"), "does not exist")
