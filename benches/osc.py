#!/usr/bin/env python3
"""Oscillator bench: trim code from the model's tuning curve at 27 C and 1.8 V, then the whole
circuit from a supply ramp."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nenquad import measure, model  # noqa: E402
from nenquad.decks import (ROOT, TAPS, MIDDLE_CODE, TARGET_HZ, TRIM_TEMP, TRIM_VDD,  # noqa: E402,F401
                           SETTLED_CYCLES, SHORTEST_CYCLE, BenchError, environment, header_text,
                           level_text, selection, taps, run_deck, ota_block, gm_curve,
                           core_frequency, noise_density)

RUN_TIME = 4e-3
# At 85 C the floating gates settle over milliseconds, so a settled run goes on to SETTLE_TIME
# and prints how far each figure moved over its last DRIFT_SPAN
SETTLE_TIME = 12e-3
DRIFT_SPAN = 1e-3
DRIFTING = {"f_khz": "f_drift_khz", "phase_fund_deg": "phase_fund_drift_deg",
            "thd2_pct": "thd2_drift_pct", "amp_max_mv": "amp_max_drift_mv"}
# Runs that no amplitude limit at the hot ss points reads end sooner: the forced starts, which are
# released at RELEASE and recover within about 1.2 ms, the mismatch samples at tt and the model
# bench's transistor run. One that has not settled by then reports the run's length and misses.
SHORT_RUN_TIME = 3e-3
RAMP_TIME = 20e-6
RELEASE = 0.5e-3
KICK_WINDOW = 4e-6
GRID_STEP = 0.5e-6
GRID_SPAN = 0.3e-3
KICK_TOLERANCE = 1e-3
# Start-up noise: tones every NOISE_BIN across NOISE_BAND, which holds every frequency the
# oscillator reaches, with phases drawn from a fixed seed
NOISE_BAND = (20e3, 100e3)
NOISE_BIN = 1e3
START_NOISE_SEED = 1
# The demodulator switch kicks VOUT1 by a few mV on each CKOUT edge, right at a crossing, which
# can take it back over a centre that sits a little off; a rising crossing needs VOUT1 this far
# below the centre since the last one.
BAND = 20e-3


def grid(ends):
    times = np.concatenate([np.arange(end - GRID_SPAN, end, GRID_STEP) for end in sorted(ends)])
    return " ".join(f"{time:.9g} {index % 2}m" for index, time in enumerate(times))


def forcing(start):
    # the nodes a forced start holds, and where, until RELEASE
    if start is None:
        return ""
    held = {"latched": [("xtop.v1", "0"), ("xtop.v2", "0"), ("xtop.v3", "{vdd-0.12}")],
            "ea_low": [("xtop.ctrl", "0")], "ea_high": [("xtop.ctrl", "{vdd}")]}[start]
    lines = [f"* forced start: {start}, released at {RELEASE * 1e3:g} ms",
             f"vforce force 0 pwl(0 1 {RELEASE:g} 1 {RELEASE + 1e-6:g} 0)",
             ".model forcing sw vt=0.5 vh=0.1 ron=1k roff=1e15"]
    for index, (net, level) in enumerate(held):
        lines += [f"sforce{index} {net} held{index} force 0 forcing", f"vheld{index} held{index} 0 {level}"]
    return "\n".join(lines)


def noise_tones(density):
    """White current noise of one-sided density `density` (A/rtHz), one OTA's worth into C1 and
    two into C2, as one tone a bin with the bin's power, 2 * density^2 * NOISE_BIN in peak
    squared, and a phase drawn from START_NOISE_SEED. A sine source puts no breakpoint into the
    run, where a held random step (trrandom) put one at every step and cost a third of the run's
    time points. With 1 kHz bins the pattern repeats every millisecond."""
    rng = np.random.default_rng(START_NOISE_SEED)
    frequencies = np.arange(NOISE_BAND[0], NOISE_BAND[1] + NOISE_BIN / 2, NOISE_BIN)
    lines = []
    for name, node, scale in (("c1", "xtop.v2", 1.0), ("c2", "xtop.v3", np.sqrt(2))):
        amplitude = scale * density * np.sqrt(2 * NOISE_BIN)
        for index, frequency in enumerate(frequencies):
            lines.append(f"inoise_{name}_{index} 0 {node} sin(0 {amplitude:.4g} {frequency:g} 0 0 "
                         f"{rng.uniform(0, 360):.2f})")
    return "\n".join(lines)


def whole_circuit(env, code, noise, start=None, *, switches=True, switch_clock_hz=None,
                  supply_ramp=True, run_time=RUN_TIME, settle=False):
    bits = [(code >> bit) & 1 for bit in range(4)]
    high = "pwl(0 0 20u {vdd})" if supply_ramp else "{vdd}"
    trim = "\n".join(
        f"vtrim{bit} trim{bit}_drive 0 {high if level else '0'}\nrtrim{bit} trim{bit}_drive TRIM{bit} 1k"
        for bit, level in enumerate(bits))
    supply = f"""vvdd VDD 0 pwl(0 0 {RAMP_TIME:g} {{vdd}})
