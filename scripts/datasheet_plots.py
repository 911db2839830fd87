# ============================================================================
# datasheet_plots.py    band figures of cps_5g8_n67 for its datasheet
# ============================================================================
"""Draws the phase, S21, S11 and S22 of cps_5g8_n67 at every corner of the
specification from the band data that the sp bench leaves in each corner
run's folder, with the limits of the binding rows."""

import argparse
import itertools
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

BLOCK = "cps_5g8_n67"
COLUMNS = ("frequency", "s21_db", "s21_deg", "s11_db", "s22_db")
DATA = "sp_data.txt"
FN = 5.8e9
BAND = (4.93e9, 6.67e9)
ROWS = ("phase_fn", "phase_flat", "s21_fn", "s21_ripple", "s11_band", "s22_band")

# 800 x 500 px
SIZE = (8.0, 5.0)
DPI = 100

COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf")
LIMIT = {"color": "black", "linestyle": "--", "linewidth": 1.2}


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def read_limits(path):
    """Corner names in order and the limits of the binding rows by name."""
    try:
        with open(path, "rb") as channel:
            document = tomllib.load(channel)
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path} cannot be read: {error}")

    corners = [corner.get("name") for corner in document.get("corner", [])]
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise PlotError(f"{path} names no corners")
    if len(set(corners)) != len(corners):
        raise PlotError(f"{path} names a corner twice")

    limits = {}
    for row in ROWS:
        found = [spec for spec in document.get("spec", [])
                 if spec.get("name") == row and spec.get("cell") == BLOCK]
        if len(found) != 1:
            raise PlotError(f"{path} holds {len(found)} rows {row} of {BLOCK}, not one")
        bounds = {key: found[0][key] for key in ("min", "max") if key in found[0]}
        if not bounds:
            raise PlotError(f"{path} row {row} has no limit")
        for key, value in bounds.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise PlotError(f"{path} row {row} has {key} = {value!r}, not a number")
        limits[row] = bounds
    return corners, limits


