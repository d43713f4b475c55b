#!/usr/bin/env python3
"""Logic bench: the test-mode logic on the real-number model at typical, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/nenquad_model.sv", "rtl/testmode.sv", "benches/logic_tb.sv"]
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
FIGURES = ("failures", "reset_unknowns")
# the whole run takes about 11 s of CPU
TIME_LIMIT = 300


class BenchError(Exception):
    pass


def figures(text):
    """Each figure exactly once, as the testbench's last lines give it."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", text, re.M)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times, expected once")
        found[name] = int(values[0])
    return found


def build(run):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if not PARAMS.is_file():
        raise BenchError(f"{PARAMS} is missing")
    program = run / "logic_tb.vvp"
    program.unlink(missing_ok=True)
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "logic_tb", f'-DMODEL_PARAMS="{PARAMS}"', "-o",
         str(program), *(str(ROOT / source) for source in SOURCES)],
        capture_output=True, text=True, timeout=TIME_LIMIT)
    messages = (result.stdout + result.stderr).strip()
    if messages:
        print(messages, file=sys.stderr)
    # Icarus says "sorry" for what it leaves out and may still write a program
    if result.returncode != 0 or "sorry" in messages or not program.is_file():
        raise BenchError("the testbench did not compile")
    return program


def main():
    if len(sys.argv) != 1:
        raise BenchError(f"usage: logic.py, not {sys.argv[1:]}")
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    run.mkdir(parents=True, exist_ok=True)
    program = build(run)
    try:
        result = subprocess.run(["vvp", "-n", str(program)], cwd=run, capture_output=True,
                                text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp took longer than {TIME_LIMIT} s") from None
    (run / "vvp.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
    figures(result.stdout)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
