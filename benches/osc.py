#!/usr/bin/env python3
"""Oscillator bench: trim search at 27 C and 1.8 V, then the whole circuit from a supply ramp."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nenquad import measure  # noqa: E402

TAPS = 16
MIDDLE_CODE = 8
TARGET_HZ = 50e3
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
RUN_TIME = 4e-3
TUNE_TIME = 3e-3
RAMP_TIME = 20e-6
RELEASE = 0.5e-3
KICK_WINDOW = 4e-6
GRID_STEP = 0.25e-6
GRID_SPAN = 0.3e-3
KICK_TOLERANCE = 1e-3
SETTLED_CYCLES = 10
# noise at the start crosses the mid level more than once a cycle; no trim code runs above 70 kHz
SHORTEST_CYCLE = 1 / 70e3
NOISE_STEP = 10e-6

# levels above the leaf cells, in the order ngspice must read them
LEVELS = ["spice/core.spice", "rtl/testmode_cosim.spice", "spice/nenquad.spice"]


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "run": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def header_text(env, temp, vdd, mismatch=True):
    # the corner's models and seed, at our own temperature and supply
    lines = [line for line in env["header"].read_text().splitlines()
             if not re.match(r"\s*\.(temp|param\s+vdd\s*=)", line, re.I)]
    if not mismatch:
        # tuning runs: a separate deck of the same seed is another die, so the code is
        # chosen with mismatch off, as a tester would choose it for the corner
        lines = [re.sub(r"(MC_MM_SWITCH\s*=\s*)1", r"\g<1>0", line, flags=re.I) for line in lines]
    return "\n".join(lines + [f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n"


def level_text():
    text = []
    for name in LEVELS:
        body = (ROOT / name).read_text().replace("$ROOT", str(ROOT))
        body = re.sub(r"^\s*\.include\s+(spice/core\.spice|rtl/testmode_cosim\.spice)\s*$", "",
                      body, flags=re.M | re.I)
        text.append(body)
    return "\n".join(text)


def selection(code):
    # tap select lines of the core, driven directly in the block runs
    lines = []
    for tap in range(TAPS):
        high, low = ("{vdd}", "0") if tap == code else ("0", "{vdd}")
        lines.append(f"vsel{tap} sel{tap} 0 {high}")
        lines.append(f"vselb{tap} selb{tap} 0 {low}")
    return "\n".join(lines)


def taps(prefix):
    return " ".join(f"{prefix}{tap}" for tap in range(TAPS))


def run_deck(env, name, text, outputs):
    deck = env["run"] / f"{name}.sp"
    log = env["run"] / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (env["run"] / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["run"],
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    failed = [line for line in body.splitlines()
              if re.search(r"\berror\b|could not find|singular matrix|timestep too small", line, re.I)]
    if result.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {failed[:3]}")
    for output in outputs:
        if not (env["run"] / output).is_file():
            raise BenchError(f"{name}: {output} was not written")
    return body


def ota_block(env, title, temp, vdd, mismatch=True):
    # OTA1's wiring: the input on inn, Rset from outR into the sense node
    return f"""* {title}
{header_text(env, temp, vdd, mismatch)}
.include {env['netlist']}
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
ib ib 0 0.5u
vpor por 0 0
vin inn vcm dc 0 ac 1
xota vdd 0 ib vcm por vcm vcm inn outr outr sense sense out w1 w2 w3 w4 w5 w6 miota
xwells 0 w1 w2 w3 w4 w5 w6 well_junctions
.include {ROOT / 'spice/core.spice'}
xrset vdd 0 outr sense {taps('sel')} {taps('selb')} rset_trim
"""


# block run: transconductance of one OTA and its string at every code, at 50 kHz
def gm_curve(env):
    text = ota_block(env, "miota and rset_trim transconductance at every code", TRIM_TEMP, TRIM_VDD,
                     mismatch=False)
    text += f""".param code={MIDDLE_CODE}
vout out vcm 0
"""
    for tap in range(TAPS):
        text += f"vsel{tap} sel{tap} 0 {{(code == {tap}) ? vdd : 0}}\n"
        text += f"vselb{tap} selb{tap} 0 {{(code == {tap}) ? 0 : vdd}}\n"
    text += f"""
.control
set num_threads=1
option gmin=1e-15
echo "" > gm.txt
foreach code {' '.join(str(tap) for tap in range(TAPS))}
  alterparam code=$code
  reset
  ac lin 1 50k 50k
  let gm = mag(i(vout))
  echo "$code $&gm" >> gm.txt
