import sys
from pathlib import Path

import numpy as np

from measure.prbs import prbs7
from model.bench import AVERAGE_A, SWING_A, UNIT_S, build
from model.blocks import NODES, search
from model.chain import filtered, receiver
from model.spice import parse_echoes, read_columns

# SEARCH TIMING
# TRIM_CLK at 10 MHz: a trial code is set on a rising edge and the comparator decides on the
# falling edge 50 ns later, through its own low-pass.
CLOCK_S = 100e-9
STEP_S = 20e-12
SETTLE_S = 200e-9
DAC_STEP_A = 0.398e-6
PHASES = range(0, 127, 16)
CASES = [(5.5e-9, 1), (5.5e-9, 3), (20e-9, 1), (20e-9, 3), (50e-9, 1), (200e-9, 1)]


def lowpass(volts, tau_s, step_s=STEP_S):
    """First-order low-pass of a sampled waveform, starting at its first sample."""
    return filtered(volts, step_s, {"gain": 1.0, "poles": [-1 / tau_s], "zeros": []})


def data_light(time_s, phase_bits, swing_a=SWING_A, average_a=AVERAGE_A):
    """PRBS7 photocurrent from a given bit of the pattern, with ideal edges."""
    pattern = np.array(prbs7(127), dtype=float)
    index = ((time_s / UNIT_S).astype(int) + phase_bits) % 127
    return average_a + swing_a * (pattern[index] - 0.5)


def search_during_data(tia, stages, trimmed_code, phase_bits, tau_s, votes):
    """Code that the six-bit search ends on while data run, with a majority of votes a bit.

    A code away from the one trimmed at the average light shifts the TIA input by one DAC step
    a code, and the comparator takes the sign of the low-passed output.
    """
    time = np.arange(0, SETTLE_S + (6 * votes + 1) * CLOCK_S, STEP_S)
    light = data_light(time, phase_bits)
    code = 0
    codes = np.zeros_like(time)
    edge = SETTLE_S
    for bit in (32, 16, 8, 4, 2, 1):
        trial = code + bit
        ups = 0
        for _ in range(votes):
            codes[time >= edge] = trial
            volts = lowpass(receiver(light - (codes - trimmed_code) * DAC_STEP_A, STEP_S, tia, stages), tau_s)
            ups += volts[int(round((edge + CLOCK_S / 2) / STEP_S))] > 0
            edge += CLOCK_S
        if 2 * ups > votes:
            code = trial
        codes[time >= edge] = code
    return code


def mean_crossing(tia, stages, trimmed_code, swing_a, periods=4):
    """Code, as a fraction, at which the output's mean over whole pattern periods crosses zero."""
    time = np.arange(0, 20e-9 + periods * 127 * UNIT_S, STEP_S)
    window = time >= 20e-9
    codes = np.arange(trimmed_code - 4, trimmed_code + 5)
    means = [receiver(data_light(time, 0, swing_a) - (code - trimmed_code) * DAC_STEP_A, STEP_S, tia, stages)[window].mean()
             for code in codes]
    return float(np.interp(0.0, means[::-1], codes[::-1])), (means[0] - means[-1]) / (codes[-1] - codes[0])


def main():
    folder = Path(sys.argv[1])
    light, dc = read_columns(folder / "dc_sweep.txt", len(NODES))
    frequency, ac = read_columns(folder / "ac_sweep.txt", len(NODES), complex_values=True)
    tia, stages = build({"light_a": light, "dc": dc, "frequency_hz": frequency, "ac": ac})
    trimmed = search(parse_echoes((folder / "trim_search.log").read_text()))["code"]
    print(f"code at the average light: {trimmed}")
    for swing_a, name in ((0.0, "average light"), (SWING_A, "PRBS7 data")):
        crossing, slope = mean_crossing(tia, stages, trimmed, swing_a)
        print(f"{name}: mean over four periods crosses zero at code {crossing:.2f}, {slope * 1e3:.2f} mV a step")
    for tau_s, votes in CASES:
        codes = [search_during_data(tia, stages, trimmed, phase, tau_s, votes) for phase in PHASES]
        change = max(abs(code - trimmed) for code in codes)
        print(f"tau {tau_s * 1e9:5.1f} ns, {votes} decisions a bit: codes {codes}, largest change {change}")


if __name__ == "__main__":
    main()
