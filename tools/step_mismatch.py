"""Step mismatch of the ratio code: 30 fixed-seed samples at one corner (bench `step_mismatch`).

    python3 tools/step_mismatch.py                 run by signoff as a command bench
    python3 tools/step_mismatch.py --table FILE    the figures of a table written before

signoff sets SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models) and
SIGNOFF_NETLIST (the cell tahgm, the macro extracted). The figure asked for
is a statistic over the samples of each of 28 steps (7 steps of 4 outputs),
and signoff's sampled rows judge one value a sample, so this bench runs its
own samples: for each seed 1..30, one ngspice run with every output at code
0..7 in turn, one operating point a code, the codes tied as in
benches/codes.inc. The kit's mismatch is switched on by the corner's header
with `.param MC_MM_SWITCH=1` and `.option seed=N` in place of its own lines,
as a sampled run of signoff's has them (a later `.param` does not reach the
models already read). The decks carry no nodeset: benches/running_state.inc
names the schematic's inner nets, which the macro's extraction does not
have, and signoff translates those names only in the decks it runs itself.
The currents go to steps.dat, one row a sample and code.

With I[s][k][c] the current of output k at code c in sample s, and that
output's own mean step in that sample, u[s][k] = (I[s][k][7] - I[s][k][0]) / 7
(2.5 uA at tt; its spread from sample to sample is the core's and the
reference's, a gain shared by every code, not a step's mismatch):
    step[s][k][c] = (I[s][k][c+1] - I[s][k][c]) / u[s][k], c = 0..6;
    step_3sigma   = the largest, over k and c, of 3 x the standard deviation
                    (n - 1) of step[.][k][c] over the samples, in steps;
    nonmonotonic  = the number of samples with any step <= 0.
A sample whose code-4 current is below 2 uA (the zero-current state) prints
999 for both. Samples that do not differ at all (the mismatch did not take)
or fewer than 2 samples, a failed run or a missing or garbled table exit 1
with nothing on stdout.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tools import wrdata  # noqa: E402
from tools.wrdata import DataError  # noqa: E402

TOOL = "step_mismatch"
SEEDS = range(1, 31)
CODES = range(8)
OUTS = ("i1", "i2", "i3", "i4")
COLUMNS = ("sample", "code") + OUTS
I_FLOOR = 2e-6
FAIL = 999.0

DECK = """\
* tahgm step_mismatch: one fixed-seed mismatch sample, every output through codes 0 to 7
{header}
.include {netlist}
.param vdd={vdd}
vsup vs 0 dc {{vdd}}
rsup vs vdd 1
vpd pdin 0 dc 0
rpd pdin pd 1k
xdut vdd 0 pd iout1 iout2 iout3 iout4 ready
+ c1_0 c1_1 c1_2 c2_0 c2_1 c2_2 c3_0 c3_1 c3_2 c4_0 c4_1 c4_2 tahgm
.include {root}/benches/codes.inc
xinvn rdyb ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xinvp rdyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
v1 iout1 0 dc 1.0
v2 iout2 0 dc 1.0
v3 iout3 0 dc 1.0
v4 iout4 0 dc 1.0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 10n 30u 0
foreach c 0 1 2 3 4 5 6 7
  alterparam code1 = $c
  alterparam code2 = $c
  alterparam code3 = $c
  alterparam code4 = $c
  reset
  op
  let sample = {seed}
  let code = $c
  let i1 = -i(v1)
  let i2 = -i(v2)
  let i3 = -i(v3)
  let i4 = -i(v4)
  wrdata s{seed}_code$c sample code i1 i2 i3 i4
