#!/usr/bin/env python3
"""Datasheet of nenquad from a finished sign-off run: doc/datasheet.md and its plots."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nenquad import measure  # noqa: E402
from nenquad.decks import SETTLED_CYCLES, SHORTEST_CYCLE  # noqa: E402

WAVES = ["vout1", "vout2", "vout3", "ckout", "ivdd", "ctrl", "v1", "v2", "v3"]
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE_KEYS = {"temp": float, "vdd": float, "sample": int}
STATISTIC = re.compile(r"^(?P<corner>[A-Za-z0-9_]+), (?P<name>mean|sigma|sigma/mean|3sigma) "
                       r"of (?P<count>[0-9]+) samples$")
TYPICAL = "tt"
OUTPUT_BUFFERS = 3

# Benches that instantiate miota or cint, which signoff simulates as extracted. The model
# bench's circuit_ figures come from the whole circuit, its other figures from the model.
EXTRACTED_BENCHES = {"osc", "osc_latched", "osc_ea_low", "osc_ea_high", "ota_loop", "sense_loop",
                     "testmode"}
MODEL_BENCHES = {"tuning"}
# the test-mode logic: its bench runs the RTL on the model, and the flow times the routed gates
LOGIC_BENCHES = {"logic": "RTL on the model", "flow": "routed logic"}

PLOTS = {
    "startup": "datasheet_startup.png",
    "spectrum": "datasheet_spectrum.png",
    "phase": "datasheet_phase.png",
    "amplitude": "datasheet_amplitude.png",
    "power": "datasheet_power.png",
}
PLACEHOLDER = re.compile(r"\{\{([^{}]*)\}\}")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)\)")
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_vdd_(?P<vdd>[0-9.]+))?"
                    r"(?:_sample_(?P<sample>[0-9]+))?$")


class SheetError(Exception):
    pass


# configuration

def load_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None


def read_config(path):
    """Corners and rows of a configuration and the limits file it includes."""
    path = Path(path)
    main = load_toml(path)
    tables = [(main, False)]
    if "include" in main:
        # signoff reads the include from the project root; a test case keeps it beside the file
        candidates = [ROOT / main["include"], path.parent / main["include"]]
        included = next((candidate for candidate in candidates if candidate.is_file()), None)
        if included is None:
            raise SheetError(f"{path}: included file {main['include']} not found")
        tables.insert(0, (load_toml(included), True))

    corners, rows = {}, {}
    for table, locked in tables:
        for corner in table.get("corner", []):
            try:
                corners[corner["name"]] = {"process": corner["process"], "temp": float(corner["temp"]),
                                           "vdd": float(corner["vdd"]), "res": corner.get("res"),
                                           "cap": corner.get("cap")}
            except (KeyError, TypeError, ValueError):
                raise SheetError(f"{path}: a corner lacks its name, process, temp or vdd") from None
        for spec in table.get("spec", []):
            name = spec.get("name")
            if not name or "figure" not in spec:
                raise SheetError(f"{path}: a row lacks its name or figure")
            if name in rows:
                raise SheetError(f"{path}: row {name} is written twice")
            rows[name] = {"name": name, "figure": spec["figure"], "bench": spec["figure"].split(".")[0],
                          "min": spec.get("min"), "max": spec.get("max"), "unit": spec.get("unit", ""),
                          "about": spec.get("about", ""), "stretch": bool(spec.get("stretch")),
                          "locked": locked}
    if TYPICAL not in corners:
        raise SheetError(f"{path}: no corner {TYPICAL}")
    return {"name": path.stem, "corners": corners, "rows": rows}


def source(row):
    bench, figure = row["figure"].split(".", 1) if "." in row["figure"] else (row["bench"], "")
    if bench == "model":
        return "extracted core" if figure.startswith("circuit_") else "model"
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if bench in EXTRACTED_BENCHES or bench.startswith("miota_"):
        return "extracted core"
    return "schematic"


def in_sheet(row):
    return row["locked"] or bool(row["unit"])


# values

def parse_where(text, corners):
    """Corner, temperature, supply and sample of a where field such as 'tt temp=27.0 vdd=1.8'."""
    statistic = STATISTIC.match(text)
    if statistic:
        # a row judged on a statistic over the samples: 'tt, sigma/mean of 10 samples'
        if statistic["corner"] not in corners:
            raise SheetError(f"where {text!r}: unknown corner {statistic['corner']!r}")
        corner = corners[statistic["corner"]]
        return {"corner": statistic["corner"], "temp": corner["temp"], "vdd": corner["vdd"],
                "sample": None, "statistic": f"{statistic['name']} of {statistic['count']} samples"}
    words = text.split()
    if not words:
        raise SheetError("empty where field")
    corner = words[0]
    if corner not in corners:
        raise SheetError(f"where {text!r}: unknown corner {corner!r}")
    point = {"corner": corner, "temp": corners[corner]["temp"], "vdd": corners[corner]["vdd"],
             "sample": None}
    seen = set()
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        # signoff writes a mismatch sample as 'tt sample 3'
        rest = rest[:-2] + [f"sample={rest[-1]}"]
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or key not in WHERE_KEYS:
            raise SheetError(f"where {text!r}: cannot read {word!r} (known keys: {', '.join(WHERE_KEYS)})")
        if key in seen:
            raise SheetError(f"where {text!r}: {key} given twice")
        seen.add(key)
        try:
            point[key] = WHERE_KEYS[key](value)
        except ValueError:
            raise SheetError(f"where {text!r}: {key}={value!r} is not a number") from None
        if not math.isfinite(point[key]):
            raise SheetError(f"where {text!r}: {key} is not finite")
    return point


def point_key(point):
    return (point["corner"], round(point["temp"], 6), round(point["vdd"], 6), point["sample"],
            point.get("statistic"))


def read_values(path, config):
    """Every value of values.csv as {row: {point key: (point, value)}}."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file; give the folder of a finished signoff run")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise SheetError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise SheetError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        name, where, text, unit, _ = fields
        row = config["rows"].get(name)
        if row is None:
            raise SheetError(f"{path}:{number}: row {name!r} is not in the configuration")
        try:
            point = parse_where(where, config["corners"])
        except SheetError as error:
            raise SheetError(f"{path}:{number}: {error}") from None
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{path}:{number}: value {text!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}:{number}: value of {name} is not finite")
        if row["unit"] and unit != row["unit"]:
            raise SheetError(f"{path}:{number}: {name} in {unit!r}, the configuration says {row['unit']!r}")
        known = values.setdefault(name, {}).get(point_key(point))
        if known is not None and known[1] != value:
            raise SheetError(f"{path}:{number}: {name} has two values at {where}")
        values[name][point_key(point)] = (point, value)
    if not values:
        raise SheetError(f"{path}: no values")
    return values


