#!/usr/bin/env python3
"""outR loop margin of each MI-OTA, broken in place in the core with its real loads."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.osc import (BenchError, MIDDLE_CODE, TAPS, TARGET_HZ, environment,  # noqa: E402
                         header_text, run_deck, selection, taps)
from nenquad import measure  # noqa: E402
from nenquad.decks import coupling, mean_of  # noqa: E402

AMPLITUDE = 0.2
STATE_TOLERANCE = 0.02
PIN_TOLERANCE = 1e-3
PIN_HENRY = 1e6
HOLD_HENRY = 1e9
RAMP_CYCLES = 2
CORE_PORTS = ("vcm", "v1", "v2", "v3")

# phase of the swing, with v1 = A sin, v2 = -A cos and v3 = -v1: v1 at either peak,
# and v1 - v2 (OTA2's outR) at either peak
STATES = {"centre": None, "v1_high": 90.0, "v1_low": 270.0, "outr2_high": 45.0, "outr2_low": 225.0}

# nets that sources drive, which take no pin
DRIVEN = {"vdd", "vcm", "ctrl", "por"} | {f"sel{tap}" for tap in range(TAPS)} | {f"selb{tap}" for tap in range(TAPS)}


def core_otas():
    # nets of every MI-OTA instance in the core, in miota's port order
    ports = ("vdd vss ib vcm por inp1 inp2 inn fb outr sense sensefb out "
             "w1 w2 w3 w4 w5 w6 wr").split()
    otas = {}
    text = re.sub(r"\n\+", " ", (ROOT / "spice/core.spice").read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] == "miota":
            if len(words) != len(ports) + 2:
                raise BenchError(f"core.spice: cannot read {line.strip()!r}")
            otas[words[0][1:]] = dict(zip(ports, words[1:-1]))
    if len(otas) != 4:
        raise BenchError(f"core.spice: {len(otas)} MI-OTAs found, expected 4")
    return otas


def top_name(net):
    return net if net in CORE_PORTS else f"xcore.{net}"


def swing(phase):
    # v2 and v3 less vcm at a phase of the swing
    if phase is None:
        return 0.0, 0.0
    angle = np.radians(phase)
    return -AMPLITUDE * np.cos(angle), -AMPLITUDE * np.sin(angle)


def expected_levels(otas, vcm, phase, found):
    # v2 and v3 where they are driven, each sense node at vcm, and each outR (OTA4's is v1)
    # at inp1 + inp2 - inn of the levels found on its inputs, so that every OTA answers for its own error
    offset2, offset3 = swing(phase)
    levels = {"vcm": vcm, "v2": vcm + offset2, "v3": vcm + offset3}
    for nets in otas.values():
        levels[nets["sense"]] = vcm
        first, second, negative = (vcm if net == "vcm" else found[top_name(net)]
                                   for net in (nets["inp1"], nets["inp2"], nets["inn"]))
        levels[nets["outr"]] = first + second - negative
    return levels


def core_text(broken=None):
    text = (ROOT / "spice/core.spice").read_text()
    if broken is None:
        return text

    # give the OTA its own fb net; everything else stays as drawn
    ota, nets = broken
    pattern = rf"^(x{ota} (?:\S+ ){{8}}){nets['fb']} {nets['outr']} "
    text, count = re.subn(pattern, rf"\1fb_break {nets['outr']} ", text, flags=re.M)
    if count != 1:
        raise BenchError(f"{ota}: instance line not found in core.spice")
    return text.replace(".subckt core vdd vss vcm por", ".subckt core vdd vss vcm por fb_break")


def fixture(env, title, core, break_port=""):
    return f"""* {title}
{header_text(env, env['temp'], env['vdd'])}
.include {env['netlist']}
{core}
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
ib1 ib1 0 0.5u
ib2 ib2 0 0.5u
ib3 ib3 0 0.5u
ib4 ib4 0 0.5u
ibuf1 ibuf1 0 0.5u
ibuf2 ibuf2 0 0.5u
ibuf3 ibuf3 0 0.5u
icomp icomp 0 0.5u
ipk ipk 0 0.5u
iamp iamp 0 0.5u
vpor por 0 0
vctrl ctrl 0 {{vdd/2 + 0.5}}
{selection(MIDDLE_CODE)}
xcore vdd 0 vcm por {break_port}ib1 ib2 ib3 ib4 ctrl {taps('sel')} {taps('selb')} v1 v2 v3 core

