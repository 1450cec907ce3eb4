#!/usr/bin/env python3
"""Datasheet plots"""
import json
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/carrune"
AC = RUN + "/spec/ac/{corner}/ac_sweep.txt"
P1DB = RUN + "/spec/p1db/{corner}/p1db_sweep.txt"
NOISE = RUN + "/spec/noise/{corner}/noise_sweep.txt"
VALUES = RUN + "/spec/values.csv"
REPORT = RUN + "/report.json"


def columns(path):
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    return list(zip(*rows))


def sweep(path):
    points = [line.split() for line in open(path) if line.strip() and not line.startswith(("#", "sweep"))]
    return [float(p[0]) for p in points], [float(p[1]) for p in points]


# Check that every run is there
missing = [path.format(corner=c) for path in (AC, P1DB, NOISE) for c in CORNERS if not os.path.isfile(path.format(corner=c))]
missing += [path for path in (VALUES, REPORT) if not os.path.isfile(path)]
if missing:
    sys.exit("plot_datasheet: missing " + ", ".join(missing) + "; run signoff run signoff/carrune.toml first")


# The bounds that signoff printed for a row, as drawn on the plots
ITEMS = {item["name"]: item for item in json.load(open(REPORT))["checks"]["spec"]["items"]}


def bounds(row):
    if row not in ITEMS:
        sys.exit(f"plot_datasheet: no row {row} in {REPORT}")
    limit = re.search(r"\(([^)]*)\)", ITEMS[row]["text"])
    found = re.findall(r"at (least|most) ([-+0-9.eE]+)", limit[1]) if limit else []
    if not found:
        sys.exit(f"plot_datasheet: cannot read the limit of {row} in {REPORT}")
    return [float(value) for _, value in found]


# Gain and input match
figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
for corner in CORNERS:
    data = columns(AC.format(corner=corner))
    gain_axis.plot([f / 1e9 for f in data[0]], data[1], label=corner)
    s11_axis.plot([f / 1e9 for f in data[2]], data[3], label=corner)
for value in bounds("gain"):
    gain_axis.axhline(value, color="grey", linestyle="--", linewidth=0.8)
for value in bounds("s11"):
    s11_axis.axhline(value, color="grey", linestyle="--", linewidth=0.8)
gain_axis.set_ylabel("Gain (dB)")
s11_axis.set_ylabel("S11 (dB)")
s11_axis.set_xlabel("Frequency (GHz)")
gain_axis.legend(fontsize=8)
gain_axis.grid(True, linewidth=0.3)
s11_axis.grid(True, linewidth=0.3)
figure.suptitle("Carrune gain and S11, extracted core and detector pair, ac bench of signoff run", fontsize=10)
figure.tight_layout()
figure.savefig("doc/plots/gain_s11.png", dpi=90)
print("wrote doc/plots/gain_s11.png")

# Compression at 1 GHz
figure, axis = plt.subplots(figsize=(6, 3.5))
for corner in CORNERS:
    power, gain = sweep(P1DB.format(corner=corner))
    axis.plot(power, gain, marker="o", markersize=3, label=corner)
axis.set_xlabel("Available input power (dBm)")
axis.set_ylabel("Gain at 1 GHz (dB)")
axis.grid(True, linewidth=0.3)
axis.legend(fontsize=8)
axis.set_title("Carrune compression, extracted core and detector pair, p1db bench of signoff run", fontsize=10)
figure.tight_layout()
figure.savefig("doc/plots/compression.png", dpi=90)
print("wrote doc/plots/compression.png")

# Noise figure across the band
figure, axis = plt.subplots(figsize=(6, 3.5))
for corner in CORNERS:
    data = columns(NOISE.format(corner=corner))
    axis.plot([f / 1e9 for f in data[0]], data[1], label=corner)
noise_limits = bounds("noise_figure")
axis.plot([1.0] * len(noise_limits), noise_limits, marker="v", color="grey", linestyle="none",
          label="limit, 1 GHz only")
axis.set_xlabel("Frequency (GHz)")
axis.set_ylabel("Noise figure, 290 K source (dB)")
axis.grid(True, linewidth=0.3)
axis.legend(fontsize=8)
axis.set_title("Carrune noise figure, extracted core and detector pair, noise bench of signoff run", fontsize=10)
figure.tight_layout()
figure.savefig("doc/plots/noise_figure.png", dpi=90)
print("wrote doc/plots/noise_figure.png")

# Detector gain error against input power, every mismatch sample
errors = {}
for line in open(VALUES):
    fields = line.strip().split(",")
    if fields[0] != "detector_gain":
        continue
    where = fields[1].split()
    corner = where[0]
    power = float(where[1].split("=")[1])
    errors.setdefault(corner, []).append((power, float(fields[2])))
if sorted(errors) != sorted(CORNERS):
    sys.exit("plot_datasheet: detector_gain values are missing for some corners in " + VALUES)
figure, axis = plt.subplots(figsize=(6, 3.5))
for index, corner in enumerate(CORNERS):
    points = sorted(errors[corner])
    offset = (index - 2) * 0.15
    axis.plot([p + offset for p, _ in points], [e for _, e in points], linestyle="none",
              marker="o", markersize=3, label=corner)
for value in bounds("detector_gain"):
    axis.axhline(value, color="grey", linestyle="--", linewidth=0.8)
axis.set_xlabel("Available input power (dBm), corners set apart by 0.15 dB")
axis.set_ylabel("Detector gain less .ac gain (dB)")
axis.set_ylim(-1.2, 1.2)
axis.grid(True, linewidth=0.3)
axis.legend(fontsize=8, ncol=5, loc="lower center")
axis.set_title("Carrune tester's gain error, 6 mismatch samples, detector bench", fontsize=10)
figure.tight_layout()
figure.savefig("doc/plots/detector_error.png", dpi=90)
print("wrote doc/plots/detector_error.png")