def is_typical(point, corners):
    corner = corners[TYPICAL]
    return (point["corner"] == TYPICAL and point["sample"] is None and not point.get("statistic")
            and math.isclose(point["temp"], corner["temp"]) and math.isclose(point["vdd"], corner["vdd"]))


def spread(entries, corners):
    """Least, typical (None when the row has no value at tt, 27 C, 1.8 V) and greatest value."""
    if not entries:
        raise SheetError("no values to pick from")
    numbers = [value for _, value in entries.values()]
    typical = [value for point, value in entries.values() if is_typical(point, corners)]
    return min(numbers), (typical[0] if typical else None), max(numbers)


def at_corner(values, name, corner, corners):
    """A row's value at a corner's own temperature and supply, without mismatch."""
    own = {"corner": corner, "temp": corners[corner]["temp"], "vdd": corners[corner]["vdd"],
           "sample": None}
    entry = values.get(name, {}).get(point_key(own))
    if entry is None:
        raise SheetError(f"row {name} has no value at {corner}")
    return entry[1]


# pending list

def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise SheetError(f"{path}:{number}: {parts[0]!r} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_rows(entries, config):
    """Names of this configuration's rows on the pending list."""
    prefix = f"{config['name']}:spec:"
    names = set()
    for key, _ in entries:
        if key.startswith(prefix):
            name = key[len(prefix):].split("/")[0]
            if name not in config["rows"]:
                raise SheetError(f"pending row {key}: no row {name} in the configuration")
            names.add(name)
    return names


# formatting

def number(value):
    if value is None:
        return "–"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        text = "none"
    return text + (" (stretch)" if row["stretch"] else "")


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(item) for item in line) + " |" for line in lines]
    return "\n".join(out)


# tables

