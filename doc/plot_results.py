import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        rows.append([float(field) for field in fields[:count]])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return np.array(rows)


def transistor_points(values_csv):
    points = {}
    with open(values_csv) as file:
        for row in csv.DictReader(file):
            if row["row"] != "ratio_error":
                continue
            corner, at = row["where"].split()
            points.setdefault(corner, []).append((float(at.split("=")[1]), float(row["value"]) * 1e4))
    if not points:
        raise SystemExit(f"{values_csv}: no ratio_error values")
    return points


def ratio_plot(linearity, values_csv, out):
    model = read_columns(linearity, 2)
    model = model[model[:, 0] <= 1.0]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(model[:, 0], model[:, 1], color="0.3", label="model, tt")
    for corner, marker in (("tt", "o"), ("slow_cold", "v"), ("fast_hot", "^")):
        m, error = zip(*sorted(transistor_points(values_csv).get(corner, [])))
        axes.plot(m, error, marker, label=f"transistors, {corner} (magnitude)")
    axes.axhline(1000, color="red", linewidth=0.8)
    axes.set_xlabel("M = R_th / R_ref")
    axes.set_ylabel("ratio error, ppm of full scale")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def resolution_plot(resolution, out):
    data = read_columns(resolution, 4)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(data[:, 0], data[:, 2], "o-", label="without mains")
    axes.loglog(data[:, 0], data[:, 3], "s-", label="without mains and bias noise")
    axes.axhline(5, color="red", linewidth=0.8)
    axes.set_xlabel("phase window, ms")
    axes.set_ylabel("resolution, uV rms")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: plot_results.py LINEARITY RESOLUTION VALUES_CSV OUT_FOLDER")
    linearity, resolution, values_csv, folder = argv[1:]
    ratio_plot(linearity, values_csv, Path(folder) / "ratio_error.png")
    resolution_plot(resolution, Path(folder) / "resolution.png")


if __name__ == "__main__":
    main(sys.argv)
