#!/usr/bin/env python3
"""Settled DC of the MI-OTA floating nodes with the inputs swinging fully."""

# Each floating gate and pseudo-resistor well settles where the cycle-averaged current into
# it is zero. Its time constant runs from milliseconds at 85 C to minutes at 27 C, so we don't
# wait for it in a transient. Instead, an AC run gives every floating node's swing at 50 kHz
# (capacitive division, with the loop closed), and a quasi-static run forces each node to
# its DC plus that swing, sweeps the phase in DC analysis and averages the current each node
# draws. The currents are conduction only (channels and junctions), because a DC analysis has
# no capacitor current. A Gauss-Seidel pass of bisections then finds the DC levels at which
# every average is zero.

import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.osc import (BenchError, MIDDLE_CODE, environment, header_text, run_deck,  # noqa: E402
                         selection, taps)
from nenquad.decks import coupling, mean_of  # noqa: E402

AMPLITUDE = 0.2
PHASES = 16
NEWTON_STEPS = 30
PERTURBATION = 5e-3
MAX_STEP = 30e-3
PASSES = 2
TOLERANCE = 1e-3
MIRROR_STEPS = 16

# inputs of each OTA as placed in the core, and the node its output drives
ROLES = {
    "ota1": ("vcm", "vcm", "v1", "v2"),
    "ota2": ("v1", "vcm", "v2", "v3"),
    "ota3": ("vcm", "vcm", "v1", "v3"),
    "ota4": ("vcm", "vcm", "v3", "vcm"),
}
GATES = ["g1", "g2", "g12", "g12s"]
# high-impedance nodes of the OTA itself, forced to their operating point and swing in the
# quasi-static run so that each phase point converges quickly
HELD = ["d2", "ds2", "sense"]
WELLS = [f"w{k}" for k in range(1, 7)]


def node(role, name):
    # floating gates are inside the cell, wells, fb and sense are nets of the bench
    return f"x{role}.{name}" if name in GATES + ["d2", "ds2"] else f"{role}_{name}"


def role_of(name):
    return re.match(r"x?(ota\d)", name).group(1)


def short(name):
    return re.split(r"[._]", name)[-1]


def coupled(role, name):
    # the nodes a floating node is coupled to; its capacitive level is their mean
    inp1, inp2, inn, _ = ROLES[role]
    return coupling(inp1, inp2, inn, node(role, "fb"), cell=lambda part: f"x{role}.{part}",
                    well=lambda part: node(role, part))[node(role, name)]


def reference(role, name):
    return mean_of(coupled(role, name))


def circuit(env, forced, held=None):
    lines = [header_text(env, env["temp"], env["vdd"]),
             f".include {env['netlist']}",
             (ROOT / "spice/core.spice").read_text(),
             "vdd vdd 0 {vdd}", "vcm vcm 0 {vdd/2}", "vpor por 0 0", selection(MIDDLE_CODE)]
    if forced:
        # v1 leads v2 by 90 degrees, v3 is the inverse of v1
        lines += ["vth th 0 0",
                  f"bv1 v1 0 v={{vdd/2}} + {AMPLITUDE}*cos(v(th))",
                  f"bv2 v2 0 v={{vdd/2}} + {AMPLITUDE}*sin(v(th))",
                  f"bv3 v3 0 v={{vdd/2}} - {AMPLITUDE}*cos(v(th))"]
    else:
        lines += [f"vv1 v1 vcm dc 0 ac {AMPLITUDE} 0",
                  f"vv2 v2 vcm dc 0 ac {AMPLITUDE} -90",
                  f"vv3 v3 vcm dc 0 ac {AMPLITUDE} 180"]
    for role, (inp1, inp2, inn, drive) in ROLES.items():
        wells = " ".join(f"{role}_{well}" for well in WELLS)
        lines += [f"i{role} {role}_ib 0 0.5u",
                  f"x{role} vdd 0 {role}_ib vcm por {inp1} {inp2} {inn} {role}_fb {role}_outr "
                  f"{role}_sense {role}_sense {role}_out {wells} {role}_wr miota",
                  f"v{role}_out {role}_out {drive} 0",
                  f"x{role}_wells 0 {wells} {role}_wr well_junctions"]
        if held:
            # the floating nodes' DC through inductors that are open at 50 kHz; g1 follows
            # fb so that the loop still sets outR
            for name in GATES + WELLS:
                target = node(role, name)
                label = target.replace(".", "_")
                lines += [f"bhold_{label} hold_{label} 0 v={reference(role, name)} + {held[target]:.6f}",
                          f"lhold_{label} hold_{label} {target} 1e9"]
        if forced:
            lines.append(f"v{role}_outr {role}_outr {role}_fb 0")
        else:
            lines += [f"v{role}_fb {role}_fb {role}_outr 0",
                      f"x{role}_rset vdd 0 {role}_outr {role}_sense {taps('sel')} {taps('selb')} rset_trim"]
    return lines


