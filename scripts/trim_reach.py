#!/usr/bin/env python3
"""Trim reach of the Rset strings over every pairing of transistor and passive corners.

Each pairing gets the osc bench's trim search (tuning curve from the block, effective C from
the core at the middle code), then the core with its amplitude loop at the chosen code at
-20 and 85 C and 1.7 and 1.9 V. The table goes to build/trim_reach.md.
"""

import argparse
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import osc  # noqa: E402

PROCESSES = ["ss", "tt", "ff"]
PASSIVES = ["low", "typical", "high"]
POINTS = [(-20.0, 1.7), (-20.0, 1.9), (85.0, 1.7), (85.0, 1.9)]
LIMITS_HZ = (46.5e3, 53.5e3)

# the leaves under core.spice and the amplitude loop; the levels above name more cells,
# which ngspice never expands here
CELLS = ["miota", "rset_trim", "rset_damp", "cint", "peakdet", "erramp", "trim_dec", "bias",
         "por", "vcm_buf", "outbuf", "comp"]
STANDARD_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand4_1"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

WORKERS = 2


class ReachError(Exception):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


def corner_header(process, passives, kit, seed=None):
    """Model includes as signoff writes them, at 27 C and 1.8 V; mismatch only with a seed."""
    if process not in PROCESSES or passives not in PASSIVES:
        raise ReachError(f"no corner {process!r} with passives {passives!r}")
    parameters = {"low": "low", "typical": "nom", "high": "high"}[passives]
    rescap = {"low": "res_low__cap_low", "typical": "res_typical__cap_typical",
              "high": "res_high__cap_high"}[passives]
    lines = [f"* {process} devices, passives {passives}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    names = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    names += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in names:
        if not (kit / name).is_file():
            raise ReachError(f"kit file {kit / name} is missing")
        lines.append(f".include {kit / name}")
    lines += [f".option seed={1 if seed is None else seed}", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def standard_cells(kit):
    library = kit.parents[1] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise ReachError(f"{library} is missing")
    text, keep = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            keep = words[1] in STANDARD_CELLS
        if keep:
            text.append(line)
        if words[:1] == [".ends"]:
            keep = False
    missing = [name for name in STANDARD_CELLS if f".subckt {name} " not in "\n".join(text)]
    if missing:
        raise ReachError(f"standard cells not found: {missing}")
    return "\n".join(text) + "\n"


def cell_netlist(folder, kit):
    text = ["* leaf cells for the trim reach", standard_cells(kit)]
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise ReachError(f"{path} is missing; run make netlists")
        text.append(path.read_text())
    return "\n".join(text)


def choose_code(gm, f_middle):
    """Tuning curve and code as the osc bench takes them."""
    gm = np.asarray(gm, dtype=float)
    if gm.shape != (osc.TAPS,) or not np.all(np.isfinite(gm)) or not np.all(gm > 0):
        raise ReachError(f"tuning curve needs {osc.TAPS} positive figures, got {gm}")
    if not np.isfinite(f_middle) or f_middle <= 0:
        raise ReachError(f"middle-code frequency {f_middle!r}")
    curve = f_middle * gm / gm[osc.MIDDLE_CODE]
    return int(np.argmin(np.abs(curve - osc.TARGET_HZ))), curve


def extremes(points):
    """Lowest and highest frequency, each with its point, from {(temp, vdd): hz}."""
    if not points:
        raise ReachError("no points")
    for point, value in points.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise ReachError(f"no frequency at {point}")
    low = min(points, key=points.get)
    high = max(points, key=points.get)
    return (low, points[low]), (high, points[high])


def string_resistance(env, figures=True):
    """Both strings alone between ideal vcm sources at every code, the triode pair off."""
    text = f"""* rset_trim and rset_damp at every code
{osc.header_text(env, osc.TRIM_TEMP, osc.TRIM_VDD)}
.include {env['netlist']}
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
vctrl ctrl 0 0
va a vcm dc 0 ac 1
vb b vcm 0
vda da vcm dc 0 ac 1
vdb db vcm 0
xtrim vdd 0 a b {osc.taps('sel')} {osc.taps('selb')} rset_trim
xdamp vdd 0 da db ctrl vcm {osc.taps('sel')} {osc.taps('selb')} rset_damp
.param code={osc.MIDDLE_CODE}
"""
    for tap in range(osc.TAPS):
        text += f"vsel{tap} sel{tap} 0 {{(code == {tap}) ? vdd : 0}}\n"
        text += f"vselb{tap} selb{tap} 0 {{(code == {tap}) ? 0 : vdd}}\n"
    text += f"""
.control
set num_threads=1
option gmin=1e-15
echo "" > string.txt
foreach code {' '.join(str(tap) for tap in range(osc.TAPS))}
  alterparam code=$code
  reset
  ac lin 1 50k 50k
  let trim = 1/real(i(vb))
  let damp = 1/real(i(vdb))
  echo "$code $&trim $&damp" >> string.txt
end
.endc
.end
"""
    osc.run_deck(env, "string", text, ["string.txt"])
    rows = [line.split() for line in (env["run"] / "string.txt").read_text().splitlines() if line.strip()]
    if len(rows) != osc.TAPS or any(len(row) != 3 for row in rows):
        raise ReachError(f"string: {len(rows)} codes measured, expected {osc.TAPS}")
    values = np.abs(np.array([[float(word) for word in row[1:]] for row in rows]))
    if not figures:
        return values[:, 0], values[:, 1]
    return string_figures(values[:, 0], values[:, 1])


def string_figures(trim, damp):
    """Largest step, reach and the damp ratio from the resistances at codes 0 to 15."""
    trim, damp = np.asarray(trim, dtype=float), np.asarray(damp, dtype=float)
    for name, ohms in (("rset_trim", trim), ("rset_damp", damp)):
        if ohms.shape != (osc.TAPS,) or not np.all(np.isfinite(ohms)) or not np.all(ohms > 0):
            raise ReachError(f"{name}: needs {osc.TAPS} positive resistances, got {ohms}")
        if not np.all(np.diff(ohms) < 0):
            raise ReachError(f"{name}: resistance does not fall with the code: {ohms}")
    ratio = damp / trim
    return {"string_step": float(np.max(trim[:-1] / trim[1:]) - 1),
            "string_reach": float(trim[0] / trim[-1]),
            "ratio_min": float(np.min(ratio)), "ratio_max": float(np.max(ratio)),
            "rset_middle": float(trim[osc.MIDDLE_CODE])}


def block_gm(env, name, temp, vdd, code):
    """Transconductance of one OTA and its string at 50 kHz, at one code and point."""
    text = osc.ota_block(env, f"miota and rset_trim at code {code}", temp, vdd)
    text += f"""{osc.selection(code)}
vout out vcm 0
.control
set num_threads=1
option gmin=1e-15
ac lin 1 50k 50k
let gm = mag(i(vout))
echo "$&gm" > {name}.txt
.endc
.end
"""
    osc.run_deck(env, name, text, [f"{name}.txt"])
    words = (env["run"] / f"{name}.txt").read_text().split()
    if len(words) != 1:
        raise ReachError(f"{name}: expected one figure, got {words}")
    value = float(words[0])
    if not np.isfinite(value) or value <= 0:
        raise ReachError(f"{name}: transconductance {value!r}")
    return value


def drift(reference, points):
    """Each point's figure against the figure at 27 C and 1.8 V, as a fraction."""
    if reference is None or not np.isfinite(reference) or reference <= 0:
        raise ReachError(f"reference {reference!r}")
    extremes(points)
    return {point: value / reference - 1 for point, value in points.items()}


def mismatch_figures(trim, damp):
    """Relative sigma of rset_trim, rset_damp and their ratio at every code, over the samples."""
    trim, damp = np.asarray(trim, dtype=float), np.asarray(damp, dtype=float)
    if trim.ndim != 2 or trim.shape != damp.shape or trim.shape[1] != osc.TAPS or trim.shape[0] < 2:
        raise ReachError(f"mismatch needs two or more samples of {osc.TAPS} codes, got {trim.shape}")
    if not (np.all(np.isfinite(trim)) and np.all(np.isfinite(damp)) and np.all(trim > 0) and np.all(damp > 0)):
        raise ReachError("mismatch: a resistance is missing or not positive")

    def sigma(values):
        return np.std(values, axis=0, ddof=1) / np.mean(values, axis=0)

    return {"trim": sigma(trim), "damp": sigma(damp), "ratio": sigma(damp / trim)}


def string_mismatch(kit, netlist, build, samples):
    """rset_trim and rset_damp at tt with typical passives, one mismatch draw a seed."""
    trim, damp = [], []
    for seed in range(1, samples + 1):
        run = build / f"mismatch_{seed}"
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text(SPICEINIT)
        header = run / "header.spice"
        header.write_text(corner_header("tt", "typical", kit, seed))
        env = {"header": header, "netlist": netlist, "run": run, "vdd": osc.TRIM_VDD,
               "temp": osc.TRIM_TEMP}
        ohms = string_resistance(env, figures=False)
        trim.append(ohms[0])
        damp.append(ohms[1])
    return mismatch_figures(trim, damp)


def pairing(process, passives, kit, netlist, build, lock):
    run = build / f"{process}_{passives}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    header = run / "header.spice"
    header.write_text(corner_header(process, passives, kit))
    env = {"header": header, "netlist": netlist, "run": run, "vdd": osc.TRIM_VDD,
           "temp": osc.TRIM_TEMP}
    result = {"process": process, "passives": passives, "points": {}, "error": None}
    caught = (osc.BenchError, ReachError, ValueError, OSError)
    try:
        result.update(string_resistance(env))
        gm = osc.gm_curve(env)
        result["f_middle"] = osc.core_frequency(env, "middle", osc.TRIM_TEMP, osc.TRIM_VDD,
                                                osc.MIDDLE_CODE)
        code, curve = choose_code(gm, result["f_middle"])
        result.update(code=code, curve=curve, gm=gm,
                      capacitance=gm[osc.MIDDLE_CODE] / (2 * np.pi * result["f_middle"]),
                      largest_step=float(np.max(gm[1:] / gm[:-1]) - 1))
        result["f_trimmed"] = osc.core_frequency(env, "trimmed", osc.TRIM_TEMP, osc.TRIM_VDD, code)
    except caught as error:
        result["error"] = str(error)
    else:
        # every further run goes ahead after one has failed, so the table shows the rest
        runs = [("f_code0", "code0", osc.TRIM_TEMP, osc.TRIM_VDD, 0),
                ("f_code15", "code15", osc.TRIM_TEMP, osc.TRIM_VDD, osc.TAPS - 1)]
        runs += [((temp, vdd), f"trimmed_{temp:g}C_{vdd:g}V", temp, vdd, code)
                 for temp, vdd in POINTS]
        failures = []
        for key, name, temp, vdd, tap in runs:
            try:
                value = osc.core_frequency(env, name, temp, vdd, tap)
            except caught as error:
                failures.append(str(error))
                continue
            if isinstance(key, tuple):
                result["points"][key] = value
            else:
                result[key] = value

        # the OTA and its string alone over the same points, to split the drift
        result["block"] = {}
        for point in [(osc.TRIM_TEMP, osc.TRIM_VDD)] + POINTS:
            try:
                result["block"][point] = block_gm(env, f"block_{point[0]:g}C_{point[1]:g}V",
                                                  *point, code)
            except caught as error:
                failures.append(str(error))
        if failures:
            result["error"] = "; ".join(failures)
    with lock:
        state = "failed: " + result["error"] if result["error"] else "done"
        print(f"{process} devices, passives {passives}: {state}", flush=True)
    return result


def verdict(result):
    if result["error"] or len(result["points"]) != len(POINTS):
        return False
    (_, low), (_, high) = extremes(result["points"])
    return LIMITS_HZ[0] <= low and high <= LIMITS_HZ[1] and \
        LIMITS_HZ[0] <= result["f_trimmed"] <= LIMITS_HZ[1]


def core_law(result):
    """ln f = a + slope ln gm through the core runs of one pairing at 27 C and 1.8 V.

    With runs at one code only, the slope is 1, as the osc bench's tuning curve has it.
    """
    runs = {osc.MIDDLE_CODE: result["f_middle"], result["code"]: result["f_trimmed"]}
    for key, code in (("f_code0", 0), ("f_code15", osc.TAPS - 1)):
        if key in result:
            runs[code] = result[key]
    codes = sorted(runs)
    gm = np.log(result["gm"][codes])
    hertz = np.log([runs[code] for code in codes])
    if len(codes) < 2:
        return float(hertz[0] - gm[0]), 1.0
    slope, offset = np.polyfit(gm, hertz, 1)
    return float(offset), float(slope)


def margin(points):
    """Smallest distance to a limit, as a fraction, negative outside; points in Hz."""
    (_, low), (_, high) = extremes(points)
    return min(np.log(low / LIMITS_HZ[0]), np.log(LIMITS_HZ[1] / high))


def balanced_scale(results, scales=np.arange(0.85, 1.15 + 1e-9, 0.0025)):
    """Factor on Rset that maximizes the smallest margin over the pairings, and that margin.

    Each pairing's frequency follows its core law in gm / factor, the code is taken as the
    osc bench takes it, and the drift from 27 C to each point is kept as simulated.
    """
    usable = [r for r in results if "f_trimmed" in r and r["points"]]
    if not usable:
        raise ReachError("no pairing has the runs the centre estimate needs")
    best = None
    for scale in scales:
        worst = np.inf
        for result in usable:
            offset, slope = core_law(result)
            gm = result["gm"] / scale
            curve = np.exp(offset + slope * np.log(gm))
            code = int(np.argmin(np.abs(curve - osc.TARGET_HZ)))
            shift = curve[code] / result["f_trimmed"]
            worst = min(worst, margin({point: value * shift
                                       for point, value in result["points"].items()}))
        if best is None or worst > best[1]:
            best = (float(scale), float(worst))
    return best


def khz(value):
    return f"{value / 1e3:.2f}"


def row(cells):
    return "| " + " | ".join(cells) + " |"


def report(results, rset_middle, mismatch=None):
    named = [(r["process"], r["passives"]) for r in results]
    lines = ["# Trim reach over every pairing", "",
             f"Rset at the middle code is {rset_middle / 1e3:.1f} kOhm (R_CODE8 in "
             "scripts/rset_string.py). Codes are chosen as the osc bench chooses them, at 27 C "
             "and 1.8 V, and every frequency is from the core with its amplitude loop. "
             f"Frequencies are in kHz, and the limits are {khz(LIMITS_HZ[0])} to "
             f"{khz(LIMITS_HZ[1])}.", "",
             "## Trimmed frequency", "",
             row(["Devices", "Passives", "Middle code", "Code", "27 C 1.8 V"]
                 + [f"{t:g} C {v:g} V" for t, v in POINTS] + ["Margin (%)", "Verdict"]),
             "|" + "---|" * (7 + len(POINTS))]
    for result, (process, passives) in zip(results, named):
        cells = [process, passives,
                 khz(result["f_middle"]) if "f_middle" in result else "-",
                 str(result["code"]) if "code" in result else "-",
                 khz(result["f_trimmed"]) if "f_trimmed" in result else "-"]
        cells += [khz(result["points"][point]) if point in result["points"] else "-"
                  for point in POINTS]
        cells.append(f"{margin(result['points']) * 100:+.2f}" if result["points"] else "-")
        cells.append("met" if verdict(result) else
                     ("failed: " + result["error"] if result["error"] else "not met"))
        lines.append(row(cells))

    lines += ["", "## Reach at 27 C and 1.8 V", "",
              "Core runs at codes 0 and 15 against the osc bench's tuning curve, which scales "
              "the middle-code frequency by the block's transconductance.", "",
              row(["Devices", "Passives", "C eff (pF)", "Code 0", "Code 15", "Core reach",
                   "Curve code 0", "Curve code 15", "Curve reach", "Largest gm step (%)"]),
              "|" + "---|" * 10]
    for result, (process, passives) in zip(results, named):
        if "curve" not in result:
            lines.append(row([process, passives] + ["-"] * 8))
            continue
        ends = [khz(result[key]) if key in result else "-" for key in ("f_code0", "f_code15")]
        core = f"{result['f_code15'] / result['f_code0']:.3f}" \
            if "f_code0" in result and "f_code15" in result else "-"
        lines.append(row([process, passives, f"{result['capacitance'] * 1e12:.3f}", *ends, core,
                          khz(result["curve"][0]), khz(result["curve"][-1]),
                          f"{result['curve'][-1] / result['curve'][0]:.3f}",
                          f"{result['largest_step'] * 100:.2f}"]))

    lines += ["", "## Strings alone at 27 C and 1.8 V", "",
              "rset_trim and rset_damp between ideal sources at vcm, switches included, triode "
              "pair off.", "",
              row(["Devices", "Passives", "Rset code 8 (kOhm)", "Largest step (%)", "Reach",
                   "rset_damp / rset_trim"]),
              "|" + "---|" * 6]
    for result, (process, passives) in zip(results, named):
        if "string_step" not in result:
            lines.append(row([process, passives] + ["-"] * 4))
            continue
        lines.append(row([process, passives, f"{result['rset_middle'] / 1e3:.2f}",
                          f"{result['string_step'] * 100:.3f}", f"{result['string_reach']:.4f}",
                          f"{result['ratio_min']:.4f} to {result['ratio_max']:.4f}"]))

    lines += ["", "## Drift against 27 C and 1.8 V", "",
              "The core at its code, and the OTA with its string alone (block) at the same code, "
              "in percent. What the core adds to the block is the core's own drift.", "",
              row(["Devices", "Passives"] + [f"{kind} {t:g} C {v:g} V" for kind in ("Core", "Block")
                                             for t, v in POINTS]),
              "|" + "---|" * (2 + 2 * len(POINTS))]
    for result, (process, passives) in zip(results, named):
        cells = [process, passives]
        core = drift(result["f_trimmed"], result["points"]) \
            if "f_trimmed" in result and result["points"] else {}
        reference = result.get("block", {}).get((osc.TRIM_TEMP, osc.TRIM_VDD))
        others = {point: value for point, value in result.get("block", {}).items()
                  if point in POINTS}
        block = drift(reference, others) if reference and others else {}
        for figures in (core, block):
            cells += [f"{figures[point] * 100:+.2f}" if point in figures else "-" for point in POINTS]
        lines.append(row(cells))

    if mismatch is not None:
        lines += ["", "## String mismatch at tt, 27 C and 1.8 V", "",
                  f"Relative sigma over {mismatch['samples']} mismatch samples, switches included, "
                  "highest over the 16 codes.", "",
                  row(["rset_trim (%)", "rset_damp (%)", "rset_damp / rset_trim (%)"]), "|---|---|---|",
                  row([f"{np.max(mismatch[key]) * 100:.3f}" for key in ("trim", "damp", "ratio")])]

    lines += ["", "## Spread and centre", ""]
    middles = [r["f_middle"] for r in results if "f_middle" in r]
    if len(middles) == len(results) and middles:
        lines.append(f"The middle-code frequency spreads by {max(middles) / min(middles):.3f} "
                     "over the pairings (highest over lowest).")
    drifts = [(r["process"], r["passives"], max(r["points"].values()) / r["f_trimmed"],
               min(r["points"].values()) / r["f_trimmed"]) for r in results if r["points"]]
    if drifts:
        band = max(high / low for _, _, high, low in drifts)
        lines.append(f"Against 27 C and 1.8 V the trimmed frequency moves by "
                     f"{min(h for _, _, h, _ in drifts) * 100 - 100:+.1f} to "
                     f"{max(h for _, _, h, _ in drifts) * 100 - 100:+.1f}% at its highest point and "
                     f"{min(lo for _, _, _, lo in drifts) * 100 - 100:+.1f} to "
                     f"{max(lo for _, _, _, lo in drifts) * 100 - 100:+.1f}% at its lowest, a band "
                     f"of up to {band:.3f}.")
    try:
        scale, worst = balanced_scale(results)
        lines.append(f"Estimated best centre: R_CODE8 times {scale:.4f}, "
                     f"{rset_middle * scale / 1e3:.1f} kOhm, with a smallest margin over the points that ran of "
                     f"{worst * 100:+.2f}% (negative is outside the limits).")
    except ReachError as error:
        lines.append(f"No centre estimate: {error}.")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--only", nargs="*", default=None,
                        help="pairings as process_passives, for example ss_low tt_typical")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "trim_reach.md")
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples of the strings")
    arguments = parser.parse_args()
    if arguments.samples < 2:
        raise ReachError("the string mismatch needs two or more samples")

    sys.path.insert(0, str(ROOT / "scripts"))
    import rset_string

    kit = kit_folder()
    build = ROOT / "build" / "trim_reach"
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / "cells.spice"
    netlist.write_text(cell_netlist(ROOT / "build" / "netlist", kit))

    pairs = [(process, passives) for process in PROCESSES for passives in PASSIVES]
    if arguments.only is not None:
        wanted = set(arguments.only)
        unknown = wanted - {f"{p}_{q}" for p, q in pairs}
        if unknown:
            raise ReachError(f"unknown pairings {sorted(unknown)}")
        pairs = [(p, q) for p, q in pairs if f"{p}_{q}" in wanted]

    # two ngspice processes at a time, one per worker
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(pairing, *pair, kit, netlist, build, lock) for pair in pairs]
        results = [job.result() for job in jobs]

    try:
        mismatch = string_mismatch(kit, netlist, build, arguments.samples)
        mismatch["samples"] = arguments.samples
    except (osc.BenchError, ReachError, ValueError) as error:
        print(f"string mismatch failed: {error}", file=sys.stderr)
        mismatch = None

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(report(results, rset_string.R_CODE8, mismatch))
    print(arguments.out.read_text())
    failed = [f"{r['process']}_{r['passives']}" for r in results if r["error"]]
    if mismatch is None:
        failed.append("string mismatch")
    if failed:
        print(f"trim reach: simulations failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    if not all(verdict(result) for result in results):
        print("trim reach: some pairing leaves the window", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReachError, OSError) as error:
        print(f"trim reach failed: {error}", file=sys.stderr)
        sys.exit(1)
