#!/usr/bin/env python3
# Datasheet results table

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

USAGE = "usage: results_table.py DATASHEET RUN_LABEL CONFIG_NAME=RUN_FOLDER ..."
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BEGIN = "<!-- results table, written by scripts/results_table.py -->"
END = "<!-- end of results table -->"

# Netlist behind each bench's figures
EXTRACTED = "extracted core and detector pair"
SOURCES = {
    "tone": EXTRACTED, "ac": EXTRACTED, "noise": EXTRACTED, "p1db": EXTRACTED,
    "detector": EXTRACTED, "stability": EXTRACTED, "startup": EXTRACTED, "power": EXTRACTED,
    "testmode": EXTRACTED, "noise_pad": EXTRACTED, "routes": EXTRACTED,
    "powerdown": EXTRACTED, "wakeup": EXTRACTED,
    "core": "extracted core, RC", "det_taps": "extracted detector pair, RC",
    "model": "model, fitted on the " + EXTRACTED, "logic": "RTL and mapped netlist",
    "flow": "routed layout",
}


def fail(message):
    print(f"results_table: {message}", file=sys.stderr)
    sys.exit(1)


# Read each row's figure from a configuration and its includes
# Limits and verdicts are not read here: they come from the run's report.json.
def row_figures(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"cannot read {path}: {error}")
    figures = {row["name"]: row["figure"] for row in data.get("spec", [])}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        figures.update(row_figures(include))
    return figures


def number(value):
    magnitude = abs(value)
    if magnitude == 0:
        return "0"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3f}"
    return f"{value:.1e}"


# Read one run
def read_run(config, folder):
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        fail(f"cannot read {folder / 'report.json'}: {error}")
    if "spec" not in report.get("checks", {}):
        fail(f"{folder / 'report.json'} has no spec check")
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    # A stretch row gates nothing, so signoff reports it as a note with its verdict
    for note in report["checks"]["spec"].get("notes", []):
        stretch = re.match(r"^stretch row (\w+), (met|missed)[^:]*: (.*)$", note)
        if stretch:
            items[stretch[1]] = {"name": stretch[1], "status": f"{stretch[2]} (stretch)",
                                 "text": stretch[3]}

    values = {}
    try:
        with open(folder / "spec" / "values.csv", newline="") as channel:
            reader = csv.reader(channel)
            if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
                fail(f"{folder}/spec/values.csv does not start with the expected header")
            for fields in reader:
                if len(fields) != 5:
                    fail(f"{folder}/spec/values.csv: unexpected line {fields}")
                name, where, value, unit, _ = fields
                corner = where.split()[0]
                if corner not in CORNERS:
                    fail(f"{folder}/spec/values.csv: unknown corner in {fields}")
                try:
                    values.setdefault(name, {"unit": unit, "corners": {}})["corners"] \
                        .setdefault(corner, []).append(float(value))
                except ValueError:
                    fail(f"{folder}/spec/values.csv: '{value}' is not a number in {fields}")
    except OSError as error:
        fail(f"cannot read {folder}/spec/values.csv: {error}")

    figures = row_figures(f"signoff/{config}.toml")
    lines = []
    for name, row in values.items():
        if name not in items:
            fail(f"row {name} of {folder}/spec/values.csv has no item in report.json")
        item = items[name]
        limit = re.search(r"\(([^)]*)\)", item["text"])
        if not limit:
            fail(f"cannot read the limit of {name} in report.json: \"{item['text']}\"")
        if name not in figures:
            fail(f"row {name} is not defined by signoff/{config}.toml")
        bench = figures[name].split(".")[0]
        if bench not in SOURCES:
            fail(f"no source is known for bench {bench} of row {name}")
        cells = []
        for corner in CORNERS:
            found = sorted(row["corners"].get(corner, []))
            if not found:
                cells.append("")
            elif number(found[0]) == number(found[-1]):
                cells.append(number(found[0]))
            else:
                cells.append(f"{number(found[0])} to {number(found[-1])}")
        lines.append(f"| {name} | {limit[1]} | {row['unit']} | {' | '.join(cells)} | "
                     f"{item['status']} | {bench} | {SOURCES[bench]} |")
    for name, item in items.items():
        if name not in values and re.search(r"\(at (least|most) ", item["text"]):
            fail(f"row {name} of report.json has no value in {folder}/spec/values.csv")
    return report.get("verdict", ""), lines


if len(sys.argv) < 4:
    fail(USAGE)
datasheet, label = Path(sys.argv[1]), sys.argv[2]
table = [f"| Row | Limit | Unit | {' | '.join(CORNERS)} | Status | Bench | Figures from |",
         "|" + "---|" * (len(CORNERS) + 6)]
verdicts = []
for argument in sys.argv[3:]:
    match = re.fullmatch(r"([a-z_]+)=(.+)", argument)
    if not match:
        fail(f"expected CONFIG_NAME=RUN_FOLDER, got '{argument}'")
    print(f"results_table: reading {match[1]} from {match[2]}", flush=True)
    verdict, lines = read_run(match[1], match[2])
    verdicts.append(f"{match[1]}: {verdict}")
    table += lines

# Replace the table in the datasheet
text = datasheet.read_text()
first = text.find(BEGIN)
last = text.find(END)
if first < 0 or last < first:
    fail(f"{datasheet} has no results table markers")
block = "\n".join([BEGIN, "", f"Run: {label}. Verdicts: {'; '.join(verdicts)}.", "", *table, "", END])
datasheet.write_text(text[:first] + block + text[last + len(END):])
print(f"results_table: wrote {len(table) - 2} rows into {datasheet}")
