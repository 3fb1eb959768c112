"""Vertical eye opening and bit errors of the link bench's differential output."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.prbs import prbs7

HEADER = re.compile(r"PRBS7 of (\d+) bits from ([\d.]+) ns at ([\d.]+) Gb/s")
PREFIXES = ("", "step_")


class MeasurementError(Exception):
    pass


def read_stimulus(path):
    """Bit count, start and unit interval from the header of a generated stimulus file."""
    for line in Path(path).read_text().splitlines():
        found = HEADER.search(line)
        if found:
            count, start_ns, rate = int(found[1]), float(found[2]), float(found[3])
            return prbs7(count), start_ns * 1e-9, 1e-9 / rate
    raise MeasurementError(f"{path} has no PRBS7 header line")


def read_wave(path):
    """Time and differential voltage from an ngspice wrdata file of one vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise MeasurementError(f"{path} holds {data.shape}, not rows of time and voltage")
    time, volts = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has a non-finite value or time running backwards")
    return time, volts


def eye(time, volts, bits, start_s, unit_s, max_latency_s=2e-9, step_s=1e-12):
    """Slice each bit at the phase with the fewest errors and then the widest opening.

    The phase is searched over the chain's latency. A bit whose slicing instant lies beyond the
    waveform is not compared and counts as an error.
    """
    bits = np.asarray(bits, dtype=bool)
    centres = start_s + (np.arange(len(bits)) + 0.5) * unit_s
    best = None
    for latency in np.arange(0.0, max_latency_s + step_s / 2, step_s):
        instants = centres + latency
        compared = (instants >= time[0]) & (instants <= time[-1])
        if not compared[bits].any() or not compared[~bits].any():
            continue
        samples = np.interp(instants[compared], time, volts)
        ones, zeros = samples[bits[compared]], samples[~bits[compared]]
        opening = ones.min() - zeros.max()
        errors = np.count_nonzero((samples > 0) != bits[compared]) + np.count_nonzero(~compared)
        key = (-errors, opening)
        if best is None or key > best[0]:
            best = (key, opening, errors, latency)
    if best is None:
        raise MeasurementError("the waveform covers none of the bits")
    _, opening, errors, latency = best
    return {"eye_mv": opening * 1e3, "bit_errors": int(errors), "latency_ps": latency * 1e12}


def passes(bits, start_s, unit_s, pass_bits=None):
    """Bits and start time of each pass, the clean one first.

    Without a pass length the whole stimulus is one clean pass. With one, it must hold exactly a
    clean pass and a stepped pass of that length, so that no bit goes unmeasured.
    """
    if pass_bits is None:
        return [(bits, start_s)]
    if pass_bits < 1 or len(bits) != len(PREFIXES) * pass_bits:
        raise MeasurementError(f"the stimulus holds {len(bits)} bits, not {len(PREFIXES)} passes of {pass_bits}")
    return [(bits[k * pass_bits:(k + 1) * pass_bits], start_s + k * pass_bits * unit_s)
            for k in range(len(PREFIXES))]


def pass_figures(time, volts, bits, start_s, unit_s, pass_bits=None, max_latency_s=2e-9):
    """The eye of each pass at its own slicing phase, named with the pass's prefix."""
    figures = {}
    for prefix, (part, part_start) in zip(PREFIXES, passes(bits, start_s, unit_s, pass_bits)):
        for name, value in eye(time, volts, part, part_start, unit_s, max_latency_s).items():
            figures[prefix + name] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stimulus", required=True, help="generated PRBS7 stimulus file")
    parser.add_argument("--wave", help="wrdata file of v(outp)-v(outn); default link_out.txt in $SIGNOFF_DIR")
    parser.add_argument("--pass-bits", type=int,
                        help="bits of each pass, when the stimulus holds a clean pass and then a stepped one")
    parser.add_argument("--max-latency-ns", type=float, default=2.0)
    args = parser.parse_args(argv)

    wave = args.wave or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "link_out.txt")
    try:
        bits, start, unit = read_stimulus(args.stimulus)
        time, volts = read_wave(wave)
        result = pass_figures(time, volts, bits, start, unit, args.pass_bits, args.max_latency_ns * 1e-9)
    except MeasurementError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
