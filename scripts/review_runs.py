#!/usr/bin/env python3
"""Review runs on the osc bench's whole circuit and core, each run once outside CI."""

import argparse
import json
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402

CONFIG = "signoff/crossings/nenquad_crossings.toml"

# make target: signoff bench, corner and point, and the design review finding it covers
RUNS = {
    "d1-switch-clock": ("review_d1", "tt", (27, 1.8), "D1"),
    "d4-settled-start": ("review_d4", "ss_cold", (-20, 1.7), "D4"),
    "d10-neighbours": ("review_d10", "tt", (27, 1.8), "D10"),
}
SWITCH_CLOCKS_HZ = [49e3, 50e3, 51e3]
SHOWN = ["f_khz", "amp_min_mv", "amp_max_mv", "phase_deg", "thd2_pct", "startup_ms", "power_uw",
         "ea_margin_low_mv", "kick_mv", "kick_settle_us"]


class ReviewError(Exception):
    pass


def trim_code(env):
    """The osc bench's code: tuning curve from the block, effective C from the core."""
    gm = osc.gm_curve(env)
    f_middle = osc.core_frequency(env, "trim", osc.TRIM_TEMP, osc.TRIM_VDD, osc.MIDDLE_CODE)
    curve = f_middle * gm / gm[osc.MIDDLE_CODE]
    return int(np.argmin(np.abs(curve - osc.TARGET_HZ))), curve


def keep(env, variant):
    # every variant writes whole.*, so each is renamed before the next one runs
    for suffix in ("sp", "log", "txt"):
        source = env["run"] / f"whole.{suffix}"
        if source.is_file():
            shutil.move(source, env["run"] / f"whole_{variant}.{suffix}")


def whole(env, variant, code, noise, kick=True, **options):
    data = osc.whole_circuit(env, code, noise, **options)
    keep(env, variant)
    return osc.figures(env, data, kick=kick)


def switch_clock(env):
    code, curve = trim_code(env)
    noise = osc.noise_density(env)
    variants = {"ckout": whole(env, "ckout", code, noise),
                "no_switches": whole(env, "no_switches", code, noise, kick=False, switches=False)}
    for hertz in SWITCH_CLOCKS_HZ:
        variants[f"clock_{hertz / 1e3:g}k"] = whole(env, f"clock_{hertz / 1e3:g}k", code, noise,
                                                     kick=False, switch_clock_hz=hertz)
    return {"code": code, "variants": variants}


def settled_start(env):
    code, curve = trim_code(env)
    noise = osc.noise_density(env)
    variants = {"ramp": whole(env, "ramp", code, noise),
                "supply_up": whole(env, "supply_up", code, noise, supply_ramp=False)}
    return {"code": code, "variants": variants}


def neighbours(env):
    code, curve = trim_code(env)
    codes = [tap for tap in (code - 1, code, code + 1) if 0 <= tap < osc.TAPS]
    measured = {tap: osc.core_frequency(env, f"code{tap}", osc.TRIM_TEMP, osc.TRIM_VDD, tap)
                for tap in codes}
    nearest = min(measured, key=lambda tap: abs(measured[tap] - osc.TARGET_HZ))
    return {"code": code, "nearest": nearest,
            "codes": {str(tap): {"core_khz": measured[tap] / 1e3, "curve_khz": curve[tap] / 1e3}
                      for tap in codes}}


def bench(name):
    env = osc.environment()
    result = {"review_d1": switch_clock, "review_d4": settled_start,
              "review_d10": neighbours}[name](env)
    (env["run"] / "review.json").write_text(json.dumps(result, indent=1))
    print(f"code = {result['code']}")
    for variant, figures in result.get("variants", {}).items():
        for figure, value in figures.items():
            print(f"{variant}_{figure} = {value:.5g}")
    for tap, values in result.get("codes", {}).items():
        print(f"code{tap}_core_khz = {values['core_khz']:.5g}")


def command(target):
    name, corner, (temp, vdd), _ = RUNS[target]
    return ["signoff", "sim", CONFIG, name, "--corner", corner, "--samples", "0",
            "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"]


def run_folder(target):
    name, corner, (temp, vdd), _ = RUNS[target]
    config = Path(CONFIG).stem
    return ROOT / "build/signoff" / f"{config}.sim.{name}" / "spec" / name / \
        f"{corner}_temp_{float(temp):.1f}_vdd_{vdd:g}"