end
.endc
.end
"""
    run_deck(env, "gm", text, ["gm.txt"])
    rows = [line.split() for line in (env["run"] / "gm.txt").read_text().splitlines() if line.strip()]
    if len(rows) != TAPS:
        raise BenchError(f"gm: {len(rows)} codes measured, expected {TAPS}")
    gm = np.array([float(value) for _, value in rows])
    if not np.all(gm > 0) or not np.all(np.diff(gm) > 0):
        raise BenchError(f"gm: not rising with the code: {gm}")
    return gm


# core with its amplitude loop at one code, bias and vcm from the bench, until the
# amplitude has settled; the frequency of the last ten cycles is the tuning point
def core_frequency(env, name, temp, vdd, code):
    text = f"""* core and amplitude loop at code {code}
{header_text(env, temp, vdd, mismatch=False)}
.include {env['netlist']}
{level_text()}
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
ib1 ib1 0 0.5u
ib2 ib2 0 0.5u
ib3 ib3 0 0.5u
ib4 ib4 0 0.5u
ibpk ibpk 0 0.5u
iamp iamp 0 0.5u
ibea ibea 0 0.5u
vpor por 0 pwl(0 {{vdd}} 20u {{vdd}} 20.1u 0)
{selection(code)}
xcore vdd 0 vcm por ib1 ib2 ib3 ib4 ctrl {taps('sel')} {taps('selb')} v1 v2 v3 core
xpk vdd 0 ibpk iamp v1 v3 vcm vpk vrep peakdet
xea vdd 0 ibea vcm por vpk vrep ctrl erramp
ikick 0 v2 pwl(0 0 30u 0 30.1u 30n 31u 30n 31.1u 0)
.control
set num_threads=1
option gmin=1e-15 klu abstol=1e-11 vntol=1e-5
save v(v1)
tran 1u {TUNE_TIME:g}
wrdata {name}.txt v(v1)
.endc
.end
"""
    run_deck(env, name, text, [f"{name}.txt"])
    data = measure.read_wrdata(env["run"] / f"{name}.txt", ["v1"])
    t, v1 = data["time"], data["v1"]
    level = measure.average(t, v1, TUNE_TIME / 2, TUNE_TIME)
    edges = measure.crossings(t, v1, level, "rise")
    if edges.size < SETTLED_CYCLES + 2:
        raise BenchError(f"{name}: {edges.size} cycles of v1, the core did not oscillate")
    times, amplitudes = measure.cycle_amplitudes(t, v1, level, harmonics=1, shortest=SHORTEST_CYCLE)
    last = amplitudes[times > edges[-SETTLED_CYCLES - 1]]
    # The frequency moves by under 1% between 120 and 400 mV. Outside that the amplitude loop
    # has lost control, and the code read here may be a step off, which the whole circuit's
    # own figures then show, so the run goes on with a warning.
    if not 0.12 < float(np.mean(last)) < 0.4:
        print(f"{name}: amplitude {np.mean(last) * 1e3:.0f} mV at the end, not settled near 200 mV",
              file=sys.stderr)
    return measure.frequency(t, v1, level, edges[-SETTLED_CYCLES - 1], SETTLED_CYCLES)


# output current noise of one OTA and its string at 50 kHz, from .noise on the block;
# the core itself has no usable operating point, because it is built to be unstable
def noise_density(env):
    text = ota_block(env, "miota output current noise", env["temp"], env["vdd"])
    text += f"""{selection(MIDDLE_CODE)}
