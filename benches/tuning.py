#!/usr/bin/env python3
"""Tuning curve of the real-number model over all 16 codes, at the run's temperature and supply."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nenquad import model  # noqa: E402
from nenquad.decks import MIDDLE_CODE, TAPS, BenchError, environment  # noqa: E402


def main():
    if len(sys.argv) != 1:
        raise BenchError(f"usage: tuning.py, not {sys.argv[1:]}")
    env = environment()
    model.build(env["run"])
    parameters, core = model.block_runs(env, "tuning", env["temp"], env["vdd"])

    # The OTA weights come from the block runs alone. They are printed before the model runs,
    # so that a circuit on which the model cannot oscillate still has them judged; the rows
    # of the model's figures then have no value and fail.
    print(f"input_balance_pct = {100 * (parameters['inp1_weight'] - 1):.3f}")
    try:
        code, curve, parameters = model.model_code(env, env["temp"], env["vdd"], "tuning",
                                                   parameters, core)
    except BenchError as error:
        print(f"tuning bench: no tuning curve: {error}", file=sys.stderr)
        return
    steps = 100 * (curve[1:] / curve[:-1] - 1)

    with (env["run"] / "tuning.txt").open("w") as table:
        table.write(f"# model at {env['temp']:g} C and {env['vdd']:g} V, "
                    f"effective C1 = C2 = {parameters['c_eff_f'] * 1e12:.3f} pF\n")
        table.write("# code, Gm in uS, frequency in kHz, step to the next code in %\n")
        for tap in range(TAPS):
            step = f"{steps[tap]:.3f}" if tap < TAPS - 1 else "-"
            table.write(f"{tap} {parameters[f'gm_trim_s_{tap}'] * 1e6:.4f} {curve[tap] / 1e3:.4f} {step}\n")
    print((env["run"] / "tuning.txt").read_text(), end="")

    print(f"code = {code}")
    print(f"f_middle_khz = {curve[MIDDLE_CODE] / 1e3:.4f}")
    print(f"reach_low_pct = {100 * (curve[0] / curve[MIDDLE_CODE] - 1):.3f}")
    print(f"reach_high_pct = {100 * (curve[-1] / curve[MIDDLE_CODE] - 1):.3f}")
    print(f"step_max_pct = {np.max(steps):.3f}")
    print(f"step_min_pct = {np.min(steps):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"tuning bench failed: {error}", file=sys.stderr)
        sys.exit(1)