def read_data(path):
    """The band data of one run as arrays by column name."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().rstrip().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        heading = lines[0].strip() if lines else ""
        raise PlotError(f"{path} line 1 is '{heading}', not the columns {' '.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise PlotError(f"{path} line {number} holds {len(fields)} values, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path} line {number} holds a value that is not a number: {line.strip()}")
        if rows and values[0] <= rows[-1][0]:
            raise PlotError(f"{path} line {number}: the frequency {fields[0]} does not rise")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path} holds no data")

    # The sweep's own end points are read back to 10 digits.
    first, last = rows[0][0], rows[-1][0]
    slack = 1e-9 * BAND[1]
    if first > BAND[0] + slack or last < BAND[1] - slack:
        raise PlotError(f"{path} covers {first / 1e9:.4g} to {last / 1e9:.4g} GHz, "
                        f"short of the band {BAND[0] / 1e9:.4g} to {BAND[1] / 1e9:.4g} GHz")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def read_runs(folder, corners):
    runs = {}
    for corner in corners:
        run = folder / corner
        if not run.is_dir():
            raise PlotError(f"{run} is missing, so corner {corner} has no run")
        runs[corner] = read_data(run / DATA)
    return runs


# ---------------------------------------------------------------- derived curves

def at_fn(data, name):
    frequency = data["frequency"]
    if not frequency[0] <= FN <= frequency[-1]:
        raise PlotError(f"the data does not reach {FN / 1e9:.4g} GHz")
    return float(np.interp(FN, frequency, data[name]))


def departure(data):
    """Phase less its value at fn."""
    return data["s21_deg"] - at_fn(data, "s21_deg")


def below_peak(data):
    """S21 less its largest value in the band."""
    inside = in_band(data)
    return data["s21_db"] - float(np.max(data["s21_db"][inside]))


def in_band(data):
    frequency = data["frequency"]
    slack = 1e-9 * BAND[1]
    return (frequency >= BAND[0] - slack) & (frequency <= BAND[1] + slack)


# ---------------------------------------------------------------- drawing

def ghz(data):
    return data["frequency"] / 1e9


def new_figure(rows):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def curves(axis, runs, series, labelled=True):
    for colour, (corner, data) in zip(itertools.cycle(COLOURS), runs.items()):
        inside = in_band(data)
        axis.plot(ghz(data)[inside], series(data)[inside], color=colour, linewidth=1.4,
                  label=corner if labelled else "_")
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.grid(True, color="#d0d0d0", linewidth=0.6)


def finish(figure, axes, title, run, path):
    axes[0].set_title(f"{BLOCK}, {title}", fontsize=11)
    axes[-1].set_xlabel("Frequency (GHz)")
    handles, labels = [], []
    for axis in axes:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            handles.append(handle)
            labels.append(label)
    figure.legend(handles, labels, fontsize=8, loc="center right", frameon=False)
    figure.text(0.01, 0.01, run, fontsize=7, color="#505050")
    figure.tight_layout(rect=(0, 0.03, 0.78, 1))

    # Without a Software entry the PNG holds no text that changes between
    # runs, so the committed images only move when their data does.
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def mark_fn(axis):
    axis.axvline(FN / 1e9, color="#808080", linestyle=":", linewidth=1.0)


def window(axis, bounds, label):
    """A min and max limit as one vertical bar at fn."""
    low, high = bounds.get("min"), bounds.get("max")
    if low is not None and high is not None:
        axis.plot([FN / 1e9] * 2, [low, high], color="black", linewidth=3, solid_capstyle="butt", label=label)
        for value in (low, high):
            axis.plot([FN / 1e9 - 0.05, FN / 1e9 + 0.05], [value, value], color="black", linewidth=1.5)
    else:
        for value in (low, high):
            if value is not None:
                axis.axhline(value, label=label, **LIMIT)


def band_lines(axis, bounds, label, mirrored=False):
    """A band limit as horizontal lines; mirrored draws it either side of 0."""
    first = True
    for key in ("min", "max"):
        if key not in bounds:
            continue
        values = [bounds[key], -bounds[key]] if mirrored else [bounds[key]]
        for value in values:
            axis.axhline(value, label=label if first else None, **LIMIT)
            first = False


def draw(runs, limits, run, out):
    out.mkdir(parents=True, exist_ok=True)
    written = []

    # phase
    figure, (top, bottom) = new_figure(2)
    curves(top, runs, lambda data: data["s21_deg"])
    mark_fn(top)
    window(top, limits["phase_fn"], "phase_fn (5.8 GHz)")
    top.set_ylabel("Phase of S21 (deg)")
    curves(bottom, runs, departure, labelled=False)
    mark_fn(bottom)
    band_lines(bottom, limits["phase_flat"], "phase_flat", mirrored=True)
    bottom.set_ylabel("From 5.8 GHz (deg)")
    written.append(out / f"{BLOCK}_phase.png")
    finish(figure, [top, bottom], "phase of S21", run, written[-1])

    # S21
    figure, (top, bottom) = new_figure(2)
    curves(top, runs, lambda data: data["s21_db"])
    mark_fn(top)
    window(top, limits["s21_fn"], "s21_fn (5.8 GHz)")
    top.set_ylabel("S21 (dB)")
    curves(bottom, runs, below_peak, labelled=False)
    band_lines(bottom, {"min": -limits["s21_ripple"]["max"]}, "s21_ripple")
    bottom.set_ylabel("From band peak (dB)")
    written.append(out / f"{BLOCK}_s21.png")
    finish(figure, [top, bottom], "S21", run, written[-1])

    # S11 and S22
    for name, row, label in (("s11", "s11_band", "S11"), ("s22", "s22_band", "S22")):
        figure, (axis,) = new_figure(1)
        curves(axis, runs, lambda data, name=name: data[f"{name}_db"])
        band_lines(axis, limits[row], row)
        axis.set_ylabel(f"{label} (dB)")
        written.append(out / f"{BLOCK}_{name}.png")
        finish(figure, [axis], label, run, written[-1])
    return written


# ---------------------------------------------------------------- command line

def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py", description=__doc__)
    parser.add_argument("--runs", required=True, type=Path,
                        help="folder of the sp bench's runs, one folder for each corner")
    parser.add_argument("--limits", required=True, type=Path, help="limits file with the corners and rows")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG images")
    parser.add_argument("--run", required=True, help="the run that made the data, printed on each image")
    options = parser.parse_args(argv)

    matplotlib.rcdefaults()
    corners, limits = read_limits(options.limits)
    runs = read_runs(options.runs, corners)
    for path in draw(runs, limits, options.run, options.out):
        print(f"datasheet_plots: wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