rload out vcm 1k noisy=0
.control
set num_threads=1
option gmin=1e-15
noise v(out) vin lin 2 50k 51k
setplot noise1
let density = onoise_spectrum[0] / 1k
echo "$&density" > noise.txt
.endc
.end
"""
    run_deck(env, "noise", text, ["noise.txt"])
    value = float((env["run"] / "noise.txt").read_text().split()[0])
    if not np.isfinite(value) or value <= 0:
        raise BenchError(f"noise: density {value!r} A/rtHz")
    return value


def grid():
    times = np.arange(RUN_TIME - GRID_SPAN, RUN_TIME, GRID_STEP)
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


def whole_circuit(env, code, noise, start=None, *, switches=True, switch_clock_hz=None,
                  supply_ramp=True):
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
    # white current noise with the density of .noise, held for NOISE_STEP: one OTA's worth
    # into C1 and two into C2; the hold's sinc droop at 50 kHz is made up, and the long
    # step keeps breakpoints few
    sigma = noise / np.sqrt(2 * NOISE_STEP) / np.sinc(TARGET_HZ * NOISE_STEP)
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
inoise1 0 xtop.v2 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma:.4g} 0)
inoise2 0 xtop.v3 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma * np.sqrt(2):.4g} 0)

{loads}
{forcing(start)}

* time points every {GRID_STEP * 1e9:g} ns over the settled cycles, so the switch kick is resolved
vgrid grid 0 pwl({grid()})
rgrid grid 0 1meg

* ngspice cuts trtol to 1 for any XSPICE device, which quadruples the run time of the
* analog part; xtrtol puts back the analog default. The run starts unpowered (uic, every
* node at 0 V), because the operating point at VDD = 0 is ill-posed for the floating gates.
.control
set num_threads=1
set xtrtol=7
option gmin=1e-15 klu abstol=1e-11 vntol=1e-5
save v(VOUT1) v(VOUT2) v(VOUT3) v(CKOUT) i(vvdd) v(xtop.ctrl) v(xtop.v1) v(xtop.v2) v(xtop.v3)
tran 1u {RUN_TIME:g} uic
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
    last = RUN_TIME - 0.5e-3
    swing = [0.5 * float(np.ptp(v[t >= last])) for v in (data["vout1"], data["vout2"], data["vout3"])]
    ctrl = measure.average(t, data["ctrl"], last, RUN_TIME)
    return {
        "f_khz": 0.0,
        "amp_min_mv": measure.smallest(swing) * 1e3,
        "amp_max_mv": measure.largest(swing) * 1e3,
        "startup_ms": RUN_TIME * 1e3,
        "power_uw": -env["vdd"] * measure.average(t, data["ivdd"], last, RUN_TIME) * 1e6,
        "ea_margin_low_mv": ctrl * 1e3,
        "ea_margin_high_mv": (env["vdd"] - ctrl) * 1e3,
    }


def figures(env, data, *, kick=True):
    t = data["time"]
    outputs = [data["vout1"], data["vout2"], data["vout3"]]

    # settled window: ten whole cycles of VOUT1 that end one period before the run does, so
    # that the lagging outputs still complete theirs
    centre = [measure.average(t, v, RUN_TIME / 2, RUN_TIME) for v in outputs]
    edges = measure.crossings(t, outputs[0], centre[0], "rise")
    if edges.size < SETTLED_CYCLES + 4:
        return stopped(env, data, edges.size)
    start = edges[-SETTLED_CYCLES - 3] + 0.5 * (edges[-1] - edges[-2])
    first, stop = edges[-SETTLED_CYCLES - 2], edges[-2]
    centre = [measure.average(t, v, first, stop) for v in outputs]

    result = {
        "f_khz": measure.frequency(t, outputs[0], centre[0], start, SETTLED_CYCLES) / 1e3,
        "phase_deg": measure.phase_deg(t, outputs[0], outputs[1], centre[0], centre[1], start,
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
            settles.append(RUN_TIME)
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


def main():
    start = None
    if len(sys.argv) == 3 and sys.argv[1] == "--start" and sys.argv[2] in ("latched", "ea_low", "ea_high"):
        start = sys.argv[2]
    elif len(sys.argv) != 1:
        raise BenchError(f"usage: osc.py [--start latched|ea_low|ea_high], not {sys.argv[1:]}")
    env = environment()
    gm = gm_curve(env)
    f_middle = core_frequency(env, "trim", TRIM_TEMP, TRIM_VDD, MIDDLE_CODE)
    curve = f_middle * gm / gm[MIDDLE_CODE]
    code = int(np.argmin(np.abs(curve - TARGET_HZ)))
    capacitance = gm[MIDDLE_CODE] / (2 * np.pi * f_middle)
    with (env["run"] / "tuning.txt").open("w") as table:
        table.write(f"# effective C1 = C2 = {capacitance * 1e12:.3f} pF\n")
        for tap in range(TAPS):
            table.write(f"{tap} {gm[tap] * 1e6:.4f} {curve[tap] / 1e3:.3f}\n")

    if code in (0, TAPS - 1):
        print(f"trim code {code} is at the end of the range, so the target may lie beyond it",
              file=sys.stderr)

    # the untrimmed point is a stretch row of the plain corners and points; without it the
    # whole circuit is still measured
    sampled = re.search(r"MC_MM_SWITCH\s*=\s*1", env["header"].read_text(), re.I)
    untrimmed = None
    if start is not None or sampled:
        print("untrimmed point not run: no row reads it under mismatch or a forced start",
              file=sys.stderr)
    else:
        try:
            untrimmed = core_frequency(env, "untrimmed", env["temp"], env["vdd"], MIDDLE_CODE)
        except BenchError as error:
            print(f"untrimmed point not measured: {error}", file=sys.stderr)
    noise = noise_density(env)
    result = figures(env, whole_circuit(env, code, noise, start))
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
