import argparse
import os
import sys
from pathlib import Path

import numpy as np

MODES = ("dm", "cm")


class LoopDataError(Exception):
    pass


# READING

def columns(modes):
    return ["freq"] + [f"t_{mode}_{part}" for mode in modes for part in ("re", "im")]


def read(path, modes=MODES):
    path = Path(path)
    if not path.is_file():
        raise LoopDataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopDataError(f"{path} is empty")
    header = lines[0]
    names = columns(modes)
    missing = [name for name in names if name not in header]
    if missing:
        raise LoopDataError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise LoopDataError(f"{path} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopDataError(f"{path} line {number} is not numeric") from None
    if len(rows) < 2:
        raise LoopDataError(f"{path} holds fewer than two frequencies")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopDataError(f"{path} holds a value that is not finite")
    column = {name: data[:, header.index(name)] for name in names}
    if column["freq"][0] <= 0 or np.any(np.diff(column["freq"]) <= 0):
        raise LoopDataError(f"{path} frequencies are not positive and rising")
    return column


# MARGIN

def margin(freq, loop):
    """Phase margin in degrees, crossover frequencies and DC loop gain of one mode.

    The loop gain is the return ratio, positive at DC for negative feedback. The margin is
    the least of 180 + phase over every unity crossing; without a crossing below unity it is 180.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    dc_gain = float(np.sign(loop[0].real) * magnitude[0])

    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        if above[0]:
            raise LoopDataError("loop gain stays above unity to the end of the sweep")
        return 180.0, [], dc_gain

    margins, frequencies = [], []
    log_freq = np.log10(freq)
    log_mag = np.log10(magnitude)
    for k in crossings:
        share = (0 - log_mag[k]) / (log_mag[k + 1] - log_mag[k])
        frequencies.append(10 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k])))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180.0 + crossing_phase + 180.0) % 360.0 - 180.0)
    return min(margins), frequencies, dc_gain


def main(argv):
    parser = argparse.ArgumentParser(description="Phase margin of each loop from Tian's probe")
    parser.add_argument("path", nargs="?", help="wrdata file; default FILE in $SIGNOFF_DIR")
    parser.add_argument("--file", default="tia_loop.txt", help="file name in $SIGNOFF_DIR")
    parser.add_argument("--modes", default=",".join(MODES), help="loop names, comma-separated")
    args = parser.parse_args(argv[1:])
    modes = [mode for mode in args.modes.split(",") if mode]
    if not modes:
        print("loop_margin: no loop named", file=sys.stderr)
        return 2
    if args.path:
        path = Path(args.path)
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / args.file
    else:
        print("loop_margin: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        column = read(path, modes)
        results = {}
        for mode in modes:
            loop = column[f"t_{mode}_re"] + 1j * column[f"t_{mode}_im"]
            results[mode] = margin(column["freq"], loop)
    except LoopDataError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1

    for mode in modes:
        pm, frequencies, dc_gain = results[mode]
        print(f"pm_{mode}_deg = {pm:.2f}")
        if frequencies:
            print(f"fc_{mode}_ghz = {frequencies[0] / 1e9:.4g}")
        print(f"loop_gain_{mode}_dc = {dc_gain:.4g}")
    print(f"pm_deg = {min(results[mode][0] for mode in modes):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
