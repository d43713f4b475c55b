"""Parameters of the real-number model from block runs, and runs of the model in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from nenquad import measure
from nenquad.decks import (ROOT, TAPS, MIDDLE_CODE, TARGET_HZ, SETTLED_CYCLES, SHORTEST_CYCLE,
                           BenchError, header_text, run_deck, taps, core_run, noise_density)

MODEL_SOURCES = [ROOT / "model/nenquad_model.sv", ROOT / "model/model_run.sv"]
AMPLITUDE = 0.2
HARMONIC_CYCLES = 2
POR_TIME = 10e-6
# The triode conducts on the negative swing from well below its threshold, and more so the
# larger the swing, which is what limits the start-up overshoot. It is read at three swings,
# and the model interpolates between them.
TRIODE_SWINGS = [0.02, 0.2, 0.5]
TUNING_STOP = 2.5e-3
TUNING_FROM = 2.0e-3
# Each code is held for 1.2 ms, about 37 cycles at the lowest frequency of any corner. After a
# step the amplitude loop pulls the frequency for about a millisecond at ss_cold, and with 0.6 ms
# holds the codes after the first read 0.06% high.
TUNING_STEP = 1.2e-3
SAMPLE_STEP = 250e-9


# OTA1's wiring with either string: the input on inn, Rset from outR into the sense node
def ota_deck(env, title, temp, vdd, mismatch, string, source, drive="inn"):
    if string == "rset_trim":
        rset = f"xrset vdd 0 outr sense {taps('sel')} {taps('selb')} rset_trim"
    else:
        rset = f"xrset vdd 0 outr sense ctrl vcm {taps('sel')} {taps('selb')} rset_damp"
    # the source on inn as in OTA1, or on inp1 as OTA2's v2
    inputs = "vcm vcm inn" if drive == "inn" else "inn vcm vcm"
    text = f"""* {title}
{header_text(env, temp, vdd, mismatch)}
.include {env['netlist']}
.include {ROOT / 'spice/core.spice'}
.param code={MIDDLE_CODE} ctrl=0
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
ib ib 0 0.5u
vpor por 0 0
vctrl ctrl 0 {{ctrl}}
vin inn vcm {source}
vout out vcm 0
xota vdd 0 ib vcm por {inputs} outr outr sense sense out w1 w2 w3 w4 w5 w6 wr miota
xwells 0 w1 w2 w3 w4 w5 w6 wr well_junctions
{rset}
"""
    for tap in range(TAPS):
        text += f"vsel{tap} sel{tap} 0 {{(code == {tap}) ? vdd : 0}}\n"
        text += f"vselb{tap} selb{tap} 0 {{(code == {tap}) ? 0 : vdd}}\n"
    return text


def read_rows(path, columns, count=None):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != columns for row in rows) or (count and len(rows) != count):
        raise BenchError(f"{Path(path).name}: expected {count or 'some'} rows of {columns} values")
    return np.array(rows, dtype=float)


# Gm at 50 kHz with a 200 mV sine against the code or against ctrl at the middle code. A
# transient after the power-on pulse, because an operating point leaves the floating gates
# where their leakage puts them, which at -20 C is far from where the pulse sets them.
def gm_sweep(env, name, temp, vdd, mismatch, string, parameter, values, amplitude=AMPLITUDE,
             drive="inn"):
    period = 1 / TARGET_HZ
    stop = POR_TIME + HARMONIC_CYCLES * period
    text = ota_deck(env, f"miota with {string}, Gm at 50 kHz against {parameter}", temp, vdd,
                    mismatch, string, f"sin(0 {amplitude} {TARGET_HZ:g} {POR_TIME:g})", drive)
    text = text.replace("vpor por 0 0", f"vpor por 0 pwl(0 {{vdd}} {POR_TIME / 2:g} {{vdd}} "
                                        f"{POR_TIME / 2 + 0.1e-6:g} 0)")
    text += f"""
.control
set num_threads=1
option gmin=1e-15
let index = 0
foreach value {' '.join(f'{value:.6g}' for value in values)}
  alterparam {parameter}=$value
  reset
  tran 200n {stop:g} 0 200n
  wrdata {name}_$&index v(inn) i(vout)
  let index = index + 1