* loads of the oscillator nodes: buffers, comparator and peak detector
xbuf1 vdd 0 ibuf1 v1 vout1 outbuf
xbuf2 vdd 0 ibuf2 v2 vout2 outbuf
xbuf3 vdd 0 ibuf3 v3 vout3 outbuf
cout1 vout1 0 2p
cout2 vout2 0 2p
cout3 vout3 0 2p
xcomp vdd 0 icomp v1 vcm ckout comp
xpk vdd 0 ipk iamp v1 v3 vcm vpk vrep cenf cmf peakdet
"""


def holds(otas):
    # every floating node of each OTA, held at DC at its capacitive level
    lines = []
    for ota, nets in otas.items():
        ports = [top_name(nets[port]) for port in ("inp1", "inp2", "inn", "fb")]
        levels = coupling(*ports, cell=lambda part: f"xcore.x{ota}.{part}",
                          well=lambda part: top_name(nets[part]))
        for index, (node, ends) in enumerate(levels.items()):
            lines.append(f"bhold_{ota}_{index} hold_{ota}_{index} 0 v={mean_of(ends)}\n"
                         f"lhold_{ota}_{index} hold_{ota}_{index} {node} {HOLD_HENRY:g}")
    return "\n".join(lines)


def no_transient_op(name, log):
    if re.search(r"transient op started|source stepping failed", log, re.I):
        raise BenchError(f"{name}: no DC operating point, ngspice fell back to a transient one")


# Every node at the DC point and at four instants of the swing. The class AB gates move
# only through their capacitors, so a DC point with v2 and v3 held off vcm is not a state
# the core passes through. We drive v2 and v3 along the swing from the DC point instead,
# and the AC runs pin every node at the instant's value.
def core_states(env, otas):
    vcm = env["vdd"] / 2
    period = 1 / TARGET_HZ
    ramp = RAMP_CYCLES * period
    omega = 2 * np.pi * TARGET_HZ
    text = fixture(env, "core states: DC point, then v2 and v3 driven along the swing", core_text())
    text += f"""
* the swing grows from nothing, so that the floating gates keep their DC charge
bv2 v2 0 v = {vcm:g} - {AMPLITUDE:g}*min(time/{ramp:g}, 1)*cos({omega:.8g}*time)
bv3 v3 0 v = {vcm:g} - {AMPLITUDE:g}*min(time/{ramp:g}, 1)*sin({omega:.8g}*time)

* The operating point converges only with the default gmin, whose 1 TOhm at -20 C outweighs
* the pseudo-resistors and left the gates of ss_cold 145 mV low. The floating nodes start
* where the power-on pulse puts them instead, through inductors that are open in the swing.
{holds(otas)}

* KLU here too: with Sparse the transient's own operating point stopped at ff_hot on a
* well diode once the Rset strings carried their lead capacitor
.control
set num_threads=1
set filetype=ascii
option gmin=1e-12 klu
op
write states_op.raw
tran 20n {ramp + period:g} {ramp:g} 20n
write states_tran.raw
.endc
.end
"""
    no_transient_op("states", run_deck(env, "states", text, ["states_op.raw", "states_tran.raw"]))
    centre = measure.read_raw(env["run"] / "states_op.raw")
    swept = measure.read_raw(env["run"] / "states_tran.raw")

    nodes = [name[2:-1] for name in centre if name.startswith("v(") and "#" not in name]
    nodes = [node for node in nodes if node not in DRIVEN and not node.startswith("hold_")]
    for node in ("v1", "v2", "v3"):
        if node not in nodes:
            raise BenchError(f"states: {node} missing from the operating point")

    states = {}
    for state, phase in STATES.items():
        if phase is None:
            states[state] = {node: float(centre[f"v({node})"][0]) for node in nodes}
            continue
        instant = ramp + phase / 360.0 * period
        time = swept["time"]
        if not time[0] <= instant <= time[-1]:
            raise BenchError(f"states: {state} at {instant:g} s is outside the run")
        states[state] = {node: float(np.interp(instant, time, swept[f"v({node})"])) for node in nodes}
    return nodes, states


def control(ota, driver, nodes, states, checked):
    lines = []
    for index, (state, levels) in enumerate(states.items()):
        voltage_plot = f"ac{2 * index + 1}"
        lines.append(f"* {state}")
        lines += [f"alter vpin{number} dc={levels[node]:.9g}" for number, node in enumerate(nodes)]
        lines.append("op")
        lines += [f"let level{number} = v({top_name(net)})" for number, net in enumerate(checked)]
        values = " ".join(f"$&level{number}" for number in range(len(checked)))
        lines += [
            f'echo "{state} {values}" >> {ota}_op.txt',
            "alter iinj acmag=0",
            "alter vinj acmag=1",
            "ac dec 20 1k 1g",
            f"let tv = -v({driver})/v(fb_break)",
            "alter vinj acmag=0",
            "alter iinj acmag=1",
            "ac dec 20 1k 1g",
            "let ti = i(vinj)/(1 - i(vinj))",
            f"let loop = ({voltage_plot}.tv*ti - 1)/({voltage_plot}.tv + ti + 2)",
            "let mag = db(loop)",
            "let ph = 180/pi*cph(loop)",
            f"meas ac ugf{index} when mag=0 fall=last",
            f"meas ac phase{index} find ph when mag=0 fall=last",
            f'echo "{state} $&ugf{index} $&phase{index}" >> {ota}.txt',
        ]
    return "\n".join(lines)


def read_table(path, columns):
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != columns + 1 or words[0] not in STATES:
            raise BenchError(f"{path.name}: cannot read {line.strip()!r}")
        try:
            rows[words[0]] = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path.name}: cannot read {line.strip()!r}") from None
    if list(rows) != list(STATES):
        raise BenchError(f"{path.name}: states {list(rows)}, expected {list(STATES)}")
    return rows


def margins(env, ota, nets, nodes, states, checked):
    driver = top_name(nets["outr"])
    pins = "\n".join(f"vpin{number} pin{number} 0 {states['centre'][node]:.9g}\n"
                     f"lpin{number} pin{number} {node} {PIN_HENRY:g}"
                     for number, node in enumerate(nodes))
    text = fixture(env, f"{ota} outR loop, Middlebrook double injection",
                   core_text((ota, nets)), "fb_break ")
    text += f"""
