import numpy as np


class FitError(Exception):
    pass


def fit_response(frequency_hz, response, poles, zeros=0, top_hz=None, iterations=8):
    """DC gain, poles and zeros of a rational response, from its AC sweep.

    The gain is the response at the lowest frequency, which must lie in the flat band. With
    H(s) = gain (1 + b1 s + ... + bm s^m) / (1 + a1 s + ... + an s^n), gain N - H D = 0 is
    linear in the coefficients. Each pass weights the points by |H| / |D| of the last pass
    (Sanathanan and Koerner), so that the passband counts more than the stopband and the
    result tends to the least error in H itself.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    unknowns = poles + zeros
    if frequency_hz.ndim != 1 or frequency_hz.shape != response.shape or frequency_hz.size < unknowns + 2:
        raise FitError(f"a fit of {poles} poles and {zeros} zeros needs at least {unknowns + 2} points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise FitError("the AC response holds a zero or non-finite point")
    if np.any(np.diff(frequency_hz) <= 0):
        raise FitError("the AC sweep's frequencies do not rise")
    if response[0].real == 0 or abs(np.angle(response[0] / response[0].real)) > 0.1:
        raise FitError("the lowest frequency of the sweep is not in the flat band")
    gain = response[0].real
    keep = frequency_hz <= top_hz if top_hz else np.ones(frequency_hz.size, dtype=bool)
    scale = 2 * np.pi * np.median(frequency_hz[keep])
    s = 2j * np.pi * frequency_hz[keep] / scale
    measured = response[keep] / gain
    columns = [s ** k for k in range(1, zeros + 1)] + [-measured * s ** k for k in range(1, poles + 1)]
    matrix = np.stack(columns, axis=1)
    target = measured - 1
    denominator = np.ones(s.size, dtype=complex)
    for _ in range(iterations):
        weight = np.abs(measured) / np.abs(denominator)
        weighted = matrix * weight[:, None]
        solution, *_ = np.linalg.lstsq(np.concatenate([weighted.real, weighted.imag]),
                                       np.concatenate([(target * weight).real, (target * weight).imag]),
                                       rcond=None)
        denominator = 1 + sum(solution[zeros + k - 1] * s ** k for k in range(1, poles + 1))
    numerator = np.concatenate([[1.0], solution[:zeros]]) / scale ** np.arange(zeros + 1)
    denominator = np.concatenate([[1.0], solution[zeros:]]) / scale ** np.arange(poles + 1)
    found_poles = np.roots(denominator[::-1])
    found_zeros = np.roots(numerator[::-1]) if zeros else np.array([])
    if np.any(found_poles.real >= 0):
        raise FitError(f"the fit gave a pole in the right half-plane: {found_poles}")
    return {"gain": float(gain), "poles": found_poles, "zeros": found_zeros}


def rational(frequency_hz, fit):
    """Response of a fitted gain, poles and zeros, each normalised to unity at DC."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    response = np.full(s.shape, fit["gain"], dtype=complex)
    for pole in fit["poles"]:
        response *= -pole / (s - pole)
    for zero in fit["zeros"]:
        response *= (zero - s) / zero
    return response


def fit_error_db(frequency_hz, response, fit, top_hz=None):
    """Largest magnitude error of a fit in dB, up to top_hz."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    keep = frequency_hz <= top_hz if top_hz else np.ones(frequency_hz.size, dtype=bool)
    fitted = rational(frequency_hz[keep], fit)
    return float(np.max(np.abs(20 * np.log10(np.abs(fitted) / np.abs(np.asarray(response)[keep])))))


def fit_best(frequency_hz, response, orders, top_hz=None):
    """The stable fit of least magnitude error among orders of (poles, zeros)."""
    best = None
    for poles, zeros in orders:
        try:
            fit = fit_response(frequency_hz, response, poles, zeros, top_hz)
        except FitError as error:
            if "right half-plane" not in str(error):
                raise
            continue
        error_db = fit_error_db(frequency_hz, response, fit, top_hz)
        if best is None or error_db < best[0]:
            best = (error_db, fit)
    if best is None:
        raise FitError(f"no order of {orders} gave a stable fit")
    return best[1]


def fit_limiter(x, y):
    """Limit, small-signal gain and input offset of y = limit * tanh(gain * (x - offset) / limit).

    For a trial limit the curve is a straight line in atanh(y / limit), so gain and offset come
    from a weighted linear fit, and the limit is the one that leaves the least error in y. A
    stage that stays linear over the sweep returns the largest limit tried, 1000 times its
    largest output.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 5:
        raise FitError("a limiter fit needs at least 5 points of input and output")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the DC sweep holds a non-finite point")
    if np.ptp(x) == 0 or np.ptp(y) == 0:
        raise FitError("the DC sweep does not move")
    largest = np.max(np.abs(y))

    def trial(limit):
        ratio = y / limit
        weight = 1 - ratio ** 2
        slope, intercept = np.polyfit(x, np.arctanh(ratio), 1, w=weight)
        error = np.sqrt(np.mean((limit * np.tanh(slope * x + intercept) - y) ** 2))
        return error, slope, intercept

    limits = largest * np.geomspace(1.0005, 1000, 400)
    errors = [trial(limit)[0] for limit in limits]
    best = int(np.argmin(errors))
    low, high = limits[max(best - 1, 0)], limits[min(best + 1, limits.size - 1)]
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if trial(first)[0] < trial(second)[0]:
            high = second
        else:
            low = first
    limit = (low + high) / 2
    error, slope, intercept = trial(limit)
    if slope == 0:
        raise FitError("the limiter fit found no gain")
    return {"limit": limit, "gain": slope * limit, "offset": -intercept / slope, "rms_error": error}
