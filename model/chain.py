import math

import numpy as np

from measure.prbs import current_pwl, prbs7


def residues(fit):
    """Residues of gain (1 - s/z1)... / (1 - s/p1)... at its poles, which must be distinct."""
    poles = np.asarray(fit["poles"], dtype=complex)
    zeros = np.asarray(fit["zeros"], dtype=complex)
    if zeros.size >= poles.size:
        raise ValueError("a response with as many zeros as poles has no step response of this form")
    result = []
    for i, pole in enumerate(poles):
        others = np.delete(poles, i)
        if np.any(np.isclose(others, pole, rtol=1e-9, atol=0)):
            raise ValueError("two poles coincide; the partial fractions need distinct poles")
        value = fit["gain"] * -pole * np.prod(1 - pole / zeros) / np.prod(1 - pole / others)
        result.append(value)
    return np.array(result)


def filtered(signal, step_s, fit):
    """A sampled signal through a fitted response, starting from the DC state of its first sample.

    Each pole is one first-order section x' = p x + r u, stepped exactly for an input that is
    linear between samples, so the output is the superposition of the sections' ramp responses.
    The recursion x[n+1] = E x[n] + b[n] is solved as one convolution with E^n.
    """
    signal = np.asarray(signal, dtype=float)
    count = signal.size
    output = np.zeros(count)
    length = 1 << int(math.ceil(math.log2(2 * count)))
    for pole, residue in zip(np.asarray(fit["poles"], dtype=complex), residues(fit)):
        product = pole * step_s
        decay = np.exp(product)
        held = np.expm1(product) / pole
        ramp = (np.expm1(product) - product) / (pole * product)
        drive = residue * (signal[:-1] * held + np.diff(signal) * ramp)
        powers = decay ** np.arange(count)
        convolved = np.fft.ifft(np.fft.fft(drive, length) * np.fft.fft(powers, length))[:count - 1]
        state = np.empty(count, dtype=complex)
        state[0] = -residue * signal[0] / pole
        state[1:] = powers[1:] * state[0] + convolved
        output += state.real
    return output


def limited(signal, stage):
    return stage["limit"] * np.tanh(stage["gain"] * (signal - stage["offset"]) / stage["limit"])


def receiver(current_a, step_s, tia, stages):
    """Differential output for a photocurrent: the TIA, then each stage's limiter and its poles.

    The TIA is linear, its output zero at its fitted light offset. A stage's filter carries the
    shape of its AC fit at unity DC gain, since the limiter holds the stage's DC gain.
    """
    volts = filtered(np.asarray(current_a) - tia["offset"], step_s, tia)
    for stage in stages:
        volts = filtered(limited(volts, stage), step_s, {**stage["response"], "gain": 1.0})
    return volts


def pattern(bits, start_s, unit_s, edge_s, low_a, high_a, step_s, tail_s):
    """Sampled photocurrent of a bit pattern, the same waveform that measure.prbs writes."""
    points = np.array(current_pwl(bits, start_s, unit_s, edge_s, low_a, high_a))
    time = np.arange(0, start_s + len(bits) * unit_s + tail_s, step_s)
    return time, np.interp(time, points[:, 0], points[:, 1])


def eye_levels(time, volts, bits, start_s, unit_s, latency_s):
    """Lowest one and highest zero at the slicing instants of measure.eye."""
    bits = np.asarray(bits, dtype=bool)
    instants = start_s + (np.arange(bits.size) + 0.5) * unit_s + latency_s
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise ValueError("the waveform does not cover every slicing instant")
    samples = np.interp(instants, time, volts)
    return float(samples[bits].min()), float(samples[~bits].max())


def q_to_ber(q):
    return 0.5 * math.erfc(q / math.sqrt(2))


def worst_q(one_v, zero_v, threshold_v, noise_v):
    """Q of the eye level nearest the threshold, against the rms noise at the same point."""
    if noise_v <= 0:
        raise ValueError("the noise must be positive")
    return min(one_v - threshold_v, threshold_v - zero_v) / noise_v


def prbs_bits(count=254):
    return prbs7(count)
