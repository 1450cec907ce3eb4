#!/usr/bin/env python3
# Carrune crossing-corner page

import re
import sys
import tomllib
from pathlib import Path

USAGE = ("usage: crossings.py corners CONFIG\n"
         "       crossings.py table CONFIG RUNS OUTPUT BENCH...")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(
    r"^row (?P<name>\w+), (?P<verdict>met|missed)(?P<netlist> on the \w+)?: "
    r"(?P<value>" + NUMBER + r")(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]*)\) "
    r"at (?P<corner>\S+)(?P<conditions>(?: \w+=\S+)*)(?: sample (?P<sample>\d+))?"
    r"(?:; (?P<count>\d+) values from (?P<low>" + NUMBER + r") to (?P<high>" + NUMBER + r")"
    r"(?:, (?P<outside>\d+) outside)?)?$")
SUMMARY_LINE = re.compile(
    r"^(?P<bench>\w+) (?P<corner>\S+)(?P<conditions>(?: \w+=\S+)*)(?P<mismatch> mismatch)?: (?P<figures>.*)$")
SUMMARY_FIGURE = re.compile(
    r"^(?P<name>\w+)=(?P<low>" + NUMBER + r")(?:\.\.(?P<high>" + NUMBER + r"))?"
    r"(?:\(sigma (?P<sigma>" + NUMBER + r")\))?$")
CLOSING_LINE = re.compile(r"^Not a sign-off\. ")


def fail(message):
    print(f"crossings: error: {message}", file=sys.stderr)
    sys.exit(1)


def report(message):
    print(f"crossings: {message}", flush=True)


