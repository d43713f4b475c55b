#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, and doc/crossings.md from them."""

import argparse
import re
import shlex
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings/nenquad_crossings.toml"
BASE = "signoff/nenquad.toml"
WHOLE_CIRCUIT = {"osc", "osc_latched", "osc_ea_low", "osc_ea_high", "testmode"}
WORKERS = 2

# crossing: corner of the crossings configuration, its point, and the extra osc points
CROSSINGS = [
    ("ss_cold_typical", "Devices at ss, -20 C and 1.7 V, with typical passives", (-20, 1.7), []),
    ("ff_hot_low_supply", "Devices at ff, 85 C and 1.7 V, with typical passives", (85, 1.7), []),
    ("ss_passives_low", "Devices at ss against resistors and capacitors low, 27 C and 1.8 V", (27, 1.8),
     [(27, 1.8), (-20, 1.8), (85, 1.8)]),
    ("ff_passives_high", "Devices at ff against resistors and capacitors high, 27 C and 1.8 V", (27, 1.8),
     [(27, 1.8), (-20, 1.8), (85, 1.8)]),
]

ROW = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<status>[^:]+): (?P<value>\S+) (?P<rest>.*)$")


class CrossingError(Exception):
    pass


def spec_figures():
    """Row name to (figure, stretch), over the base configuration and what it includes."""
    rows, queue, seen = {}, [BASE], set()
    while queue:
        name = queue.pop()
        if name in seen:
            continue
        seen.add(name)
        path = ROOT / name
        if not path.is_file():
            raise CrossingError(f"{name} is missing")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        queue += [include] if isinstance(include, str) else list(include)
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], spec.get("stretch", False))
    return rows


def block_benches():
    data = tomllib.loads((ROOT / BASE).read_text())
    names = [bench["name"] for bench in data.get("bench", [])]
    if not names:
        raise CrossingError(f"{BASE} lists no benches")
    return [name for name in names if name not in WHOLE_CIRCUIT]


def command(bench, corner, point):
    temp, vdd = point
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
            "--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}"]


def number(text):
    """A figure, or the range signoff prints for a figure printed more than once (low..high)."""
    low, dots, high = text.partition("..")
    if dots:
        return (float(low), float(high))
    return float(text)


def shown(value):
    if value is None:
        return ""
    if isinstance(value, tuple):
        return f"{value[0]:.5g} to {value[1]:.5g}"
    return f"{value:.5g}"


def parse(bench, corner, text, rows):
    """Figures and judged rows from one signoff sim's output; anything unread is an error."""
    figures, judged, unread, messages = {}, [], [], []
    prefix = f"{bench} {corner} "
    for line in text.splitlines():
        if not line.strip() or line.startswith("Not a sign-off.") or line.startswith("note:"):
            continue
        if line.startswith(prefix) and ": " in line:
            body = line.split(": ", 1)[1]
            pairs = [item.partition("=") for item in body.split(", ")]
            try:
                values = {name.strip(): number(value) for name, equals, value in pairs if equals}
            except ValueError:
                values = {}
            if values and len(values) == len(pairs):
                figures.update(values)
            else:
                # signoff's account of a run that gave no figures
                messages.append(body)
            continue
        match = ROW.match(line)
        if match is None:
            unread.append(line)
            continue
        status = match["status"]
        if status.startswith("met"):
            result = "pass"
        elif re.search(r"miss|not met|not measured|fail", status):
            result = "miss"
        else:
            unread.append(line)
            continue
        if match["name"] not in rows:
            unread.append(line)
            continue
        figure, stretch = rows[match["name"]]
        if stretch:
            result += " (stretch)"
        judged.append({"row": match["name"], "figure": figure, "status": status,
                       "result": result, "text": f"{match['value']} {match['rest']}"})
    return figures, judged, unread, messages


def run(job, rows, logs, lock):
    bench, corner, point = job
    argv = command(bench, corner, point)
    log = log_path(logs, job)
    result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(f"$ {shlex.join(argv)}\nexit {result.returncode}\n{text}")
    return outcome(job, log, rows, lock)


def outcome(job, log, rows, lock):
    bench, corner, point = job
    argv, status, text = log.read_text().split("\n", 2)
    if not argv.startswith("$ ") or not status.startswith("exit "):
        raise CrossingError(f"{log}: not a log of this script")
    figures, judged, unread, messages = parse(bench, corner, text, rows)
    # signoff exits 1 on a missed row too, which the table shows as a miss
    error = None
    missed = any(row["result"].startswith("miss") for row in judged)
    if messages:
        error = messages[0]
    elif status != "exit 0" and not missed:
        error = f"signoff sim {status} with no row missed"
    elif not figures:
        error = "no figures printed"
    elif unread:
        error = f"{len(unread)} unread line(s), first: {unread[0][:120]}"
    with lock:
        print(f"{corner} {bench} {point[0]:g} C {point[1]:g} V: {error or 'done'}", flush=True)
    return {"bench": bench, "corner": corner, "point": point, "command": argv[2:],
            "figures": figures, "rows": judged, "error": error, "log": log}


