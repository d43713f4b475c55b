"""Logic bench on the model through make, and its reading of the figures."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parents[1]


def test_logic_bench_passes_and_resets_clean():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    run = subprocess.run(["make", "-s", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
    assert found == {"failures": "0", "reset_unknowns": "0"}, run.stdout


def test_figures_read_once_each():
    text = ("code 8, inside: count 651 flag 1, reference 651 in 631 to 671\n"
            "failures = 3\nreset_unknowns = 0\n")
    assert logic.figures(text) == {"failures": 3, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0\nreset_unknowns = 0\nfailures = 0\n",
    "failures = x\nreset_unknowns = 0\n",
    "time-out at 60.000 ms, the bench did not finish\n",
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text)
