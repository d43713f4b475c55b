#!/usr/bin/env python3
"""Model bench: block runs, the real-number model, and the whole circuit at the same code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import osc  # noqa: E402
from nenquad import model  # noqa: E402
from nenquad.decks import TRIM_TEMP, TRIM_VDD, BenchError, environment, noise_density  # noqa: E402


def main():
    if len(sys.argv) != 1:
        raise BenchError(f"usage: model.py, not {sys.argv[1:]}")
    env = environment()
    run = env["run"]

    # code from the model's tuning curve at 27 C and 1.8 V
    code, curve, _ = model.trim_code(env, TRIM_TEMP, TRIM_VDD)

    # the model at the corner's own temperature and supply
    if (env["temp"], env["vdd"]) == (TRIM_TEMP, TRIM_VDD):
        corner_params = run / "trim.params"
    else:
        corner = model.block_parameters(env, "corner", env["temp"], env["vdd"])
        corner_params = run / "corner.params"
        model.write_parameters(corner_params, corner,
                               f"model parameters at {env['temp']:g} C and {env['vdd']:g} V")
    predicted = model.figures(model.run_model(run, corner_params, code, osc.SHORT_RUN_TIME,
                                              "model"))

    # the whole circuit on transistors at the same corner and code
    measured = osc.figures(env, osc.whole_circuit(env, code, noise_density(env),
                                                  run_time=osc.SHORT_RUN_TIME), kick=False)
    if measured["f_khz"] <= 0:
        raise BenchError("the whole circuit did not oscillate, so there is nothing to compare")

    with (run / "tuning.txt").open("w") as table:
        table.write("# code, model frequency at 27 C and 1.8 V in kHz\n")
        for tap, value in enumerate(curve):
            table.write(f"{tap} {value / 1e3:.4f}\n")
    print(f"trim code {code} from the model's tuning curve")
    print(f"{'figure':<12} {'model':>10} {'transistors':>12}")
    for name in ("f_khz", "amp_min_mv", "amp_max_mv", "startup_ms", "phase_deg", "thd2_pct"):
        print(f"{name:<12} {predicted[name]:>10.4g} {measured[name]:>12.4g}")

    print(f"code = {code}")
    print(f"freq_err_pct = {100 * (predicted['f_khz'] / measured['f_khz'] - 1):.4f}")
    for name, value in predicted.items():
        print(f"model_{name} = {value:.5g}")
    print(f"circuit_f_khz = {measured['f_khz']:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
