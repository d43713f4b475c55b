"""Block decks through signoff's corner header and netlist, shared by the benches and the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nenquad import measure

ROOT = Path(__file__).resolve().parents[1]

TAPS = 16
MIDDLE_CODE = 8
TARGET_HZ = 50e3
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TUNE_TIME = 3e-3
SETTLED_CYCLES = 10
# noise at the start crosses the mid level more than once a cycle; no trim code runs above 70 kHz
SHORTEST_CYCLE = 1 / 70e3

# levels above the leaf cells, in the order ngspice must read them
LEVELS = ["spice/core.spice", "rtl/testmode_cosim.spice", "spice/nenquad.spice"]
# ngspice lowercases the strings of a .model line, so d_cosim gets the Icarus program under a
# lowercase name in the run folder; a clone under a path with capitals would lose the logic
PROGRAM = ROOT / "build" / "cosim" / "testmode.vvp"
PROGRAM_LINK = "testmode_logic.vvp"
# what ngspice prints when the co-simulated logic has not loaded; its ports are then missing,
# and the shim's thread can leave the run waiting for ever
COSIM_FAULTS = r"mismatched XSPICE/co-simulator|Unable to open input file|Icarus shim failed"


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


def level_body(name):
    body = (ROOT / name).read_text().replace(f"$ROOT/{PROGRAM.relative_to(ROOT)}",
                                             f"./{PROGRAM_LINK}").replace("$ROOT", str(ROOT))
    return re.sub(r"^\s*\.include\s+(spice/core\.spice|rtl/testmode_cosim\.spice)\s*$", "",
                  body, flags=re.M | re.I)


def level_text():
    return "\n".join(level_body(name) for name in LEVELS)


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


def log_faults(body):
    """Lines of an ngspice log that make its run void."""
    return [line for line in body.splitlines()
            if re.search(r"\berror\b|could not find|singular matrix|timestep too small", line, re.I)
            or re.search(COSIM_FAULTS, line)]


def run_deck(env, name, text, outputs):
    deck = env["run"] / f"{name}.sp"
    log = env["run"] / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (env["run"] / output).unlink(missing_ok=True)
    if PROGRAM_LINK in text:
        if not PROGRAM.is_file():
            raise BenchError(f"{name}: {PROGRAM} is missing; make cosim builds it")
        link = env["run"] / PROGRAM_LINK
        link.unlink(missing_ok=True)
        link.symlink_to(PROGRAM)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["run"],
                            stdout=log.open("w"), stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    failed = log_faults(body)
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
xota vdd 0 ib vcm por vcm vcm inn outr outr sense sense out w1 w2 w3 w4 w5 w6 wr miota
xwells 0 w1 w2 w3 w4 w5 w6 wr well_junctions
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
    return core_run(env, name, temp, vdd, code)["f_hz"]


def core_run(env, name, temp, vdd, code):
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
xpk vdd 0 ibpk iamp v1 v3 vcm vpk vrep cenf cmf peakdet
xea vdd 0 ibea vcm por vpk vrep ctrl cmf cenf erramp
ikick 0 v2 pwl(0 0 30u 0 30.1u 30n 31u 30n 31.1u 0)
.control
set num_threads=1
option gmin=1e-15 klu abstol=1e-11 vntol=1e-5
save v(v1) v(v2)
tran 1u {TUNE_TIME:g}
wrdata {name}.txt v(v1) v(v2)
.endc
.end
"""
    run_deck(env, name, text, [f"{name}.txt"])
    data = measure.read_wrdata(env["run"] / f"{name}.txt", ["v1", "v2"])
    t, v1, v2 = data["time"], data["v1"], data["v2"]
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
    start = edges[-SETTLED_CYCLES - 2]
    centre = measure.average(t, v2, start, edges[-1])
    return {"f_hz": measure.frequency(t, v1, level, edges[-SETTLED_CYCLES - 1], SETTLED_CYCLES),
            "phase_deg": measure.phase_deg(t, v1, v2, level, centre, start, SETTLED_CYCLES)}


def coupling(inp1, inp2, inn, fb, cell, well):
    """The nodes each floating node of a miota is coupled to; its capacitive level is their mean.

    cell(name) names a node inside the miota instance and well(name) one of its well nets."""
    vb12 = cell("vb12")
    return {cell("g1"): (inn, fb), cell("g2"): (inp1, inp2), cell("g12"): (vb12,), cell("g12s"): (vb12,),
            well("w1"): (inp1, cell("g2")), well("w2"): (inp2, cell("g2")),
            well("w3"): (inn, cell("g1")), well("w4"): (fb, cell("g1")),
            well("w5"): (vb12, cell("g12")), well("w6"): (vb12, cell("g12s"))}


def mean_of(ends):
    # a behavioural expression for the mean voltage of some nodes
    return "(" + " + ".join(f"v({end})" for end in ends) + f")/{len(ends)}"


# output current noise of one OTA and its string at 50 kHz, from .noise on the block;
# the core itself has no usable operating point, because it is built to be unstable.
# ota_block wires OTA1: these are the miota's inp1, inp2, inn and fb, and its wells are bench nets
NOISE_WIRING = ("vcm", "vcm", "inn", "outr")
NOISE_OP_LIMIT = 20e-3


def noise_density(env):
    # The operating point of the OTA leaves its floating nodes where leakage puts them, which
    # at -20 C is far from where the power-on pulse sets them in the chip (outR 250 mV off at
    # ss_cold). They are held at their capacitive levels through inductors that are open at
    # 50 kHz, and outR must then sit at vcm, or the density belongs to another state.
    levels = coupling(*NOISE_WIRING, cell=lambda name: f"xota.{name}", well=lambda name: name)
    holds = "\n".join(f"bhold{index} hold{index} 0 v={mean_of(ends)}\nlhold{index} hold{index} {node} 1e9"
                       for index, (node, ends) in enumerate(levels.items()))
    text = ota_block(env, "miota output current noise", env["temp"], env["vdd"])
    text += f"""{selection(MIDDLE_CODE)}
{holds}
rload out vcm 1k noisy=0
.control
set num_threads=1
option gmin=1e-15
op
let outr_off = v(outr) - v(vcm)
echo "$&outr_off" > noise_op.txt
noise v(out) vin lin 2 50k 51k
setplot noise1
let density = onoise_spectrum[0] / 1k
echo "$&density" > noise.txt
.endc
.end
"""
    log = run_deck(env, "noise", text, ["noise.txt", "noise_op.txt"])
    if re.search(r"transient op started", log, re.I):
        raise BenchError("noise: the operating point came from ngspice's transient fallback")
    offset = float((env["run"] / "noise_op.txt").read_text().split()[0])
    if not abs(offset) <= NOISE_OP_LIMIT:
        raise BenchError(f"noise: outR {offset * 1e3:.1f} mV from vcm at the operating point")
    value = float((env["run"] / "noise.txt").read_text().split()[0])
    if not np.isfinite(value) or value <= 0:
        raise BenchError(f"noise: density {value!r} A/rtHz")
    return value