def phasors(env, held):
    names = [node(role, name) for role in ROLES for name in GATES + WELLS + HELD + ["fb"]]
    text = "\n".join(["* miota floating nodes: operating point and swing"] + circuit(env, False, held))
    text += f"""
.control
set num_threads=1
op
echo "" > phasors.txt
"""
    for name in names + [f"x{role}.vb12" for role in ROLES]:
        text += f'echo "dc {name} $&v({name})" >> phasors.txt\n'
    text += "ac lin 1 50k 50k\n"
    for index, name in enumerate(names):
        text += f"let re{index} = real(v({name}))\nlet im{index} = imag(v({name}))\n"
        text += f'echo "ac {name} $&re{index} $&im{index}" >> phasors.txt\n'
    text += ".endc\n.end\n"
    # the swing comes from the capacitors, so ngspice's default gmin serves here, and it keeps
    # the operating point from falling back to a transient one
    log = run_deck(env, "phasors", text, ["phasors.txt"])
    if "Transient op started" in log:
        raise BenchError("phasors: no operating point, ngspice fell back to a transient one")
    level, swing = {}, {}
    for line in (env["run"] / "phasors.txt").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "dc" and len(words) == 3:
            level[words[1]] = float(words[2])
        elif words[0] == "ac" and len(words) == 4:
            swing[words[1]] = (float(words[2]), float(words[3]))
        else:
            raise BenchError(f"phasors: cannot read {line!r}")
    missing = [name for name in names if name not in level or name not in swing]
    if missing:
        raise BenchError(f"phasors: no value for {missing[:4]}")
    return level, swing