vbench bench 0 {{vdd}}
ibias VDD IBIAS pwl(0 0 {RAMP_TIME:g} 1u)"""
    if not supply_ramp:
        # supply and IBIAS up at t = 0, every node still at 0 V: the operating point with the
        # supply up does not converge, at gmin 1e-15 or at the default
        supply = """* supply and IBIAS up at t = 0, no ramp
vvdd VDD 0 {vdd}
vbench bench 0 {vdd}
ibias VDD IBIAS 1u"""
    pins = (ROOT / "benches/pin_loads.spice").read_text()
    loads = f"""* CKOUT and the outputs: demodulator switches clocked from CKOUT
{pins}
xloads VOUT1 VOUT2 VOUT3 CKOUT bench 0 pin_loads"""
    if not switches:
        loads = """* outputs with their 2 pF alone, no demodulator switches
cout1 VOUT1 0 2p
cout2 VOUT2 0 2p
cout3 VOUT3 0 2p
cckout CKOUT 0 1p"""
    elif switch_clock_hz is not None:
        period = 1 / switch_clock_hz
        loads = f"""* demodulator switches clocked from a bench clock at {switch_clock_hz / 1e3:g} kHz, CKOUT loaded alone
vswclk swclk_drive 0 pulse(0 {{vdd}} 0 2n 2n {period / 2 - 2e-9:.6g} {period:.6g})
rswclk swclk_drive swclk 1k
{pins}
xloads VOUT1 VOUT2 VOUT3 swclk bench 0 pin_loads
cckout CKOUT 0 1p"""
    text = f"""* whole circuit from a supply ramp at code {code}
{header_text(env, env['temp'], env['vdd'])}
.include {env['netlist']}
{level_text()}
{supply}
ribias IBIAS 0 10meg
cibias IBIAS 0 1p
{trim}
vtm tm_drive 0 0
rclk tm_drive TM_CLK 1k
rrstn tm_drive TM_RSTN 1k
rload tm_drive TM_LOAD 1k
rsdi tm_drive TM_SDI 1k
csdo TM_SDO 0 1p
cflag TM_FLAG 0 1p
cdone TM_DONE 0 1p
xtop VDD 0 IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VOUT1 VOUT2 VOUT3 CKOUT TM_CLK TM_RSTN TM_LOAD TM_SDI
+ TM_SDO TM_FLAG TM_DONE nenquad

* start-up noise with the density of .noise, {noise:.3g} A/rtHz an OTA
{noise_tones(noise)}

{loads}
{forcing(start)}

* time points every {GRID_STEP * 1e9:g} ns over the settled cycles, so the switch kick is resolved
vgrid grid 0 pwl({grid([run_time, run_time - DRIFT_SPAN] if settle else [run_time])})
rgrid grid 0 1meg

