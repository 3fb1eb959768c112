import csv
import math
import sys

import numpy as np

from measure.eye import eye
from model.blocks import STAGES, sweeps, trim_search
from model.chain import eye_levels, pattern, prbs_bits, q_to_ber, receiver, worst_q
from model.fit import FitError, fit_best, fit_error_db, fit_limiter, rational
from model.spice import command, environment

# TEST PATTERN
BITS = 254
UNIT_S = 400e-12
EDGE_S = 50e-12
START_S = 2e-9
TAIL_S = 3e-9
STEP_S = 5e-12
AVERAGE_A = 10e-6
SWING_A = 20e-6
BER_SWING_A = 10e-6
CURVE_SWINGS_UA = range(2, 21, 2)

# FITS
# Each block takes the stable fit of least error among these orders of poles and zeros. At typ
# three poles and one zero follow each stage within about 0.1 dB to 10 GHz and the TIA within
# 0.4 dB to 3 GHz; the zero carries the negcap peaking in the TIA and the gate overlap's
# feed-forward in the stages.
ORDERS = [(3, 1), (2, 1), (2, 0), (1, 0)]
TOP_HZ = 10e9
PROBE_HZ = 100e6


def build(sweep):
    """TIA and stage parameters from the DC and AC sweeps of the receiver at one code."""
    light, dc, frequency, ac = sweep["light_a"], sweep["dc"], sweep["frequency_hz"], sweep["ac"]
    slope, intercept = np.polyfit(light, dc[0], 1)
    tia = {**fit_best(frequency, ac[0], ORDERS, TOP_HZ), "offset": -intercept / slope}
    stages = []
    for k, name in enumerate(STAGES, start=1):
        stage = fit_limiter(dc[k - 1], dc[k])
        stage["name"] = name
        stage["response"] = fit_best(frequency, ac[k] / ac[k - 1], ORDERS, TOP_HZ)
        stages.append(stage)
    return tia, stages


def bandwidth_hz(fit):
    """First frequency at which a fitted response falls 3 dB below its DC gain."""
    frequency = np.geomspace(1e7, 1e11, 4001)
    below = np.abs(rational(frequency, fit)) < abs(fit["gain"]) / math.sqrt(2)
    if not below.any():
        raise FitError("the fitted response stays within 3 dB up to 100 GHz")
    return float(frequency[np.argmax(below)])


def predict(tia, stages, swing_a, bits=None):
    bits = prbs_bits(BITS) if bits is None else bits
    low, high = AVERAGE_A - swing_a / 2, AVERAGE_A + swing_a / 2
    time, current = pattern(bits, START_S, UNIT_S, EDGE_S, low, high, STEP_S, TAIL_S)
    volts = receiver(current, STEP_S, tia, stages)
    result = eye(time, volts, bits, START_S, UNIT_S)
    one, zero = eye_levels(time, volts, bits, START_S, UNIT_S, result["latency_ps"] * 1e-12)
    return {**result, "one_v": one, "zero_v": zero, "time": time, "volts": volts}


def folded(prediction, bits, span_s=UNIT_S, points=201):
    """Envelopes of the ones and the zeros over one unit interval about the slicing instant."""
    bits = np.asarray(bits, dtype=bool)
    offsets = np.linspace(-span_s / 2, span_s / 2, points)
    centres = START_S + (np.arange(bits.size) + 0.5) * UNIT_S + prediction["latency_ps"] * 1e-12
    traces = np.interp(centres[:, None] + offsets[None, :], prediction["time"], prediction["volts"])
    return offsets, traces[bits].min(0), traces[bits].max(0), traces[~bits].min(0), traces[~bits].max(0)


def ber_at(prediction, step_v, noise_v):
    """BER of the worst level, less one DAC step of trim residual, against the output noise."""
    q = worst_q(prediction["one_v"] - step_v, prediction["zero_v"] + step_v, 0.0, noise_v)
    return q, q_to_ber(q)


def model(folder, header, netlist):
    trim = trim_search(folder, header, netlist)
    sweep = sweeps(folder, header, netlist, trim["code"])
    tia, stages = build(sweep)
    frequency = sweep["frequency_hz"]
    chain_gain = abs(np.interp(PROBE_HZ, frequency, np.abs(sweep["ac"][-1])))
    noise_v = sweep["onoise_v"]
    bits = prbs_bits(BITS)
    main_eye = predict(tia, stages, SWING_A, bits)
    q, ber = ber_at(predict(tia, stages, BER_SWING_A, bits), trim["step_v"], noise_v)

    figures = {
        "eye_mv": main_eye["eye_mv"],
        "ber": ber,
        "q": q,
        "bit_errors": main_eye["bit_errors"],
        "latency_ps": main_eye["latency_ps"],
        "trim_code": trim["code"],
        "offset_after_trim_mv": trim["offset_v"] * 1e3,
        "dac_step_mv": trim["step_v"] * 1e3,
        "zt_dbohm": 20 * math.log10(abs(tia["gain"])),
        "chain_gain_dbohm": 20 * math.log10(chain_gain),
        "inoise_ua": noise_v / chain_gain * 1e6,
    }
    figures["tia_bw_ghz"] = bandwidth_hz(tia) / 1e9
    figures["tia_fit_error_db"] = fit_error_db(frequency, sweep["ac"][0], tia, 3e9)
    figures["stage_fit_error_db"] = max(
        fit_error_db(frequency, sweep["ac"][k] / sweep["ac"][k - 1], stage["response"], TOP_HZ)
        for k, stage in enumerate(stages, start=1))
    for stage in stages:
        name = stage["name"]
        figures[f"{name}_gain_db"] = 20 * math.log10(abs(stage["gain"]))
        figures[f"{name}_limit_mv"] = stage["limit"] * 1e3
        figures[f"{name}_bw_ghz"] = bandwidth_hz(stage["response"]) / 1e9

    curve = []
    for swing_ua in CURVE_SWINGS_UA:
        curve.append((swing_ua, *ber_at(predict(tia, stages, swing_ua * 1e-6, bits), trim["step_v"], noise_v)))
    return figures, main_eye, curve, bits


def write_curves(folder, main_eye, curve, bits):
    with open(folder / "ber_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["amplitude_ua", "ber"])
        for swing_ua, _, ber in curve:
            writer.writerow([swing_ua, f"{ber:.4g}"])
    offsets, one_low, one_high, zero_low, zero_high = folded(main_eye, bits)
    with open(folder / "eye_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ps", "one_min_mv", "one_max_mv", "zero_min_mv", "zero_max_mv"])
        for row in zip(offsets * 1e12, one_low * 1e3, one_high * 1e3, zero_low * 1e3, zero_high * 1e3):
            writer.writerow([f"{value:.4f}" for value in row])


def work():
    folder, header, netlist = environment()
    figures, main_eye, curve, bits = model(folder, header, netlist)
    write_curves(folder, main_eye, curve, bits)
    return figures


if __name__ == "__main__":
    sys.exit(command("model", work))