def jobs():
    benches = block_benches()
    per_bench = {"osc": [("osc", corner, point) for corner, _, _, extra in CROSSINGS for point in extra]}
    for bench in benches:
        per_bench[bench] = [(bench, corner, point) for corner, _, point, _ in CROSSINGS]
    return per_bench


def log_path(logs, job):
    bench, corner, (temp, vdd) = job
    return logs / f"{corner}_{bench}_temp{temp:g}_vdd{vdd:g}.log"


def run_all(logs, reread):
    rows = spec_figures()
    lock = threading.Lock()

    # one bench's runs share its sim folder, so they go in turn on one worker
    def bench_runs(runs):
        if reread:
            return [outcome(job, log_path(logs, job), rows, lock) for job in runs]
        return [run(job, rows, logs, lock) for job in runs]

    with ThreadPoolExecutor(WORKERS) as pool:
        batches = list(pool.map(bench_runs, jobs().values()))
    return [result for batch in batches for result in batch]


def cell(text):
    return str(text).replace("|", "\\|")


def table(results):
    lines = ["| Bench | Figure | Value | Row | Judged by signoff | Result |",
             "|---|---|---|---|---|---|"]
    benches = [result["bench"] for result in results]
    for result in results:
        bench = result["bench"]
        label = bench
        if benches.count(bench) > 1:
            label = f"{bench} at {result['point'][0]:g} C"
        rows = result["rows"]
        if result["error"]:
            unmeasured = [row for row in rows if row["status"].startswith("not measured")]
            rows = [row for row in rows if row not in unmeasured]
            extra = f" ({len(unmeasured)} rows not measured)" if unmeasured else ""
            lines.append(f"| {label} | | | | run failed: {cell(shorten(result['error']))}{extra} | miss |")
        names = list(result["figures"])
        names += [row["figure"].split(".", 1)[1] for row in rows
                  if row["figure"].split(".", 1)[1] not in names]
        for figure in dict.fromkeys(names):
            value = result["figures"].get(figure)
            judged = [row for row in rows if row["figure"] == f"{bench}.{figure}"]
            if not judged:
                lines.append(f"| {label} | {figure} | {shown(value)} | | no row | |")
            for row in judged:
                verdict = f"{row['status']}" if value is None else f"{row['status']}: {row['text']}"
                lines.append(f"| {label} | {figure} | {shown(value)} | {row['row']} | "
                             f"{cell(shorten(verdict))} | {row['result']} |")
    return lines


def counted(result):
    """Binding misses of one run: the run itself when it failed, else each missed row."""
    if result["error"]:
        return 1
    return sum(1 for row in result["rows"] if row["result"] == "miss")


def shorten(text, limit=160):
    text = re.sub(r"; see build/\S+", "", text)
    return text if len(text) <= limit else text[:limit - 3] + "..."


def report(results, path):
    text = ["# Crossings", "",
            "Generated by `make crossings` (scripts/crossings.py) from the signoff sim runs listed "
            "under each table. Do not edit by hand.", "",
            "Each block bench of the nenquad configuration ran once at each crossing of the "
            "specification's ranges that the locked corners leave out, on the schematic with mismatch "
            "off. The whole-circuit osc bench ran only at the two passive crossings, at 27 C and also "
            "at -20 and 85 C with 1.8 V. Pass or miss is signoff's verdict on each row of "
            "signoff/nenquad.toml that it judged at that point. A figure with no row there is printed "
            "for reference.", ""]
    misses = stretch = 0
    for corner, about, _, _ in CROSSINGS:
        mine = [result for result in results if result["corner"] == corner]
        text += [f"## {corner}", "", f"{about}.", ""]
        text += table(mine)
        text += ["", "Commands:", "", "```"] + [result["command"] for result in mine] + ["```", ""]
        misses += sum(counted(result) for result in mine)
        stretch += sum(1 for result in mine for row in result["rows"] if row["result"] == "miss (stretch)")
    text += ["## Summary", "", f"{len(results)} runs. {misses} misses of binding rows or failed runs, "
             f"and {stretch} of stretch rows, which gate nothing.", ""]
    path.write_text("\n".join(text))
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/crossings.md")
    parser.add_argument("--logs", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--reread", action="store_true",
                        help="write the table again from the logs of the last run, running nothing")
    options = parser.parse_args()
    options.logs.mkdir(parents=True, exist_ok=True)
    results = run_all(options.logs, options.reread)
    misses = report(results, options.out)
    failed = [result for result in results if result["error"]]
    print(f"{options.out}: {len(results)} runs, {misses} misses, {len(failed)} failed runs")

    # misses are findings and go in the table; a run that could not be read is not
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
