"""Helpers shared by the post-script tests and tests/make_cases.py: tables in
ngspice's wrdata layout (wr_singlescale, wr_vecnames), and running a script
in tools/ as a bench's post step does."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, names, columns):
    """A table as ngspice's wrdata writes it, from one sequence per column."""
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_rows(path, names, rows):
    """The same table from one sequence per row."""
    write_table(path, names, list(zip(*rows)))


def run_tool(script, *args, env_dir=None):
    """Run tools/SCRIPT from the project's root, SIGNOFF_DIR set only if given."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, f"tools/{script}", *map(str, args)], cwd=ROOT,
                          env=env, capture_output=True, text=True, check=False)


def printed_figures(result):
    """[(name, value)] from a run that must have passed."""
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return [(name, float(value)) for name, value in pairs]