end
.endc
.end
"""


def figures(table):
    """[(name, value)] from {column: array} with one row per sample and code."""
    samples = sorted(set(table["sample"].astype(int)))
    if len(samples) < 2:
        raise DataError(f"{len(samples)} sample(s), at least 2 needed")
    cur = np.full((len(samples), 4, len(CODES)), np.nan)
    for row in range(len(table["sample"])):
        s = samples.index(int(table["sample"][row]))
        c = int(table["code"][row])
        if c not in CODES or table["code"][row] != c:
            raise DataError(f"row {row + 1}: code {table['code'][row]:g} outside 0..7")
        cur[s, :, c] = [table[k][row] for k in OUTS]
    if np.isnan(cur).any():
        raise DataError("a sample lacks a code")
    if cur[:, :, 4].min() < I_FLOOR:
        wrdata.progress(TOOL, f"an output sinks {cur[:, :, 4].min() * 1e6:.4g} uA at code 4: off")
        return [("step_3sigma", FAIL), ("nonmonotonic", FAIL)]
    if np.ptp(cur[:, :, 4], axis=0).max() == 0:
        raise DataError("every sample gives the same currents: the mismatch did not take")
    unit = (cur[:, :, 7] - cur[:, :, 0]) / 7             # [sample, output]
    steps = np.diff(cur, axis=2) / unit[:, :, None]      # [sample, output, step]
    three = 3 * steps.std(axis=0, ddof=1)                # [output, step]
    k, c = np.unravel_index(np.argmax(three), three.shape)
    wrdata.progress(TOOL, f"{len(samples)} samples, mean step {unit.mean() * 1e6:.5g} uA; worst: output "
                          f"{k + 1}, code {c} to {c + 1}, 3 sigma {three[k, c]:.4g} steps "
                          f"(mean {steps[:, k, c].mean():.4g})")
    bad = int(np.count_nonzero((steps <= 0).any(axis=(1, 2))))
    return [("step_3sigma", float(three.max())), ("nonmonotonic", float(bad))]


def sample_header(text, seed):
    """The corner's header with the mismatch switched on and the seed set."""
    lines = text.splitlines()
    found = {"switch": 0, "seed": 0}
    for i, line in enumerate(lines):
        words = line.lower().replace(" ", "")
        if words.startswith(".parammc_mm_switch="):
            lines[i] = ".param MC_MM_SWITCH=1"
            found["switch"] += 1
        elif words.startswith(".optionseed="):
            lines[i] = f".option seed={seed}"
            found["seed"] += 1
    if found != {"switch": 1, "seed": 1}:
        raise DataError(f"the corner's header has {found['switch']} MC_MM_SWITCH line(s) "
                        f"and {found['seed']} seed line(s), one of each expected")
    return "\n".join(lines)


def simulate(run):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = []
    for seed in SEEDS:
        deck = f"sample{seed}.sp"
        (run / deck).write_text(DECK.format(header=sample_header(header, seed), netlist=netlist,
                                            root=ROOT, seed=seed, vdd=vdd))
        done = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True)
        (run / f"sample{seed}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise DataError(f"{deck}: ngspice exit {done.returncode}")
        for c in CODES:
            path = run / f"s{seed}_code{c}"
            rows.append(wrdata.single_row(wrdata.read_table(path, COLUMNS), path, COLUMNS))
        wrdata.progress(TOOL, f"sample {seed} done")
    table = run / "steps.dat"
    table.write_text(" " + "".join(f"{n:<16}" for n in COLUMNS) + "\n"
                     + "".join("".join(f"{v: .10e} " for v in row) + "\n" for row in rows))
    return table


def measure(argv):
    if argv[:1] == ["--table"] and len(argv) == 2:
        path = argv[1]
    elif not argv:
        try:
            path = simulate(Path(wrdata.run_dir()))
        except KeyError as err:
            raise DataError(f"signoff's environment is incomplete ({err})") from None
    else:
        raise DataError("usage: step_mismatch.py [--table FILE]")
    try:
        return figures(wrdata.read_table(path, COLUMNS))
    except DataError as exc:
        raise DataError(f"{path}: {exc}") from None


def main(argv=None):
    return wrdata.run_main(TOOL, measure, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