def key_parameters(config, values, pending):
    lines = []
    for row in config["rows"].values():
        if not in_sheet(row):
            continue
        name = row["name"] + (" *" if row["name"] in pending else "")
        entries = values.get(row["name"])
        if not entries:
            if row["name"] not in pending:
                raise SheetError(f"row {row['name']} has no value in values.csv and is not pending")
            lines.append([name, row["about"], "no figure", "", "", limit_text(row), row["unit"], 0,
                          source(row)])
            continue
        low, typical, high = spread(entries, config["corners"])
        statistics = sorted({point["statistic"] for point, _ in entries.values() if point.get("statistic")})
        count = ", ".join(statistics) if statistics else len(entries)
        lines.append([name, row["about"], number(low), number(typical), number(high), limit_text(row),
                      row["unit"], count, source(row)])
    return table(["Row", "Description", "Min", "Typ", "Max", "Limit", "Unit", "Values", "Source"], lines)


def corners_table(config):
    lines = []
    for name, corner in config["corners"].items():
        passives = "typical" if not corner["res"] else f"res {corner['res']}, cap {corner['cap']}"
        lines.append([name, corner["process"], passives, f"{number(corner['vdd'])} V",
                      f"{number(corner['temp'])} C"])
    return table(["Corner", "Transistors", "Passives", "VDD", "Temperature"], lines)


def osc_folder(run, corner, corners):
    """The osc bench's run folder at a corner's own temperature and supply, without mismatch.

    signoff names it after the corner (tt), or after the corner and its point
    (tt_temp_27.0_vdd_1.8) when the bench ran at that point alone.
    """
    base = Path(run) / "spec" / "osc"
    if not base.is_dir():
        raise SheetError(f"{base}: no osc runs in this folder")
    temp, vdd = corners[corner]["temp"], corners[corner]["vdd"]
    own, point = [], []
    for folder in base.iterdir():
        match = FOLDER.match(folder.name)
        if not folder.is_dir() or not match or match["corner"] != corner or match["sample"]:
            continue
        if not match["temp"] and not match["vdd"]:
            own.append(folder)
        elif (match["temp"] and match["vdd"] and math.isclose(float(match["temp"]), temp)
              and math.isclose(float(match["vdd"]), vdd)):
            point.append(folder)
    # ss_cold's own temperature and supply is also one of its points, so it has two folders
    found = own or point
    if len(found) != 1:
        raise SheetError(f"{base}: {len(found)} run folders for {corner} at {temp:g} C and {vdd:g} V")
    return found[0]


def printed(folder, name):
    log = folder / "command.log"
    if not log.is_file():
        raise SheetError(f"{log}: no such file")
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise SheetError(f"{log}: {len(found)} lines of {name}")
    return float(found[0])


def trim_codes(run, config, values):
    lines = []
    for corner in config["corners"]:
        folder = osc_folder(run, corner, config["corners"])
        lines.append([corner, f"{printed(folder, 'code'):.0f}",
                      with_unit(at_corner(values, "function", corner, config["corners"]), "kHz"),
                      with_unit(printed(folder, "reach_low_khz"), "kHz"),
                      with_unit(printed(folder, "reach_high_khz"), "kHz")])
    return table(["Corner", "Code", "Frequency (function row)", "Model at code 0", "Model at code 15"],
                 lines)


def power_by_block(config, values):
    power = merged(values, ["power", "power_corners", "power_points"])
    buffer = values.get("buffer_supply", {})
    lines = []
    for key, (point, whole) in sorted(power.items(), key=lambda item: order(item[0], config)):
        if key not in buffer:
            continue
        buffers = OUTPUT_BUFFERS * buffer[key][1] * point["vdd"]
        lines.append([point["corner"], f"{number(point['temp'])} C", f"{number(point['vdd'])} V",
                      number(whole), number(buffers), number(whole - buffers)])
    if not lines:
        raise SheetError("no point has both a power value and a buffer_supply value")
    return table(["Corner", "Temperature", "VDD", "Whole circuit (uW)", "Three output buffers (uW)",
                  "Rest of the circuit (uW)"], lines)


