"""Datasheet curves"""

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
ENABLE_TIME = 9.0e-6
READY_TIME = 10.5e-6
SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


def read_columns(path, count):
    """Read a wrdata file as float columns; fail on a missing or short file."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < count or data.shape[0] < 10:
        raise PlotError(f"{path} holds {data.shape} values, expected {count} columns")
    return data


def read_values(spec_dir):
    path = os.path.join(spec_dir, "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_wakeup(spec_dir, out_dir):
    """Held ramp level's error from enable, at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_columns(os.path.join(spec_dir, "wakeup", corner, "wakeup_curve.txt"), 4)
        time, level = data[:, 0], data[:, 1]
        settled = np.mean(level[(time > 20.8e-6) & (time < 21.1e-6)])
        window = (time > ENABLE_TIME) & (time < READY_TIME + 0.3e-6)
        error = np.maximum(np.abs(level[window] - settled), 1e-6)
        axis.semilogy((time[window] - ENABLE_TIME) * 1e6, error * 1e3, label=corner, linewidth=1)
    axis.axhline(0.25, color="black", linestyle="--", linewidth=0.8, label="250 uV")
    axis.axvline((READY_TIME - ENABLE_TIME) * 1e6, color="grey", linestyle=":", linewidth=0.8, label="ready")
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("held ramp level error (mV)")
    axis.set_ylim(1e-3, 1e3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, os.path.join(out_dir, "wakeup.png"))


def plot_slope_ratio(spec_dir, out_dir):
    """Slope ratio of each mismatch sample at each corner."""
    rows = [row for row in read_values(spec_dir) if row["row"] == "slope_ratio_mismatch"]
    if not rows:
        raise PlotError("values.csv has no slope_ratio_mismatch rows")
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        ratios = [float(row["value"]) for row in rows if row["where"].split(" ")[0] == corner]
        if not ratios:
            raise PlotError(f"values.csv has no slope_ratio_mismatch samples at {corner}")
        axis.plot([index] * len(ratios), ratios, "o", markersize=3, alpha=0.7)
    axis.axhspan(1.97, 2.03, color="green", alpha=0.08, label="limit 1.97 to 2.03")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS, fontsize=8)
    axis.set_ylabel("coarse / fine slope")
    axis.set_ylim(1.96, 2.04)
    axis.legend(fontsize=7)
    save(figure, os.path.join(out_dir, "slope_ratio_mismatch.png"))


def plot_pixel_transfer(spec_dir, out_dir):
    """Column level against photodiode level, at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_columns(os.path.join(spec_dir, "pixel_dc", corner, "pixel_transfer.txt"), 4)
        photodiode, column = data[:, 1], data[:, 3]
        axis.plot(photodiode, column, label=corner, linewidth=1)
    axis.axhline(0.20, color="grey", linestyle=":", linewidth=0.8, label="load from 0.20 V")
    axis.set_xlabel("photodiode (V)")
    axis.set_ylabel("column (V)")
    axis.set_xlim(0, 2.0)
    axis.set_ylim(0, 1.4)
    axis.legend(fontsize=7, ncol=2)
    save(figure, os.path.join(out_dir, "pixel_transfer.png"))


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet_plots.py SPEC_DIR OUT_DIR (SPEC_DIR: build/signoff/aarampcolumn/spec of a signoff run)")
        return 2
    spec_dir, out_dir = sys.argv[1], sys.argv[2]
    os.makedirs(out_dir, exist_ok=True)
    try:
        for plot in (plot_wakeup, plot_slope_ratio, plot_pixel_transfer):
            print(f"plots: {plot.__name__[5:]}")
            plot(spec_dir, out_dir)
    except PlotError as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
