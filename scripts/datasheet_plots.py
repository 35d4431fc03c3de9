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
PEDESTAL = 16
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
    """Held ramp level's error from enable against the awake operating point, at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = read_columns(os.path.join(spec_dir, "wakeup", corner, "wakeup_curve.txt"), 6)
        time, level, settled = data[:, 0], data[:, 1], data[0, 5]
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


def read_table(path):
    """Read a model bench record as a list of rows; fail on a missing or empty file."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def plot_knee_codes(spec_dir, out_dir):
    """Code error against column step across the knee: the model's line and the circuit's columns."""
    figure, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        colour = f"C{index}"
        model = read_table(os.path.join(spec_dir, "model", corner, "knee_codes_model.csv"))
        circuit = read_table(os.path.join(spec_dir, "model", corner, "knee_codes_circuit.csv"))
        step = np.array([float(row["step_lsb"]) for row in model])
        code = np.array([float(row["code"]) for row in model])
        centre = step.mean()

        # Average the error over the steps that give each code, leaving out the
        # record's two end codes, which it holds only in part
        codes = np.unique(code)[1:-1]
        mean_step = np.array([step[code == value].mean() for value in codes])
        axis.plot(mean_step - centre, codes - mean_step - PEDESTAL, color=colour, linewidth=0.8, label=corner)
        circuit_step = np.array([float(row["step_lsb"]) for row in circuit])
        circuit_code = np.array([float(row["code"]) for row in circuit])
        axis.plot(circuit_step - centre, circuit_code - circuit_step - PEDESTAL, "o", color=colour,
                  markersize=3)
    axis.set_xlabel("column step from the knee (LSB)")
    axis.set_ylabel("code less step and pedestal (LSB)")
    axis.set_xlim(-60, 60)
    axis.legend(fontsize=7, ncol=2, title="line: model, dots: circuit", title_fontsize=7)
    save(figure, os.path.join(out_dir, "knee_codes.png"))


def plot_dnl(spec_dir, out_dir):
    """DNL of the codes about the knee, each corner with its own k."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_table(os.path.join(spec_dir, "model", corner, "dnl.csv"))
        code = np.array([int(row["code"]) for row in rows])
        dnl = np.array([float(row["dnl"]) for row in rows])
        order = np.argsort(code)
        axis.plot(code[order], dnl[order], drawstyle="steps-mid", linewidth=0.8, label=corner)
    axis.axhline(0.7, color="black", linestyle="--", linewidth=0.8)
    axis.axhline(-0.7, color="black", linestyle="--", linewidth=0.8, label="limit 0.7 step")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (steps of its segment)")
    axis.set_xlim(440, 600)
    axis.set_ylim(-1, 1)
    axis.legend(fontsize=7, ncol=2)
    save(figure, os.path.join(out_dir, "dnl.png"))


def plot_noise(spec_dir, out_dir):
    """Noise sources at the slow hot corner, referred to the column."""
    rows = read_table(os.path.join(spec_dir, "model", "ss_hot", "noise_breakdown.csv"))
    names = [row["source"].removesuffix("_uv").replace("noise_", "").replace("_", " ") for row in rows]
    names = ["total after CDS" if name == "noise" else name for name in names]
    values = [float(row["uv_rms"]) for row in rows]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.barh(range(len(values)), values, color="C0")
    axis.axvline(400, color="black", linestyle="--", linewidth=0.8, label="limit of the CDS total, 400 uV")
    axis.set_yticks(range(len(values)))
    axis.set_yticklabels(names, fontsize=7)
    axis.invert_yaxis()
    axis.set_xscale("log")
    axis.set_xlabel("uV rms at the column, ss_hot")
    axis.legend(fontsize=7)
    save(figure, os.path.join(out_dir, "noise.png"))


def main():
    if len(sys.argv) != 3:
        print("usage: datasheet_plots.py SPEC_DIR OUT_DIR (SPEC_DIR: build/signoff/aarampcolumn/spec of a signoff run)")
        return 2
    spec_dir, out_dir = sys.argv[1], sys.argv[2]
    os.makedirs(out_dir, exist_ok=True)
    try:
        for plot in (plot_wakeup, plot_slope_ratio, plot_pixel_transfer, plot_knee_codes, plot_dnl, plot_noise):
            print(f"plots: {plot.__name__[5:]}")
            plot(spec_dir, out_dir)
    except PlotError as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