# Read a configuration with its includes
# Only the corners and each row's figure, corners and about text are used here;
# every verdict and limit on the page comes from the output of signoff sim.
def read_config(path, seen=None):
    seen = seen or set()
    path = Path(path)
    if path in seen:
        fail(f"{path} includes itself")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    corners = [dict(corner, _file=str(path)) for corner in data.get("corner", [])]
    rows = list(data.get("spec", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, more_rows = read_config(include, seen)
        rows += more_rows
    return corners, rows


def number_text(text):
    value = float(text)
    return "0" if value == 0 else f"{value:.4g}"


def join_words(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def condition_key(conditions):
    values = []
    for pair in conditions.split():
        name, value = pair.split("=", 1)
        try:
            values.append((name, float(value), value))
        except ValueError:
            values.append((name, float("inf"), value))
    return tuple(values)


# Parse one log of signoff sim
# Every line must be a summary, a row or the closing line, so nothing that signoff
# printed is left out of the page unseen.
def read_log(path, bench, corner):
    if not path.exists():
        fail(f"no output of signoff sim for {bench} at {corner} ({path})")
    rows = {}
    summaries = {}
    closed = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}, line {number}"
        if not line.strip():
            continue
        if closed:
            fail(f"{where} follows the closing line: \"{line}\"")
        match = ROW_LINE.match(line)
        if match:
            row = match.groupdict()
            if row["corner"] != corner:
                fail(f"{where} judges corner {row['corner']}, not {corner}")
            if row["name"] in rows:
                fail(f"{where} judges row {row['name']} twice")
            rows[row["name"]] = row
            continue
        match = SUMMARY_LINE.match(line)
        if match and match["bench"] == bench and match["corner"] == corner:
            figures = {}
            for item in match["figures"].split(", "):
                figure = SUMMARY_FIGURE.match(item)
                if not figure:
                    fail(f"{where} has a figure that cannot be read: \"{item}\"")
                figures[figure["name"]] = figure.groupdict()
            key = (match["conditions"].strip(), bool(match["mismatch"]))
            summaries[key] = figures
            continue
        if CLOSING_LINE.match(line):
            closed = True
            continue
        fail(f"{where} cannot be read: \"{line}\"")
    if not closed:
        fail(f"signoff sim of {bench} at {corner} did not finish ({path})")
    if not rows:
        fail(f"signoff sim of {bench} at {corner} judged no row ({path})")
    return rows, summaries


def count_runs(folder):
    if not folder.is_dir():
        fail(f"no run folder {folder}")
    return sum(1 for entry in folder.iterdir() if entry.is_dir())


# Read the commit that the runs were made from, as make crossings recorded it
def commit_text(runs_path):
    path = runs_path / "commit.txt"
    if not path.exists():
        fail(f"no record of the commit that the runs were made from ({path})")
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}( with uncommitted changes)?", text):
        fail(f"cannot read the commit in {path}: \"{text}\"")
    return "commit " + text


# Parse arguments
if len(sys.argv) == 3 and sys.argv[1] == "corners":
    mode, config_path = "corners", sys.argv[2]
elif len(sys.argv) >= 6 and sys.argv[1] == "table":
    mode = "table"
    config_path, runs_path, out_path = sys.argv[2:5]
    benches = sys.argv[5:]
else:
    fail(USAGE)

# Take the crossing corners from the configuration itself
all_corners, spec_rows = read_config(config_path)
corners = [corner for corner in all_corners if corner["_file"] == config_path]
if not corners:
    fail(f"{config_path} defines no corner of its own")
if mode == "corners":
    for corner in corners:
        print(corner["name"])
    sys.exit(0)

rows_by_name = {row["name"]: row for row in spec_rows}
runs_path = Path(runs_path)

# Read every log
results = {}
run_count = 0
simulation_count = 0
for bench in benches:
    report(f"reading {bench} at {len(corners)} corners")
    for corner in corners:
        name = corner["name"]
        stem = runs_path / f"{bench}_{name}"
        results[bench, name] = read_log(stem.with_suffix(".log"), bench, name)
        simulation_count += count_runs(stem / "spec" / bench)
        run_count += 1

# Order each bench's rows as signoff printed them, the same at every corner
bench_rows = {}
for bench in benches:
    first = list(results[bench, corners[0]["name"]][0])
    for corner in corners[1:]:
        names = list(results[bench, corner["name"]][0])
        if names != first:
            fail(f"{bench} judged rows {names} at {corner['name']} but {first} at {corners[0]['name']}")
    for row_name in first:
        if row_name not in rows_by_name:
            fail(f"signoff judged row {row_name}, which {config_path} does not define")
        limits = {results[bench, corner["name"]][0][row_name]["limit"] for corner in corners}
        if len(limits) != 1:
            fail(f"signoff printed more than one limit for {row_name}: {sorted(limits)}")
    bench_rows[bench] = first

typical_rows = [name for bench in benches for name in bench_rows[bench]
                if rows_by_name[name].get("corners") == ["tt"]]

# Write the page
lines = ["# Carrune crossing corners", ""]
lines += [
    f"The crossings are the split-process corners and the corners where the passives sit at the other "
    f"extreme from the devices, which the five sign-off corners leave out. `make crossings` runs each "
    f"bench below at each crossing with `signoff sim {config_path}`, outside CI, and "
    f"`scripts/crossings.py` writes this page from what signoff printed. Every value, limit and verdict "
    f"below is signoff's own, so the page is not a sign-off, and you rerun it with `make crossings`.",
    "",
    f"This page was written from {run_count} runs of `signoff sim` ({simulation_count} simulations) on "
    f"{commit_text(runs_path)}, left in `{runs_path}/` as one folder `BENCH_CORNER/` for each bench and corner "
    f"with signoff's output beside it in `BENCH_CORNER.log`. The core and the detector pair are simulated "
    f"from their extracted netlists and the other cells from their schematics.",
    ""]
if typical_rows:
    lines += [
        f"signoff sim judges every row of a bench at whichever corner it is given, so the rows that "
        f"sign-off holds at tt alone ({join_words(typical_rows)}) are judged at the crossings too. "
        f"Their verdicts are shown but hold nothing.",
        ""]

lines += ["## Corners", "", "| Corner | Process | VDD (V) | Temperature (C) | R and C |",
          "|---|---|---|---|---|"]
for corner in corners:
    passives = f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "typical"
    lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")
lines.append("")

misses = []
value_count = 0
for bench in benches:
    lines += [f"## {bench}", ""]
    first_rows = results[bench, corners[0]["name"]][0]
    sampled = [name for name in bench_rows[bench] if first_rows[name]["count"]]
    if sampled:
        lines += [
            f"Where a row reads more than one value (conditions, mismatch samples or both), the table "
            f"gives the value that signoff judged worst, and signoff's count of values outside the "
            f"limit follows it. This holds for {join_words(sampled)}.", ""]

    header = "| Corner |"
    rule = "|---|"
    limit_line = "| Limit |"
    for name in bench_rows[bench]:
        unit = first_rows[name]["unit"]
        label = name + (f" ({unit})" if unit else "")
        if name in typical_rows:
            label += ", tt only"
        header += f" {label} |"
        rule += "---|"
        limit_line += f" {first_rows[name]['limit']} |"
    lines += [header, rule, limit_line]
    for corner in corners:
        line = f"| {corner['name']} |"
        for name in bench_rows[bench]:
            row = results[bench, corner["name"]][0][name]
            cell = number_text(row["value"])
            if row["count"]:
                cell += f" ({row['outside'] or 0} of {row['count']} outside)"
            if row["verdict"] == "missed":
                cell += " missed"
                misses.append((bench, corner["name"], row))
            value_count += 1
            line += f" {cell} |"
        lines.append(line)
    lines.append("")

    # Spread over the mismatch samples at each condition
    mismatch_rows = [name for name in bench_rows[bench] if "samples" in rows_by_name[name]]
    for name in mismatch_rows:
        figure = rows_by_name[name]["figure"].split(".", 1)[1]
        levels = sorted({key[0] for corner in corners
                         for key in results[bench, corner["name"]][1] if key[1]},
                        key=condition_key)
        if not levels or any(rows_by_name[other]["figure"] == rows_by_name[name]["figure"]
                             for other in mismatch_rows[:mismatch_rows.index(name)]):
            continue
        lines += [
            f"The spread of {figure} over the mismatch samples at each condition, as signoff printed "
            f"it (lowest to highest, with the standard deviation):", ""]
        lines.append("| Corner | " + " | ".join(level or "samples" for level in levels) + " |")
        lines.append("|---|" + "---|" * len(levels))
        for corner in corners:
            summaries = results[bench, corner["name"]][1]
            cells = []
            for level in levels:
                if (level, True) not in summaries or figure not in summaries[level, True]:
                    fail(f"{bench} at {corner['name']} printed no spread of {figure} at {level}")
                item = summaries[level, True][figure]
                cells.append(f"{number_text(item['low'])} to {number_text(item['high'] or item['low'])}"
                             f" ({number_text(item['sigma'] or 0)})")
            lines.append(f"| {corner['name']} | " + " | ".join(cells) + " |")
        lines.append("")

# List the misses as signoff judged them
lines += ["## Misses", ""]
if not misses:
    lines.append(f"signoff judged every one of the {value_count} values met.")
else:
    lines.append(f"signoff judged {len(misses)} of the {value_count} values missed:")
    lines.append("")
    for bench, corner, row in misses:
        name = row["name"]
        unit = f" {row['unit']}" if row["unit"] else ""
        text = f"- {name} ({row['limit']}{unit}) at {corner}: {number_text(row['value'])}{unit}"
        if name in typical_rows:
            text += ", a row that sign-off holds at tt alone"
        siblings = [other for other in bench_rows[bench]
                    if other != name and rows_by_name[other]["figure"] == rows_by_name[name]["figure"]
                    and results[bench, corner][0][other]["verdict"] == "met"]
        if siblings:
            text += f", met by {join_words(siblings)} on the same figure"
        lines.append(text + ".")
lines.append("")

out_path = Path(out_path)
temporary = out_path.with_suffix(".tmp")
try:
    temporary.write_text("\n".join(lines))
    temporary.replace(out_path)
except OSError as error:
    temporary.unlink(missing_ok=True)
    fail(f"cannot write {out_path}: {error}")
report(f"wrote {out_path} from {run_count} runs, {value_count} values, {len(misses)} missed")
