import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from doc.results import ROOT, ResultsError, read_config, read_values
from measure.eye import MeasurementError, eye, passes, read_stimulus, read_wave

FIGURES = ("gain", "eye", "offset", "noise", "ber")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
LINK_STIMULUS = ROOT / "benches/stimulus/link_prbs7.inc"
LINK_PASS_BITS = 254
BER_FLOOR = 1e-20


class PlotError(Exception):
    pass


# READING

def read_columns(path, names):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not lines or any(name not in lines[0] for name in names):
        raise PlotError(f"{path} has no header with the columns {', '.join(names)}")
    header = lines[0]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:] if len(fields) == len(header)])
    except ValueError:
        raise PlotError(f"{path} holds a line that is not numeric") from None
    if len(data) != len(lines) - 1 or len(data) < 2:
        raise PlotError(f"{path} holds a line of the wrong length or fewer than two points")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


def read_ber_curve(path):
    """Amplitude in uA pp and bit error ratio from the model's ber_curve.csv."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["amplitude_ua", "ber"]:
                raise PlotError(f"{path} has the header {reader.fieldnames}, not amplitude_ua,ber")
            points = [(float(record["amplitude_ua"]), float(record["ber"])) for record in reader]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    except (TypeError, ValueError):
        raise PlotError(f"{path} holds a line that is not two numbers") from None
    if len(points) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    amplitude, ber = np.array(points).T
    if not np.all(np.isfinite(amplitude)) or np.any(np.diff(amplitude) <= 0):
        raise PlotError(f"{path} does not hold rising amplitudes")
    if not np.all((ber >= 0) & (ber <= 1)):
        raise PlotError(f"{path} holds a bit error ratio outside 0 to 1")
    return amplitude, ber


def read_samples(path, row):
    """Figures of one mismatch row by corner, as (sample, value) pairs."""
    samples = defaultdict(list)
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] != row:
                    continue
                found = SAMPLE.match(record["where"])
                if not found:
                    raise PlotError(f"{path} gives {row} at {record['where']!r}, not CORNER sample N")
                samples[found[1]].append((int(found[2]), float(record["value"])))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path} holds a line that is not row,where,value") from None
    if not samples:
        raise PlotError(f"{path} holds no figures of {row}")
    return samples


def corner_figures(figures, row):
    """The figures of one row by corner, without their places."""
    return {corner: [value for _, value in pairs] for corner, pairs in figures.get(row, {}).items() if pairs}


def smallest_corner(figures, row):
    """The corner whose lowest figure of the row is the lowest of all."""
    lowest = {corner: min(values) for corner, values in corner_figures(figures, row).items()}
    if not lowest:
        raise PlotError(f"the run holds no figure of {row}")
    return min(lowest, key=lowest.get)


def held_corners(config_rows, corners, row):
    for spec in config_rows:
        if spec["name"] == row:
            return list(spec.get("corners", corners))
    raise PlotError(f"the configuration has no row {row}")


# INPUTS OF EACH FIGURE
# Every input is read before anything is drawn, so that a missing file leaves no figure from
# a mixture of runs.

def gain_inputs(run, corners, config_rows, figures):
    curves = {}
    for corner in held_corners(config_rows, corners, "chain_gain"):
        columns = read_columns(run / "spec/chain_ac" / corner / "chain_gain.txt", ["frequency", "zt"])
        curves[corner] = (columns["frequency"], columns["zt"])
    return curves


# The eye figure draws the clean pass, which the eye_opening row reads, and leaves out the pass
# under the supply step.
def eye_inputs(run, corners, config_rows, figures):
    if "typ" not in corner_figures(figures, "eye_opening"):
        raise PlotError(f"{run / 'spec/values.csv'} holds no eye_opening at typ")
    worst = smallest_corner(figures, "eye_opening")
    eyes = {}
    for corner in dict.fromkeys(["typ", worst]):
        path = run / "spec/link" / corner / "link_out.txt"
        try:
            bits, start, unit = read_stimulus(LINK_STIMULUS)
            bits, start = passes(bits, start, unit, LINK_PASS_BITS)[0]
            time, volts = read_wave(path)
            result = eye(time, volts, bits, start, unit)
        except (OSError, MeasurementError) as error:
            raise PlotError(f"eye from {path}: {error}") from error
        eyes[corner] = (time, volts, len(bits), start, unit, result)
    return eyes


def offset_inputs(run, corners, config_rows, figures):
    values = run / "spec/values.csv"
    return {row: read_samples(values, row) for row in ("offset_before_trim", "offset_after_trim")}


def noise_inputs(run, corners, config_rows, figures):
    curves = {}
    for corner in held_corners(config_rows, corners, "noise"):
        path = run / "spec/noise" / corner / "noise_density.txt"
        curves[corner] = read_columns(path, ["frequency", "density_midband", "inoise_spectrum"])
        noise = corner_figures(figures, "noise")
        if corner not in noise:
            raise PlotError(f"{run / 'spec/values.csv'} holds no noise figure at {corner}")
        curves[corner]["inoise_ua"] = max(noise[corner])
    return curves


def ber_inputs(run, corners, config_rows, figures):
    return {corner: read_ber_curve(run / "spec/model" / corner / "ber_curve.csv")
            for corner in held_corners(config_rows, corners, "ber_stretch")}


# DRAWING

def new_figure(plt, columns=1, sharey=False):
    figure, axes = plt.subplots(1, columns, figsize=(6.4 if columns == 1 else 8.0, 3.6), squeeze=False,
                                sharey=sharey)
    return figure, axes[0]


def finish(plt, figure, path, run_label):
    figure.text(0.01, 0.01, f"Run: {run_label}", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def draw_gain(plt, curves, path, run_label):
    figure, (axis,) = new_figure(plt)
    for corner, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, label=corner)
    axis.axhline(80, color="0.4", linestyle="--", linewidth=0.8, label="80 dBΩ")
    axis.set_xlim(1e7, 3e10)
    axis.set_ylim(60, 90)
    axis.set_xlabel("Frequency, Hz")
    axis.set_ylabel("Conversion gain, dBΩ")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    finish(plt, figure, path, run_label)


def fold(time, volts, count, start, unit, latency_s, points=50):
    """One trace a bit, each one UI long with the slicing instant in its middle."""
    first = start + latency_s
    grid = first + np.arange(count * points) * unit / points
    inside = grid <= time[-1]
    traces = np.interp(grid[inside], time, volts)
    whole = len(traces) // points
    return np.arange(points) / points, traces[:whole * points].reshape(whole, points)


def draw_eye(plt, eyes, path, run_label):
    figure, axes = new_figure(plt, len(eyes), sharey=True)
    for axis, (corner, (time, volts, count, start, unit, result)) in zip(axes, eyes.items()):
        phase, traces = fold(time, volts, count, start, unit, result["latency_ps"] * 1e-12)
        axis.plot(phase * unit * 1e12, traces.T * 1e3, color="tab:blue", linewidth=0.5)
        axis.axvline(0.5 * unit * 1e12, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}, eye {result['eye_mv']:.0f} mV, {result['bit_errors']} bit errors", fontsize=9)
        axis.set_xlabel("Time in the bit, ps")
        axis.set_ylabel("OUTP - OUTN, mV")
        axis.grid(True, linewidth=0.3)
    finish(plt, figure, path, run_label)


def draw_offset(plt, offsets, path, run_label):
    from matplotlib import ticker

    figure, axes = new_figure(plt, 2)
    titles = {"offset_before_trim": "Before trim (dark, code 0)", "offset_after_trim": "After trim (10 uA)"}
    for axis, (row, samples) in zip(axes, offsets.items()):
        for corner, pairs in samples.items():
            number, value = np.array(sorted(pairs)).T
            axis.plot(number, value, "o", markersize=4, label=corner)
        if row == "offset_after_trim":
            axis.axhline(10, color="0.4", linestyle="--", linewidth=0.8, label="10 mV")
        axis.set_title(titles[row], fontsize=9)
        axis.xaxis.set_major_locator(ticker.MaxNLocator(integer=True))
        axis.set_ylim(bottom=0)
        axis.set_xlabel("Mismatch sample")
        axis.set_ylabel("Output offset, mV")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    finish(plt, figure, path, run_label)


def draw_noise(plt, curves, path, run_label):
    figure, (axis,) = new_figure(plt)
    for corner, columns in curves.items():
        axis.loglog(columns["frequency"], columns["density_midband"] * 1e12,
                    label=f"{corner}, output over the midband gain, {columns['inoise_ua']:.2f} uA rms")
        axis.loglog(columns["frequency"], columns["inoise_spectrum"] * 1e12, linestyle=":",
                    label=f"{corner}, through the gain at each frequency")
    axis.set_xlabel("Frequency, Hz")
    axis.set_ylabel("Input-referred noise, pA/√Hz")
    axis.set_ylim(0.1, 1e3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    finish(plt, figure, path, run_label)


def draw_ber(plt, curves, path, run_label):
    figure, (axis,) = new_figure(plt)
    for corner, (amplitude, ber) in curves.items():
        axis.semilogy(amplitude, np.maximum(ber, BER_FLOOR), marker="o", markersize=3, label=corner)
    axis.axhline(1e-12, color="0.4", linestyle="--", linewidth=0.8, label="1e-12")
    axis.axvline(10, color="0.4", linestyle=":", linewidth=0.8)
    axis.set_ylim(BER_FLOOR / 10, 1)
    axis.set_xlabel("Photocurrent, uA pp")
    axis.set_ylabel(f"Bit error ratio (floor {BER_FLOOR:g})")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    finish(plt, figure, path, run_label)


READERS = {"gain": gain_inputs, "eye": eye_inputs, "offset": offset_inputs, "noise": noise_inputs,
           "ber": ber_inputs}
DRAWERS = {"gain": draw_gain, "eye": draw_eye, "offset": draw_offset, "noise": draw_noise, "ber": draw_ber}


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run folder")
    parser.add_argument("run", help="run folder, such as build/signoff/receiver")
    parser.add_argument("--run-label", required=True, help="the run's label, printed on every figure")
    parser.add_argument("--figures", default=",".join(FIGURES), help=f"some of {','.join(FIGURES)}")
    parser.add_argument("--config", default=ROOT / "signoff/receiver.toml")
    parser.add_argument("--out", default=ROOT / "doc")
    args = parser.parse_args(argv)

    run = Path(args.run)
    chosen = [name for name in args.figures.split(",") if name]
    unknown = [name for name in chosen if name not in FIGURES]
    if unknown or not chosen:
        print(f"plots: choose figures among {', '.join(FIGURES)}", file=sys.stderr)
        return 2

    problems, inputs = [], {}
    try:
        if not args.run_label.strip():
            raise PlotError("the run's label is empty")
        corners, config_rows = read_config(args.config)
        figures = read_values(run / "spec/values.csv", corners)
    except (PlotError, ResultsError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name in chosen:
        try:
            inputs[name] = READERS[name](run, corners, config_rows, figures)
        except PlotError as error:
            problems.append(f"{name}: {error}")
    if problems:
        for problem in problems:
            print(f"plots: {problem}", file=sys.stderr)
        print("plots: no figure written", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in chosen:
        path = Path(args.out) / f"datasheet_{name}.png"
        DRAWERS[name](plt, inputs[name], path, args.run_label)
        print(f"{path}: {math.ceil(path.stat().st_size / 1024)} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