def figure_table(variants, reference):
    names = [name for name in SHOWN if any(name in figures for figures in variants.values())]
    lines = ["| Run | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for variant, figures in variants.items():
        lines.append(f"| {variant} | " + " | ".join(
            f"{figures[name]:.4g}" if name in figures else "" for name in names) + " |")
    base = variants[reference]
    for variant, figures in variants.items():
        if variant == reference:
            continue
        lines.append(f"| {variant} - {reference} | " + " | ".join(
            f"{figures[name] - base[name]:+.3g}" if name in figures and name in base else ""
            for name in names) + " |")
    return lines


def write_up(target, result, argv):
    _, corner, (temp, vdd), finding = RUNS[target]
    lines = [f"# {target}", "", f"Design review {finding}, at {corner} ({temp:g} C, {vdd:g} V), "
             f"schematic, mismatch off, trim code {result['code']}.", "",
             f"Made by `{shlex.join(argv)}` through scripts/review_runs.py.", ""]
    if target == "d1-switch-clock":
        lines += ["Units as in the osc bench (kHz, mV, degrees, %, ms, uW, us). The switch kick is "
                  "measured against CKOUT, so it is given only for the run clocked from CKOUT.", ""]
        lines += figure_table(result["variants"], "ckout")
        clocks = [result["variants"][f"clock_{hertz / 1e3:g}k"]["f_khz"] for hertz in SWITCH_CLOCKS_HZ]
        slope = np.polyfit(np.array(SWITCH_CLOCKS_HZ) / 1e3, clocks, 1)[0]
        lines += ["", f"Oscillator frequency against the switch clock: {slope:+.4f} kHz per kHz "
                  "over 49 to 51 kHz.", ""]
    elif target == "d4-settled-start":
        lines += ["A settled operating point could not be found. With the supply up, ngspice's "
                  "operating point fails at the bench's gmin of 1e-15 S and at its default gmin, "
                  "also with CKOUT pulled low to keep the test-mode bridge off its threshold. "
                  "The comparison run therefore has VDD and IBIAS up at t = 0 with every node at "
                  "0 V (uic), which removes the ramp but does not start the floating gates at "
                  "their equilibrium.", ""]
        lines += figure_table(result["variants"], "ramp")
        lines.append("")
    else:
        lines += ["| Code | Core (kHz) | Tuning curve (kHz) | Core off 50 kHz (%) |", "|---|---|---|---|"]
        for tap, values in result["codes"].items():
            chosen = " (chosen)" if int(tap) == result["code"] else ""
            lines.append(f"| {tap}{chosen} | {values['core_khz']:.3f} | {values['curve_khz']:.3f} | "
                         f"{(values['core_khz'] / 50 - 1) * 100:+.2f} |")
        verdict = "is" if result["nearest"] == result["code"] else "is not"
        lines += ["", f"Code {result['nearest']} is nearest to 50 kHz on the core, so the chosen "
                  f"code {verdict} the best one.", ""]
    return "\n".join(lines)


def drive(target, out):
    argv = command(target)
    folder = run_folder(target)
    (folder / "review.json").unlink(missing_ok=True)
    completed = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    output = completed.stdout + completed.stderr
    print(output, end="")
    out.parent.mkdir(parents=True, exist_ok=True)
    path = folder / "review.json"
    if completed.returncode != 0 or not path.is_file():
        # the record says so too, because a run that gave nothing must not read as a result
        out.write_text(f"# {target}\n\nFailed: `{shlex.join(argv)}` exited {completed.returncode} "
                       "and gave no figures.\n\n```\n" + output + "```\n")
        raise ReviewError(f"{shlex.join(argv)} exited {completed.returncode}")
    text = write_up(target, json.loads(path.read_text()), argv)
    out.write_text(text)
    print(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(RUNS) + ["bench"])
    parser.add_argument("name", nargs="?", help="with bench: the signoff bench to run")
    parser.add_argument("--out", type=Path)
    options = parser.parse_args()
    if options.run == "bench":
        if options.name not in [bench for bench, *_ in RUNS.values()]:
            raise ReviewError(f"no review bench {options.name!r}")
        bench(options.name)
    else:
        drive(options.run, options.out or ROOT / "build/review" / f"{options.run}.md")


if __name__ == "__main__":
    try:
        main()
    except (ReviewError, osc.BenchError, ValueError, OSError) as error:
        print(f"review run failed: {error}", file=sys.stderr)
        sys.exit(1)