* every node but the fed-back input pinned at its state through {PIN_HENRY:g} H,
* a short at DC and over a gigaohm from 1 kHz up
{pins}

* break: vinj from the driver to the fed-back input, iinj into the input side
vinj fb_break {driver} dc 0 ac 0
iinj 0 fb_break dc 0 ac 0

* KLU, as in the states deck
.control
set num_threads=1
option gmin=1e-15 klu
{control(ota, driver, nodes, states, checked)}
.endc
.end
"""
    no_transient_op(ota, run_deck(env, ota, text, [f"{ota}.txt", f"{ota}_op.txt"]))

    # the pins must have set the state
    for state, values in read_table(env["run"] / f"{ota}_op.txt", len(checked)).items():
        for net, value in zip(checked, values):
            if abs(value - states[state][top_name(net)]) > PIN_TOLERANCE:
                raise BenchError(f"{ota} {state}: {net} pinned at {value:.4f} V, "
                                 f"not {states[state][top_name(net)]:.4f} V")

    # cph unwraps, and the oscillator's own loop adds whole turns below 100 kHz, so wrap the margin
    results = read_table(env["run"] / f"{ota}.txt", 2)
    return {state: (ugf, (phase + 360.0) % 360.0 - 180.0) for state, (ugf, phase) in results.items()}


def main():
    env = environment()
    otas = core_otas()
    vcm = env["vdd"] / 2
    checked = ["v1", "v2", "v3"]
    checked += [nets["outr"] for nets in otas.values() if nets["outr"] not in checked]
    checked += [nets["sense"] for nets in otas.values()]

    # the states must be those of the swing, within the tolerance
    nodes, states = core_states(env, otas)
    problems = []
    for state, phase in STATES.items():
        expected = expected_levels(otas, vcm, phase, states[state])
        shown = []
        for net in checked:
            value = states[state][top_name(net)]
            error = value - expected[net]
            shown.append(f"{net} {value:.4f} ({error * 1e3:+.1f} mV)")
            if abs(error) > STATE_TOLERANCE:
                problems.append(f"{state}: {net} at {value:.4f} V, {error * 1e3:+.1f} mV from {expected[net]:.4f} V")
        print(f"state {state}, V: " + ", ".join(shown))

    # margins off a wrong state are shown, but give no figure
    table = {ota: margins(env, ota, nets, nodes, states, checked) for ota, nets in otas.items()}
    for ota, found in table.items():
        for state, (ugf, pm) in found.items():
            print(f"{ota} {state}: unity gain {ugf / 1e6:.2f} MHz, margin {pm:.1f} deg")
    if problems:
        raise BenchError(f"state off by more than {STATE_TOLERANCE * 1e3:.0f} mV: " + "; ".join(problems))

    worst = {state: min((table[ota][state][1], ota) for ota in table) for state in STATES}
    for state, (pm, ota) in worst.items():
        print(f"smallest margin at {state} in {ota}")
        print(f"pm_{state}_deg = {pm:.2f}")
    pm, state = min((pm, state) for state, (pm, _) in worst.items())
    print(f"smallest margin of all at {state}")
    print(f"pm_deg = {pm:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"ota_loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
