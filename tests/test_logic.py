"""Icarus self-check of the test-mode logic, run through make."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_testmode_bench_passes_and_resets_clean():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    run = subprocess.run(["make", "-s", "testmode-tb"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(failures|reset_unknowns) = (\d+)$", run.stdout, re.M))
    assert figures == {"failures": "0", "reset_unknowns": "0"}, run.stdout