end
.endc
.end
"""
    outputs = [f"{name}_{index}" for index in range(len(values))]
    run_deck(env, name, text, outputs)
    fits = np.array([fit_stage(env["run"] / output, stop - period, amplitude)
                     for output in outputs])
    if not np.all(fits[:, 0] > 0):
        raise BenchError(f"{name}: Gm not positive: {fits[:, 0]}")
    return fits


def fit_stage(path, start, amplitude):
    """Gm, lag in rad and c2, c3 of i = Gm (v + c2 v^2 + c3 v^3) delayed by the lag."""
    data = measure.read_wrdata(path, ["vin", "iout"])
    keep = data["time"] >= start
    t, current = data["time"][keep], data["iout"][keep]
    if t.size < 40:
        raise BenchError(f"{path.name}: {t.size} points in the fitted cycle")
    # harmonics of the sine that starts at the end of the power-on pulse, with a slope for
    # what is still settling after the pulse
    angle = 2 * np.pi * TARGET_HZ * (t - POR_TIME)
    basis = np.column_stack([np.ones_like(t), t - t[0], np.sin(angle), np.cos(angle),
                             np.cos(2 * angle), np.sin(3 * angle)])
    _, _, inphase, quad, second, third = np.linalg.lstsq(basis, current, rcond=None)[0]
    # v(t - lag) = v cos(lag) - quadrature sin(lag); the output is in phase or in antiphase
    gain = np.hypot(inphase, quad)
    if not np.isfinite(gain) or gain <= 0:
        raise BenchError(f"{path.name}: no output current at 50 kHz")
    lag = np.arctan2(-quad, inphase) if inphase > 0 else np.arctan2(quad, -inphase)
    signed = np.copysign(gain, inphase)
    # v^2 = A^2 (1 - cos 2a) / 2 and v^3 = A^3 (3 sin a - sin 3a) / 4
    return (gain / amplitude, lag, -2 * second / (signed * amplitude ** 2),
            -4 * third / (signed * amplitude ** 3))


# output compliance of the OTA: the output swept from vcm to either rail with the input
# held 50 mV off after the power-on pulse; the swing is where the current has halved
def compliance(env, name, temp, vdd, mismatch):
    text = ota_deck(env, "miota output compliance", temp, vdd, mismatch, "rset_trim",
                    f"pwl(0 0 {POR_TIME:g} 0 {POR_TIME + 2e-6:g} 0.05)")
    text = text.replace("vpor por 0 0", f"vpor por 0 pwl(0 {{vdd}} {POR_TIME / 2:g} {{vdd}} "
                                        f"{POR_TIME / 2 + 0.1e-6:g} 0)")
    text = text.replace("vout out vcm 0", f"vout out 0 pwl(0 {{vdd/2}} {POR_TIME + 10e-6:g} {{vdd/2}} "
                                          f"{POR_TIME + 60e-6:g} {{vdd}} {POR_TIME + 70e-6:g} {{vdd/2}} "
                                          f"{POR_TIME + 80e-6:g} {{vdd/2}} {POR_TIME + 130e-6:g} 0)")
    text += f"""