def tuning_summary(path):
    """The run line and the table of trim codes from doc/tuning.md, which make tuning writes."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file (make tuning writes it)")
    lines = path.read_text().splitlines()
    made = [line for line in lines if line.startswith("Generated by `make tuning`")]
    if len(made) != 1 or " on " not in made[0].split(", which")[0]:
        raise SheetError(f"{path.name}: no line that names the make tuning run")
    run = made[0].split(", which")[0].split(" on ", 1)[1]
    start = [index for index, line in enumerate(lines) if line.startswith("| point |")]
    if len(start) != 1:
        raise SheetError(f"{path.name}: no table of points")
    rows = []
    for line in lines[start[0]:]:
        if not line.startswith("|"):
            break
        rows.append(line)
    if len(rows) < 3 or any(line.count("|") != rows[0].count("|") for line in rows):
        raise SheetError(f"{path.name}: the table of points is garbled")
    return f"From `make tuning` on {run}:\n\n" + "\n".join(rows)


def pending_section(entries, config):
    rows, items = [], []
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.append([parts[0], parts[2], reason])
        else:
            items.append([key, reason])
    pending_rows(entries, config)
    text = []
    if rows:
        text.append(table(["Configuration", "Row", "Best figure and reason"], rows))
    if items:
        text.append("Parts that are not finished:\n\n" + table(["Item", "State"], items))
    return "\n\n".join(text) if text else "Every row is met, and the pending list is empty."


# points of the whole-circuit rows

def merged(values, names):
    """One value per point over rows that read the same figure (phase and phase_points, say)."""
    points = {}
    for name in names:
        for key, (point, value) in values.get(name, {}).items():
            if point["sample"] is not None:
                continue
            if key in points and not math.isclose(points[key][1], value, rel_tol=1e-9, abs_tol=1e-12):
                raise SheetError(f"{' and '.join(names)} differ at {key}: {points[key][1]} and {value}")
            points[key] = (point, value)
    if not points:
        raise SheetError(f"no values of {', '.join(names)}")
    return points


def order(key, config):
    return (list(config["corners"]).index(key[0]), key[1], key[2])


# measurements on the waveforms

def settled_window(t, v, cycles=SETTLED_CYCLES):
    """Start of the settled window, and its first and last rising edge, as the osc bench takes them."""
    centre = measure.average(t, v, t[-1] / 2, t[-1])
    edges = measure.crossings(t, v, centre, "rise")
    if edges.size < cycles + 4:
        raise SheetError(f"{edges.size} cycles in the run, it did not oscillate")
    start = edges[-cycles - 3] + 0.5 * (edges[-1] - edges[-2])
    return start, edges[-cycles - 2], edges[-2]


def envelope(t, v):
    """Mid time and fundamental amplitude of every cycle, and the settled amplitude."""
    start, first, stop = settled_window(t, v)
    level = measure.average(t, v, first, stop)
    times, amplitudes = measure.cycle_amplitudes(t, v, level, harmonics=1, shortest=SHORTEST_CYCLE)
    settled = amplitudes[(times >= start) & (times <= stop)]
    if settled.size < SETTLED_CYCLES - 1:
        raise SheetError("too few settled cycles")
    return times, amplitudes, float(np.mean(settled))


def spectrum(t, v, t_start, cycles=SETTLED_CYCLES, points_per_cycle=256):
    """Frequencies and peak amplitudes over exactly `cycles` periods of v after t_start."""
    after = t >= t_start
    if np.count_nonzero(after) < 2:
        raise SheetError(f"no samples after {t_start:g} s")
    mean = measure.average(t, v, t_start, t[-1])
    edges = measure.crossings(t, v, mean, "rise")
    edges = edges[edges >= t_start]
    if edges.size < cycles + 1:
        raise SheetError(f"{edges.size} rising edges after {t_start:g} s, need {cycles + 1}")
    first, last = edges[0], edges[cycles]
    count = cycles * points_per_cycle
    grid = first + (last - first) * np.arange(count) / count
    amplitude = 2 * np.abs(np.fft.rfft(np.interp(grid, t, v))) / count
    amplitude[0] /= 2
    frequencies = np.arange(amplitude.size) / (last - first)
    return frequencies, amplitude


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot().close(figure)


def plot_startup(data, startup_ms, run_name, path):
    plt = pyplot()
    t = data["time"]
    times, amplitudes, final = envelope(t, data["vout1"])
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(times * 1e3, amplitudes * 1e3, linewidth=1, label="VOUT1, fundamental of each cycle")
    axes.axhspan(0.9 * final * 1e3, 1.1 * final * 1e3, color="0.9", zorder=0, label="settled value +-10%")
    if startup_ms is not None:
        axes.axvline(startup_ms, color="0.3", linestyle="--", linewidth=0.8,
                     label=f"startup row {number(startup_ms)} ms")
    axes.set_xlabel("time from the start of the supply ramp (ms)")
    axes.set_ylabel("amplitude (mV)")
    axes.set_title(f"Start-up at tt, 27 C, 1.8 V ({run_name})", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_spectrum(data, thd_row, run_name, path):
    plt = pyplot()
    t = data["time"]
    start, _, _ = settled_window(t, data["vout1"])
    frequencies, amplitude = spectrum(t, data["vout2"], start)
    fundamental = amplitude[SETTLED_CYCLES]
    shown = (frequencies > 0) & (frequencies <= 10.5 * frequencies[SETTLED_CYCLES])
    level = 20 * np.log10(np.maximum(amplitude[shown] / fundamental, 1e-7))
    thd = measure.thd_pct(t, data["vout2"], start, SETTLED_CYCLES)
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.vlines(frequencies[shown] / 1e3, -140, level, linewidth=1)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB below the fundamental")
    note = f"THD {thd:.3g}% over these cycles"
    if thd_row is not None:
        note += f", distortion row {number(thd_row)}%"
    axes.set_title(f"VOUT2 at tt over ten settled cycles ({run_name})\n{note}", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_phase(config, values, run_name, path):
    plt = pyplot()
    points = merged(values, ["phase", "phase_points"])
    rows = [config["rows"][name] for name in ("phase", "phase_points") if name in config["rows"]]
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(config["corners"]):
        colour = f"C{index}"
        by_supply = {}
        for key, (point, value) in points.items():
            if key[0] == corner:
                by_supply.setdefault(point["vdd"], []).append((point["temp"], value))
        for vdd, series in sorted(by_supply.items()):
            series.sort()
            axes.plot([temp for temp, _ in series], [value for _, value in series], color=colour,
                      marker="o" if vdd < 1.8 else "s" if vdd > 1.8 else "*", markersize=4,
                      linewidth=0.8, label=f"{corner}, {number(vdd)} V")
    limits = [row[bound] for row in rows for bound in ("min", "max") if row[bound] is not None]
    for limit in sorted(set(limits)):
        axes.axhline(limit, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VOUT1 leads VOUT2 (deg)")
    axes.set_title(f"Phase against temperature, every corner and point ({run_name})", fontsize=8)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_amplitude(config, values, run_name, path):
    plt = pyplot()
    low = merged(values, ["amplitude_low", "amplitude_low_points"])
    high = merged(values, ["amplitude_high", "amplitude_high_points"])
    if set(low) != set(high):
        raise SheetError("amplitude_low and amplitude_high are not given at the same points")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    offsets = {}
    for index, corner in enumerate(config["corners"]):
        keys = sorted(key for key in low if key[0] == corner)
        temps = sorted({key[1] for key in keys})
        for key in keys:
            step = 0.01 * (temps.index(key[1]) - (len(temps) - 1) / 2) + 0.003 * (index - 1)
            offsets.setdefault(key[1], step)
            x = key[2] + step
            axes.plot([x, x], [low[key][1], high[key][1]], color=f"C{index}", linewidth=2,
                      marker="_", label=corner if key == keys[0] else None)
            axes.annotate(f"{number(key[1])} C", (x, high[key][1]), fontsize=5, ha="center",
                          va="bottom")
    for name in ("amplitude_low", "amplitude_high"):
        row = config["rows"].get(name)
        for bound in ("min", "max"):
            if row and row[bound] is not None:
                axes.axhline(row[bound], color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("smallest to largest output (mV)")
    axes.set_title(f"Amplitude against supply, every corner and point ({run_name})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, path)


def plot_power(config, values, run_name, path):
    plt = pyplot()
    points = merged(values, ["power", "power_corners", "power_points"])
    keys = sorted(points, key=lambda key: order(key, config))
    figure, axes = plt.subplots(figsize=(6.5, 3.2))
    colours = [f"C{list(config['corners']).index(key[0])}" for key in keys]
    axes.bar(range(len(keys)), [points[key][1] for key in keys], color=colours)
    axes.set_xticks(range(len(keys)))
    axes.set_xticklabels([f"{key[0]}\n{number(key[1])} C\n{number(key[2])} V" for key in keys],
                         fontsize=6)
    row = config["rows"].get("power_points") or config["rows"].get("power")
    if row and row["max"] is not None:
        axes.axhline(row["max"], color="0.3", linewidth=0.8, linestyle=":")
    axes.set_ylabel("power with IBIAS (uW)")
    axes.set_title(f"Power at every corner and point ({run_name})", fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    save(figure, path)


def make_plots(run, config, values, run_name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    whole = osc_folder(run, TYPICAL, config["corners"]) / "whole.txt"
    try:
        data = measure.read_wrdata(whole, WAVES)
    except ValueError as error:
        raise SheetError(str(error)) from None
    typical = lambda name: spread(values[name], config["corners"])[1] if name in values else None
    paths = {name: folder / file for name, file in PLOTS.items()}
    plot_startup(data, typical("startup"), run_name, paths["startup"])
    plot_spectrum(data, typical("distortion"), run_name, paths["spectrum"])
    plot_phase(config, values, run_name, paths["phase"])
    plot_amplitude(config, values, run_name, paths["amplitude"])
    plot_power(config, values, run_name, paths["power"])
    return paths


# template

CAPTIONS = {
    "startup": "Start-up envelope of VOUT1 at tt",
    "spectrum": "Spectrum of VOUT2 at tt",
    "phase": "Phase against temperature",
    "amplitude": "Amplitude against supply",
    "power": "Power at every corner and point",
}


def fill(template, context):
    """Replace every {{...}} placeholder; an unknown one or a figure that is missing fails."""
    config, values = context["config"], context["values"]

    def replace(match):
        words = match.group(1).strip().split(":")
        kind = words[0]
        if kind == "run" and len(words) == 1:
            return context["run_name"]
        if kind == "tuning" and len(words) == 1:
            return tuning_summary(context["tuning"])
        if kind == "pending" and len(words) == 1:
            return context["tables"]["pending"]()
        if kind == "table" and len(words) == 2 and words[1] in context["tables"]:
            return context["tables"][words[1]]()
        if kind == "plot" and len(words) == 2 and words[1] in context["plots"]:
            path = context["plots"][words[1]]
            return f"![{CAPTIONS[words[1]]} ({context['run_name']})]({path})"
        if kind == "figure" and len(words) == 3:
            name, which = words[1], words[2]
            row = config["rows"].get(name)
            if row is None:
                raise SheetError(f"template: no row {name}")
            if name not in values:
                raise SheetError(f"template: row {name} has no value in values.csv")
            low, typical, high = spread(values[name], config["corners"])
            if which in ("min", "typ", "max"):
                value = {"min": low, "typ": typical, "max": high}[which]
                if value is None:
                    raise SheetError(f"template: row {name} has no typical value")
            elif which in config["corners"]:
                value = at_corner(values, name, which, config["corners"])
            else:
                raise SheetError(f"template: {match.group(0)} names neither min, typ, max nor a corner")
            return with_unit(value, row["unit"])
        raise SheetError(f"template: unknown placeholder {match.group(0)}")

    return PLACEHOLDER.sub(replace, template)


def generate(run, run_name, config_path, pending_path, template_path, out_path, figures=True):
    run = Path(run)
    if not run.is_dir():
        raise SheetError(f"{run}: no such run folder")
    config = read_config(config_path)
    values = read_values(run / "spec" / "values.csv", config)
    entries = read_pending(pending_path)
    pending = pending_rows(entries, config)
    template = Path(template_path)
    if not template.is_file():
        raise SheetError(f"{template}: no such file")
    out_path = Path(out_path)

    plots = {}
    if figures:
        paths = make_plots(run, config, values, run_name, out_path.parent)
        plots = {name: path.name for name, path in paths.items()}
    context = {
        "config": config, "values": values, "run_name": run_name, "plots": plots,
        "tuning": out_path.parent / "tuning.md",
        "tables": {
            "key_parameters": lambda: key_parameters(config, values, pending),
            "corners": lambda: corners_table(config),
            "trim_codes": lambda: trim_codes(run, config, values),
            "power_by_block": lambda: power_by_block(config, values),
            "pending": lambda: pending_section(entries, config),
        },
    }
    banner = (f"<!-- Generated by scripts/datasheet.py (make datasheet) from {template.name} and the "
              f"sign-off run {run_name}. Do not edit by hand. -->\n\n")
    text = fill(template.read_text(), context)

    # pictures that other targets write (make tuning, make osc, make pictures) must be there
    missing = [link for link in IMAGE.findall(text) if not (out_path.parent / link).is_file()]
    if missing:
        raise SheetError(f"pictures missing beside {out_path.name}: {', '.join(missing)}")
    out_path.write_text(banner + text)
    return out_path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/signoff/nenquad")
    parser.add_argument("--name", required=True, help="name of the run, printed with every figure")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/nenquad.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--template", type=Path, default=ROOT / "doc/datasheet.in.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()
    path = generate(arguments.run, arguments.name, arguments.config, arguments.pending,
                    arguments.template, arguments.out)
    print(f"wrote {path} and its plots")


if __name__ == "__main__":
    try:
        main()
    except SheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