class Session:
    """One ngspice in pipe mode, holding the quasi-static circuit."""

    def __init__(self, env, level, swing):
        self.names = list(swing)
        lines = ["* miota floating nodes, quasi-static"] + circuit(env, True)
        for index, name in enumerate(self.names):
            real, imaginary = swing[name]
            lines += [f"vdc{index} dc{index} 0 {level[name]:.6f}",
                      f"bforce{index} force{index} 0 v=v(dc{index}) + {real:.6g}*cos(v(th)) "
                      f"- {imaginary:.6g}*sin(v(th))",
                      f"vsense{index} force{index} {name} 0"]
        # Each leakage mirror's gate carries no swing, so a source holds it where the current
        # it has to give is zero. ngspice's own operating point cannot find the femtoamperes of
        # the mirror from the junction defaults at this gmin.
        lines += [f"vwr{role} {role}_wr 0 {{vdd}}" for role in ROLES]
        lines.append(".end")
        deck = env["run"] / "forced.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.log = (env["run"] / "forced.log").open("w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=env["run"], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0
        self.options = "option gmin=1e-18 abstol=1e-20 reltol=1e-5"
        self.command(f"source {deck.name}\n{self.options}")
        self.vdd = env["vdd"]
        self.mirrors = self.hold_mirrors()
        self.command(self.hold_text())

    def hold_text(self):
        return "\n".join(f"alter vwr{role} dc={value:.7f}" for role, value in self.mirrors.items())

    def hold_mirrors(self):
        # bisection on every mirror at once: above its level the replica well draws current
        # from the source, below it the diode drives more into the source than the well takes
        low = {role: self.vdd - 1.0 for role in ROLES}
        high = {role: self.vdd for role in ROLES}
        for step in range(MIRROR_STEPS + 1):
            trial = {role: (low[role] + high[role]) / 2 if step else high[role] for role in ROLES}
            drawn = self.mirror_currents(trial)
            if step == 0:
                if all(drawn[role] <= 0 for role in ROLES):
                    return trial
                continue
            for role in ROLES:
                if drawn[role] > 0:
                    high[role] = trial[role]
                else:
                    low[role] = trial[role]
        return {role: (low[role] + high[role]) / 2 for role in ROLES}

    def mirror_currents(self, levels):
        # current each held mirror gate takes from its source, positive above the mirror's level
        commands = [f"alter vwr{role} dc={value:.7f}" for role, value in levels.items()]
        commands.append("op")
        commands += [f"print i(vwr{role})" for role in ROLES]
        commands.append("destroy all")
        result = {}
        for line in self.command("\n".join(commands)):
            found = re.match(r"\s*i\(vwr(ota\d)\)\s*=\s*(\S+)", line)
            if found:
                result[found.group(1)] = -float(found.group(2))
            elif re.search(r"transient op started", line, re.I) or (
                    re.search(r"error|singular", line, re.I) and not line.lstrip().startswith("Warning")):
                raise BenchError(f"leakage mirror: {line.strip()}")
        if sorted(result) != sorted(ROLES):
            raise BenchError(f"leakage mirror: {len(result)} currents read, expected {len(ROLES)}")
        return result

    def command(self, text):
        self.count += 1
        marker = f"END{self.count}"
        self.process.stdin.write(f"{text}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return output
            output.append(line)
        raise BenchError(f"ngspice ended early; see {self.log.name}")

    def currents(self, values):
        # average current each forced node draws, at the given DC levels
        commands = [f"alter vdc{index} dc={values[name]:.7f}" for index, name in enumerate(self.names)]
        step = 6.283185307 / PHASES
        # the stop lies half a step past the last phase, so that rounding keeps all PHASES points
        commands.append(f"dc vth 0 {step * (PHASES - 0.5):.7f} {step:.7f}")
        commands += [f"print mean(i(vsense{index}))" for index in range(len(self.names))]
        commands.append("destroy all")
        try:
            return self.sweep(commands)
        except BenchError as error:
            # A sweep that starts from the last one's solution can lose its way where the same
            # point converges from the junction defaults, so it is run once more from a reset
            # circuit, which forgets the altered sources.
            print(f"quasi-static run again after a reset: {error}")
            self.command(f"reset\n{self.options}\n{self.hold_text()}")
            return self.sweep(commands)

    def sweep(self, commands):
        result = {}
        for line in self.command("\n".join(commands)):
            found = re.match(r"\s*mean\(i\(vsense(\d+)\)\)\s*=\s*(\S+)", line)
            if found:
                result[self.names[int(found.group(1))]] = float(found.group(2))
            elif re.search(r"error|singular|too small|failed", line, re.I) and not line.lstrip().startswith("Warning"):
                raise BenchError(f"quasi-static run: {line.strip()}")
            elif re.search(r"transient op started", line, re.I):
                raise BenchError("quasi-static run: no DC point, ngspice fell back to a transient one")
            elif re.match(r"\s*No. of Data Rows\s*:\s*(\d+)", line) and int(line.split(":")[1]) != PHASES:
                raise BenchError(f"quasi-static run: {line.strip()}, expected {PHASES}")
        if len(result) != len(self.names):
            raise BenchError(f"quasi-static run: {len(result)} currents read, expected {len(self.names)}")
        return result

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.wait(timeout=60)
        self.log.close()


def evaluate(role, name, values, level):
    # the capacitive level on the solved levels; the core's inputs sit at vcm for DC
    known = dict(values, v1=level["vcm"], v2=level["vcm"], v3=level["vcm"], vcm=level["vcm"])
    known[f"x{role}.vb12"] = level[f"x{role}.vb12"]
    ends = coupled(role, name)
    return sum(known[end] for end in ends) / len(ends)


def solve(session, values, level):
    # Newton on each OTA's floating nodes and fb at once (the OTAs don't interact here):
    # zero average current into every well and gate, and g1 - g2 at the pair's own
    # offset, which is what the outR loop holds. The currents are exponential in the
    # levels, so the Jacobian is taken afresh every step and the step is limited.
    unknowns = {role: [node(role, name) for name in WELLS + GATES + ["fb"]] for role in ROLES}
    offset = {role: level[node(role, "g1")] - level[node(role, "g2")] for role in ROLES}

    def residuals(trial):
        drawn = session.currents(trial)
        result = {}
        for role, names in unknowns.items():
            gap = trial[node(role, "g1")] - trial[node(role, "g2")] - offset[role]
            result[role] = numpy.array([drawn[name] for name in names[:-1]] + [gap])
        return result

    for iteration in range(NEWTON_STEPS):
        base = residuals(values)
        jacobian = {role: numpy.zeros((len(names), len(names))) for role, names in unknowns.items()}
        for column in range(len(WELLS + GATES) + 1):
            trial = dict(values)
            for names in unknowns.values():
                trial[names[column]] += PERTURBATION
            moved = residuals(trial)
            for role in ROLES:
                jacobian[role][:, column] = (moved[role] - base[role]) / PERTURBATION
        largest = 0.0
        for role, names in unknowns.items():
            scale = numpy.abs(jacobian[role]).max(axis=1)
            if not numpy.all(scale > 0):
                raise BenchError(f"{role}: a floating node draws no current that depends on the levels")
            step = numpy.linalg.solve(jacobian[role] / scale[:, None], -base[role] / scale)
            limit = numpy.abs(step).max()
            if limit > MAX_STEP:
                step *= MAX_STEP / limit
            for name, change in zip(names, step):
                values[name] += change
            if numpy.abs(step).max() > largest:
                largest = numpy.abs(step).max()
                where = names[int(numpy.abs(step).argmax())]
        print(f"step {iteration + 1}: largest change {largest * 1e3:.3f} mV at {where}")
        if largest < TOLERANCE:
            return
    raise BenchError(f"floating nodes still moving by {largest * 1e3:.3f} mV after {NEWTON_STEPS} steps")


def main():
    env = environment()
    vcm = env["vdd"] / 2
    floating = [node(role, name) for role in ROLES for name in GATES + WELLS]
    held = {name: 0.0 for name in floating}
    values = None

    # the swing depends on the operating point, and that on the settled levels: two passes
    for attempt in range(PASSES):
        level, swing = phasors(env, held)
        level["vcm"] = vcm
        if values is None:
            values = {name: level[name] for name in swing}
        else:
            values.update({name: level[name] for name in swing if name not in values or
                           any(name.endswith(held_name) for held_name in HELD)})
        print(f"pass {attempt + 1}")
        session = Session(env, level, swing)
        print("leakage mirror gates " + ", ".join(f"{role} {value:.4f} V" for role, value in session.mirrors.items()))
        try:
            solve(session, values, level)
        finally:
            session.close()
        held = {name: values[name] - evaluate(role_of(name), short(name), values, level)
                for name in floating}

    # each gate against its capacitive level; an input reaches a gate by the share of OTA2's
    # g2 in v1's swing, so a gate error is outR's times that share
    share = abs(complex(*swing[node("ota2", "g2")])) / AMPLITUDE
    print(f"share of an input on its gate {share:.4f}")
    if not 0.2 < share < 0.55:
        raise BenchError(f"share of an input on its gate {share:.3f}, outside 0.2 to 0.55")
    out_error, gate_error, sink_error = [], [], []
    for role, (inp1, inp2, inn, _) in ROLES.items():
        outr = values[node(role, "fb")]
        error1 = values[node(role, "g1")] - (vcm + share * (outr - vcm))
        error2 = values[node(role, "g2")] - vcm
        vb12 = level[f"x{role}.vb12"]
        sinks = [values[node(role, "g12")] - vb12, values[node(role, "g12s")] - vb12]
        print(f"{role}: g1 {error1 * 1e3:+.2f} mV, g2 {error2 * 1e3:+.2f} mV, "
              f"outR {(error2 - error1) / share * 1e3:+.2f} mV, sink gates {sinks[0] * 1e3:+.2f} "
              f"{sinks[1] * 1e3:+.2f} mV, wells "
              + " ".join(f"{(values[node(role, well)] - evaluate(role, well, values, level)) * 1e3:+.0f}"
                       for well in WELLS) + " mV from their ends' mean")
        out_error.append(abs((error2 - error1) / share))
        gate_error += [abs(error1), abs(error2)]
        sink_error += [abs(value) for value in sinks]
    print(f"fg_out_mv = {max(out_error) * 1e3:.3f}")
    print(f"fg_gate_mv = {max(gate_error) * 1e3:.3f}")
    print(f"fg_sink_mv = {max(sink_error) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"miota_fg bench failed: {error}", file=sys.stderr)
        sys.exit(1)