.control
set num_threads=1
option gmin=1e-15
tran 100n {POR_TIME + 130e-6:g} 0 100n
wrdata {name}.txt v(out) i(vout)
.endc
.end
"""
    run_deck(env, name, text, [f"{name}.txt"])
    data = measure.read_wrdata(env["run"] / f"{name}.txt", ["vout", "iout"])
    t, v, current = data["time"], data["vout"] - vdd / 2, data["iout"]
    held = (t > POR_TIME + 5e-6) & (t < POR_TIME + 10e-6)
    if not held.any():
        raise BenchError(f"{name}: no samples before the sweep")
    reference = float(np.mean(current[held]))
    if abs(reference) <= 0:
        raise BenchError(f"{name}: no output current at vcm")
    swings = []
    for first, last in ((POR_TIME + 10e-6, POR_TIME + 60e-6), (POR_TIME + 80e-6, POR_TIME + 130e-6)):
        sweep = (t >= first) & (t <= last)
        lost = np.flatnonzero(current[sweep] / reference < 0.5)
        # an output that holds its current to the end of the sweep swings to the rail
        swings.append(abs(float(v[sweep][lost[0]])) if lost.size else vdd / 2)
    return swings


def deck_figures(env, name, deck, temp, vdd, mismatch, wanted):
    # one of the plain block decks with this run's header, read for its printed figures
    body = (ROOT / deck).read_text().splitlines()
    text = "\n".join([f"* {name}: {body[0].lstrip('* ')}", header_text(env, temp, vdd, mismatch),
                      f".include {env['netlist']}"] + body[1:]) + "\n"
    log = run_deck(env, name, text, [])
    figures = {}
    for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        figures[key] = float(value)
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise BenchError(f"{name}: {deck} printed no {', '.join(missing)}")
    return figures


def block_parameters(env, prefix, temp, vdd, mismatch=False):
    """Every model parameter at one temperature and supply, from block runs in env['run']."""
    parameters, core = block_runs(env, prefix, temp, vdd, mismatch)
    return fit_core(env["run"], prefix, parameters, core)


def block_runs(env, prefix, temp, vdd, mismatch=False):
    """Model parameters from the block runs, and the core transient that fit_core needs."""
    codes = np.arange(TAPS)
    trim = gm_sweep(env, f"{prefix}_gm_trim", temp, vdd, mismatch, "rset_trim", "code", codes)
    # a Gm that does not rise with the code is for the trim rows to judge, so it is kept
    gm_trim = trim[:, 0]
    # OTA2 takes v2 on inp1 and v1 on inn, and its weights must match for the damping to be
    # Gm3 - Gm2 alone
    inp1 = gm_sweep(env, f"{prefix}_gm_inp1", temp, vdd, mismatch, "rset_trim", "code", [MIDDLE_CODE],
                    drive="inp1")[0, 0]
    damp = gm_sweep(env, f"{prefix}_gm_damp", temp, vdd, mismatch, "rset_damp", "code", codes)
    gm_damp = damp[:, 0]

    # triode across Rset3 at the middle code, from below its clamp to the supply
    ctrl = np.round(np.arange(vdd / 2 + 0.2, vdd + 1e-6, 0.1), 4)
    triode = []
    for index, swing in enumerate(TRIODE_SWINGS):
        gm = gm_sweep(env, f"{prefix}_triode{index}", temp, vdd, mismatch, "rset_damp", "ctrl",
                      np.concatenate([[0.0], ctrl]), swing)[:, 0]
        triode.append(gm[1:] - gm[0])

    swing_high, swing_low = compliance(env, f"{prefix}_compliance", temp, vdd, mismatch)

    # effective C1 = C2 from a short core transient at the middle code, refined below
    core = core_run(env, f"{prefix}_core", temp, vdd, MIDDLE_CODE)
    f_middle = core["f_hz"]
    c_eff = gm_trim[MIDDLE_CODE] / (2 * np.pi * f_middle)

    detector = deck_figures(env, f"{prefix}_peakdet", "benches/peakdet.sp", temp, vdd, mismatch,
                            ["pk_err_150_mv", "pk_err_mv", "pk_err_250_mv", "ripple_mv"])
    gain = (detector["pk_err_250_mv"] - detector["pk_err_150_mv"]) / 1e3 / 0.1
    if gain <= 0:
        raise BenchError(f"{prefix}: peak detector gain {gain:.3g}")
    set_point = AMPLITUDE - detector["pk_err_mv"] / 1e3 / gain
    ripple = detector["ripple_mv"] / 1e3

    amplifier = deck_figures(env, f"{prefix}_erramp", "benches/ea_loop.sp", temp, vdd, mismatch,
                             ["clamp_v", "out_max_v", "clamp_preset_v", "integrator_gain_per_s",
                              "proportional_gain", "slew_up_v_per_s", "slew_down_v_per_s"])
    power_on = deck_figures(env, f"{prefix}_por", "benches/por.sp", temp, vdd, mismatch,
                            ["por_width_us"])

    # the oscillation grows from the OTA noise in a band of f0 on one node
    noise = noise_density(env)
    start = noise * np.sqrt(f_middle) / (2 * np.pi * f_middle * c_eff)

    parameters = {
        "vdd_v": vdd,
        "c_eff_f": c_eff,
        "c1_loss_s": 0.0,
        "inp1_weight": inp1 / gm_trim[MIDDLE_CODE],
        "lag_trim_rad": float(trim[MIDDLE_CODE, 1]),
        "lag_damp_rad": float(damp[MIDDLE_CODE, 1]),
        "hd_trim2_per_v": float(trim[MIDDLE_CODE, 2]), "hd_trim3_per_v2": float(trim[MIDDLE_CODE, 3]),
        "hd_damp2_per_v": float(damp[MIDDLE_CODE, 2]), "hd_damp3_per_v2": float(damp[MIDDLE_CODE, 3]),
        "hd_amplitude_v": AMPLITUDE,
        "pk_gain": gain,
        "pk_offset_v": gain * set_point - ripple / 2,
        "pk_droop_v_per_s": ripple * 2 * TARGET_HZ,
        "ea_kp": amplifier["proportional_gain"],
        "ea_ki_per_s": amplifier["integrator_gain_per_s"],
        "ea_min_v": amplifier["clamp_v"],
        "ea_max_v": amplifier["out_max_v"],
        "ea_preset_v": amplifier["clamp_preset_v"],
        "ea_slew_up_v_per_s": amplifier["slew_up_v_per_s"],
        "ea_slew_down_v_per_s": amplifier["slew_down_v_per_s"],
        "por_s": power_on["por_width_us"] * 1e-6,
        "swing_high_v": swing_high,
        "swing_low_v": swing_low,
        "start_v": start,
    }
    for code in range(TAPS):
        parameters[f"gm_trim_s_{code}"] = float(gm_trim[code])
        parameters[f"gm_damp_s_{code}"] = float(gm_damp[code])
    for index, level in enumerate(ctrl):
        parameters[f"triode_ctrl_v_{index}"] = float(level)
    for swing, (amplitude, added) in enumerate(zip(TRIODE_SWINGS, triode)):
        parameters[f"triode_swing_v_{swing}"] = amplitude
        for index, value in enumerate(added):
            parameters[f"triode_s_{swing}_{index}"] = float(value)
    return parameters, core


def fit_core(run, prefix, parameters, core):
    # The OTA lags and the amplitude loop move the model's own frequency and phase a little,
    # so C and the loss on C1 are set once from a model run against the core transient.
    path = Path(run) / f"{prefix}_unfitted.params"
    write_parameters(path, parameters, "model parameters before the fit to the core transient")
    data = run_model(run, path, MIDDLE_CODE, TUNING_STOP, f"{prefix}_fit", TUNING_FROM)
    t, v1, v2 = data["time"], data["vout1"], data["vout2"]
    level1, level2 = float(np.mean(v1)), float(np.mean(v2))
    edges = measure.crossings(t, v1, level1, "rise")
    if edges.size < SETTLED_CYCLES + 2:
        raise BenchError(f"{prefix}: the model does not oscillate at the middle code")
    start = edges[-SETTLED_CYCLES - 2]
    f_model = measure.frequency(t, v1, level1, start, SETTLED_CYCLES)
    phase = measure.phase_deg(t, v1, v2, level1, level2, start, SETTLED_CYCLES)
    fitted = dict(parameters)
    fitted["c_eff_f"] = parameters["c_eff_f"] * f_model / core["f_hz"]
    fitted["c1_loss_s"] = (2 * np.pi * core["f_hz"] * fitted["c_eff_f"]
                           * np.tan(np.radians(phase - core["phase_deg"])))
    return fitted


def write_parameters(path, parameters, title):
    if not all(np.isfinite(value) for value in parameters.values()):
        raise BenchError(f"{title}: a parameter is not finite")
    lines = [f"# {title}"] + [f"{key} {value:.9g}" for key, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def build(run):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    target = Path(run).resolve() / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target),
                             *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model build failed: {result.stderr.strip()[:400]}")
    return target


def run_model(run, parameters_path, code, stop, name, start=0.0, step=0.0):
    """One run of the model from a trim code; the samples of VOUT1..3, CKOUT, ctrl and the code."""
    run = Path(run).resolve()
    program = run / "model.vvp"
    if not program.is_file():
        build(run)
    folder = run / name
    folder.mkdir(exist_ok=True)
    shutil.copyfile(parameters_path, folder / "model.params")
    out = folder / "samples.txt"
    out.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+code={code}", f"+stop_us={stop * 1e6:g}",
                             f"+from_us={start * 1e6:g}", f"+step_us={step * 1e6:g}", "+out=samples.txt"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or not out.is_file():
        raise BenchError(f"{name}: model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    rows = read_rows(out, 7)
    return {"time": rows[:, 0], "vout1": rows[:, 1], "vout2": rows[:, 2], "vout3": rows[:, 3],
            "ckout": rows[:, 4], "ctrl": rows[:, 5], "code": rows[:, 6]}


def settled_frequency(data):
    t, v = data["time"], data["vout1"]
    level = float(np.mean(v))
    edges = measure.crossings(t, v, level, "rise")
    if edges.size < SETTLED_CYCLES + 2:
        return 0.0
    return measure.frequency(t, v, level, edges[-SETTLED_CYCLES - 1], SETTLED_CYCLES)


def tuning_curve(run, parameters_path, prefix="tune"):
    """Settled frequency of the model at every code, from one run that steps the code up."""
    stop = TUNING_FROM + TAPS * TUNING_STEP
    data = run_model(run, parameters_path, 0, stop, prefix, TUNING_FROM, TUNING_STEP)
    curve = []
    for code in range(TAPS):
        held = data["code"] == code
        # the last ten cycles of each step, after the amplitude loop has taken up the change
        curve.append(settled_frequency({key: value[held] for key, value in data.items()}))
    curve = np.array(curve)
    if not np.all(curve > 0):
        raise BenchError(f"{prefix}: the model does not oscillate at codes "
                         f"{np.flatnonzero(curve <= 0).tolist()}")
    return curve


def nearest_code(curve, target=TARGET_HZ):
    return int(np.argmin(np.abs(np.asarray(curve) - target)))


def figures(data):
    """Frequency, amplitudes, start-up, phase and THD of a whole model run, as osc measures them."""
    t = data["time"]
    outputs = [data["vout1"], data["vout2"], data["vout3"]]
    stop_time = t[-1]
    centre = [measure.average(t, v, stop_time / 2, stop_time) for v in outputs]
    edges = measure.crossings(t, outputs[0], centre[0], "rise")
    if edges.size < SETTLED_CYCLES + 4:
        raise BenchError(f"model: {edges.size} cycles of VOUT1, it did not oscillate")
    start = edges[-SETTLED_CYCLES - 3] + 0.5 * (edges[-1] - edges[-2])
    first, stop = edges[-SETTLED_CYCLES - 2], edges[-2]
    centre = [measure.average(t, v, first, stop) for v in outputs]
    result = {
        "f_khz": measure.frequency(t, outputs[0], centre[0], start, SETTLED_CYCLES) / 1e3,
        "phase_deg": measure.phase_deg(t, outputs[0], outputs[1], centre[0], centre[1], start,
                                       SETTLED_CYCLES),
        "thd2_pct": measure.thd_pct(t, outputs[1], start, SETTLED_CYCLES),
    }
    amplitudes, settles = [], []
    for v, level in zip(outputs, centre):
        times, cycle = measure.cycle_amplitudes(t, v, level, harmonics=1, shortest=SHORTEST_CYCLE)
        settled = cycle[(times >= start) & (times <= stop)]
        final = float(np.mean(settled))
        amplitudes.append(final)
        settles.append(stop_time if abs(cycle[-1] - final) > 0.10 * final
                       else measure.settle_time(times, cycle, 0.10, final))
    result["amp_min_mv"] = measure.smallest(amplitudes) * 1e3
    result["amp_max_mv"] = measure.largest(amplitudes) * 1e3
    result["startup_ms"] = measure.largest(settles) * 1e3
    result["ctrl_v"] = measure.average(t, data["ctrl"], first, stop)
    return result


def trim_code(env, temp, vdd, prefix="trim"):
    """Block runs, the model's tuning curve and the code nearest 50 kHz at one temperature and supply."""
    build(env["run"])
    parameters, core = block_runs(env, prefix, temp, vdd)
    return model_code(env, temp, vdd, prefix, parameters, core)


def model_code(env, temp, vdd, prefix, parameters, core):
    """The fit to the core transient, the model's tuning curve and the code nearest 50 kHz."""
    parameters = fit_core(env["run"], prefix, parameters, core)
    path = env["run"] / f"{prefix}.params"
    write_parameters(path, parameters, f"model parameters at {temp:g} C and {vdd:g} V")
    curve = tuning_curve(env["run"], path, prefix)
    return nearest_code(curve), curve, parameters