* ngspice cuts trtol to 1 for any XSPICE device, which quadruples the run time of the
* analog part; xtrtol puts back the analog default. The run starts unpowered (uic, every
* node at 0 V), because the operating point at VDD = 0 is ill-posed for the floating gates.
.control
set num_threads=1
set xtrtol=7
option gmin=1e-15 klu abstol=1e-11 vntol=1e-5
save v(VOUT1) v(VOUT2) v(VOUT3) v(CKOUT) i(vvdd) v(xtop.ctrl) v(xtop.v1) v(xtop.v2) v(xtop.v3)
tran 1u {run_time:g} uic
wrdata whole.txt v(VOUT1) v(VOUT2) v(VOUT3) v(CKOUT) i(vvdd) v(xtop.ctrl) v(xtop.v1) v(xtop.v2) v(xtop.v3)
.endc
.end
"""
    run_deck(env, "whole", text, ["whole.txt"])
    return measure.read_wrdata(env["run"] / "whole.txt",
                               ["vout1", "vout2", "vout3", "ckout", "ivdd", "ctrl", "v1", "v2", "v3"])


def stopped(env, data, cycles):
    # no oscillation to measure: report zero frequency and amplitude, and nothing that needs a cycle
    print(f"whole: {cycles} cycles of VOUT1, the oscillator stopped or never started", file=sys.stderr)
    t = data["time"]
    run_time = float(t[-1])
    last = run_time - 0.5e-3
    swing = [0.5 * float(np.ptp(v[t >= last])) for v in (data["vout1"], data["vout2"], data["vout3"])]
    ctrl = measure.average(t, data["ctrl"], last, run_time)
    return {
        "f_khz": 0.0,
        "amp_min_mv": measure.smallest(swing) * 1e3,
        "amp_max_mv": measure.largest(swing) * 1e3,
        "startup_ms": run_time * 1e3,
        "power_uw": -env["vdd"] * measure.average(t, data["ivdd"], last, run_time) * 1e6,
        "ea_margin_low_mv": ctrl * 1e3,
        "ea_margin_high_mv": (env["vdd"] - ctrl) * 1e3,
    }


def figures(env, data, *, kick=True):
    t = data["time"]
    run_time = float(t[-1])
    outputs = [data["vout1"], data["vout2"], data["vout3"]]

    # settled window: ten whole cycles of VOUT1 that end one period before the run does, so
    # that the lagging outputs still complete theirs
    centre = [measure.average(t, v, run_time / 2, run_time) for v in outputs]
    edges = measure.crossings(t, outputs[0], centre[0], "rise", BAND)
    if edges.size < SETTLED_CYCLES + 4:
        return stopped(env, data, edges.size)
    start = edges[-SETTLED_CYCLES - 3] + 0.5 * (edges[-1] - edges[-2])
    first, stop = edges[-SETTLED_CYCLES - 2], edges[-2]
    centre = [measure.average(t, v, first, stop) for v in outputs]

    result = {
        "f_khz": measure.frequency(t, outputs[0], centre[0], start, SETTLED_CYCLES, BAND) / 1e3,
        "phase_deg": measure.phase_deg(t, outputs[0], outputs[1], centre[0], centre[1], start,
                                       SETTLED_CYCLES, BAND),
        "phase_fund_deg": measure.fundamental_phase_deg(t, outputs[0], outputs[1], first, stop,
                                                        SETTLED_CYCLES),
        "thd2_pct": measure.thd_pct(t, outputs[1], start, SETTLED_CYCLES),
    }

    # amplitudes and start-up from each cycle's fundamental on every output
    amplitudes, settles = [], []
    for v, level in zip(outputs, centre):
        times, cycle = measure.cycle_amplitudes(t, v, level, harmonics=1, shortest=SHORTEST_CYCLE)
        settled = cycle[(times >= start) & (times <= stop)]
        if settled.size < SETTLED_CYCLES - 1:
            raise BenchError("whole: too few settled cycles")
        final = float(np.mean(settled))
        amplitudes.append(final)
        if abs(cycle[-1] - final) > 0.10 * final:
            # still moving at the end: the run length stands in, which fails the row as it must
            print("amplitude not settled within the run", file=sys.stderr)
            settles.append(run_time)
        else:
            settles.append(measure.settle_time(times, cycle, 0.10, final))
    result["amp_min_mv"] = measure.smallest(amplitudes) * 1e3
    result["amp_max_mv"] = measure.largest(amplitudes) * 1e3
    result["startup_ms"] = measure.largest(settles) * 1e3

    if kick:
        # demodulator switch kick: VOUT1 and VOUT3 close on CKOUT's rise, VOUT2 on its fall
        threshold = env["vdd"] / 2
        period = 1.0 / result["f_khz"] / 1e3
        rises = measure.crossings(t, data["ckout"], threshold, "rise")
        falls = measure.crossings(t, data["ckout"], threshold, "fall")
        inside = lambda edges: edges[(edges > start + period) & (edges < stop - period)]
        heights, kick_settles = [], []
        for v, closing, opening in ((outputs[0], rises, falls), (outputs[1], falls, rises),
                                    (outputs[2], rises, falls)):
            if inside(closing).size < 3:
                # no kick figures then, so the switch_kick row misses, but the others still count
                print("whole: too few CKOUT edges in the settled window, no kick measured",
                      file=sys.stderr)
                heights, kick_settles = [], []
                break
            try:
                height, settle = measure.worst_kick(t, v, inside(closing), KICK_WINDOW, KICK_TOLERANCE,
                                                    others=opening, period=period)
            except ValueError as error:
                if "still outside" not in str(error):
                    raise
                # not settled inside the window: the window stands in, which fails the row
                print(f"kick: {error}", file=sys.stderr)
                height, settle = measure.worst_kick(t, v, inside(closing), KICK_WINDOW, 1.0,
                                                    others=opening, period=period)[0], KICK_WINDOW
            heights.append(abs(height))
            kick_settles.append(settle)
        if heights:
            result["kick_mv"] = measure.largest(heights) * 1e3
            result["kick_settle_us"] = measure.largest(kick_settles) * 1e6

    # supply power with IBIAS, which the bench draws from VDD
    result["power_uw"] = -env["vdd"] * measure.average(t, data["ivdd"], first, stop) * 1e6

    ctrl = measure.average(t, data["ctrl"], first, stop)
    result["ea_margin_low_mv"] = ctrl * 1e3
    result["ea_margin_high_mv"] = (env["vdd"] - ctrl) * 1e3
    return result


def drift(env, data, result):
    # the same figures one DRIFT_SPAN earlier, from the run cut there
    earlier = {name: values[data["time"] <= data["time"][-1] - DRIFT_SPAN] for name, values in data.items()}
    before = figures(env, earlier, kick=False)
    if before["f_khz"] == 0:
        raise BenchError(f"whole: no oscillation {DRIFT_SPAN * 1e3:g} ms before the end")
    return {label: result[name] - before[name] for name, label in DRIFTING.items()}


def main():
    start, settle = None, False
    if len(sys.argv) == 3 and sys.argv[1] == "--start" and sys.argv[2] in ("latched", "ea_low", "ea_high"):
        start = sys.argv[2]
    elif sys.argv[1:] == ["--settle"]:
        settle = True
    elif len(sys.argv) != 1:
        raise BenchError(f"usage: osc.py [--start latched|ea_low|ea_high | --settle], not {sys.argv[1:]}")
    env = environment()
    code, curve, parameters = model.trim_code(env, TRIM_TEMP, TRIM_VDD)
    capacitance = parameters["c_eff_f"]
    with (env["run"] / "tuning.txt").open("w") as table:
        table.write(f"# effective C1 = C2 = {capacitance * 1e12:.3f} pF\n")
        table.write("# code, Gm in uS, model frequency at 27 C and 1.8 V in kHz\n")
        for tap in range(TAPS):
            table.write(f"{tap} {parameters[f'gm_trim_s_{tap}'] * 1e6:.4f} {curve[tap] / 1e3:.3f}\n")

    if code in (0, TAPS - 1):
        print(f"trim code {code} is at the end of the range, so the target may lie beyond it",
              file=sys.stderr)

    # the untrimmed point is a stretch row of the plain corners and points; without it the
    # whole circuit is still measured
    sampled = re.search(r"MC_MM_SWITCH\s*=\s*1", env["header"].read_text(), re.I)
    untrimmed = None
    if start is not None or sampled or settle:
        print("untrimmed point not run: no row reads it under mismatch, a forced start or a settled run",
              file=sys.stderr)
    else:
        try:
            untrimmed = core_frequency(env, "untrimmed", env["temp"], env["vdd"], MIDDLE_CODE)
        except BenchError as error:
            print(f"untrimmed point not measured: {error}", file=sys.stderr)
    noise = noise_density(env)
    run_time = RUN_TIME if start is None and not sampled else SHORT_RUN_TIME
    if settle:
        run_time = SETTLE_TIME
    data = whole_circuit(env, code, noise, start, run_time=run_time, settle=settle)
    result = figures(env, data)
    if settle:
        result.update(drift(env, data, result))
    if start is not None:
        result = {"recover_ms": result["startup_ms"] - RELEASE * 1e3, "f_khz": result["f_khz"],
                  "amp_min_mv": result["amp_min_mv"]}

    print(f"trim code {code}, effective C {capacitance * 1e12:.3f} pF, "
          f"OTA noise {noise:.3g} A/rtHz")
    print(f"code = {code}")
    print(f"reach_low_khz = {curve[0] / 1e3:.4f}")
    print(f"reach_high_khz = {curve[TAPS - 1] / 1e3:.4f}")
    if untrimmed is not None:
        print(f"untrimmed_khz = {untrimmed / 1e3:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"osc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
