import math
from pathlib import Path

import numpy as np
import pytest

from measure.eye import eye
from measure.prbs import prbs7
from model.agreement import error_pct
from model.blocks import search
from model.chain import eye_levels, filtered, pattern, q_to_ber, receiver, worst_q
from model.fit import FitError, fit_best, fit_limiter, fit_response, rational
from model.spice import SimulationError, command, environment, parse_echoes, read_columns

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.geomspace(1e7, 3e10, 200)
TWO_PI = 2 * math.pi


def synthetic(gain, poles, zeros=()):
    return rational(FREQUENCY, {"gain": gain, "poles": np.array(poles), "zeros": np.array(zeros)})


# AC FITS
def test_one_pole_recovered():
    pole = -TWO_PI * 4e9
    fit = fit_response(FREQUENCY, synthetic(1.5, [pole]), 1, 0)
    assert fit["gain"] == pytest.approx(1.5, rel=1e-4)
    assert fit["poles"][0].real == pytest.approx(pole, rel=1e-3)


def test_two_poles_recovered():
    poles = [-TWO_PI * (1e9 + 1.5e9j), -TWO_PI * (1e9 - 1.5e9j)]
    fit = fit_response(FREQUENCY, synthetic(1200.0, poles), 2, 0)
    assert fit["gain"] == pytest.approx(1200.0, rel=1e-4)
    assert sorted(fit["poles"], key=lambda p: p.imag) == pytest.approx(sorted(poles, key=lambda p: p.imag), rel=1e-3)


def test_poles_and_zero_recovered():
    poles = [-TWO_PI * 3e9, -TWO_PI * 12e9, -TWO_PI * 30e9]
    zero = -TWO_PI * 6e9
    fit = fit_response(FREQUENCY, synthetic(2.0, poles, [zero]), 3, 1)
    assert np.sort(fit["poles"].real) == pytest.approx(np.sort(poles), rel=1e-3)
    assert fit["zeros"][0].real == pytest.approx(zero, rel=1e-3)


def test_fit_refuses_a_garbled_sweep():
    response = synthetic(1.5, [-TWO_PI * 4e9])
    response[50] = np.nan
    with pytest.raises(FitError):
        fit_response(FREQUENCY, response, 1, 0)
    with pytest.raises(FitError):
        fit_response(FREQUENCY[::-1], synthetic(1.5, [-TWO_PI * 4e9]), 1, 0)
    with pytest.raises(FitError):
        fit_response(FREQUENCY[:2], synthetic(1.5, [-TWO_PI * 4e9])[:2], 3, 1)


def test_fit_refuses_an_unstable_result():
    growing = rational(FREQUENCY, {"gain": 1.0, "poles": np.array([TWO_PI * 2e9]), "zeros": np.array([])})
    with pytest.raises(FitError):
        fit_response(FREQUENCY, growing, 1, 0)


# LIMITER FIT
def test_tanh_recovered():
    x = np.linspace(-0.3, 0.3, 61)
    y = 0.25 * np.tanh(2.0 * (x - 0.004) / 0.25)
    fit = fit_limiter(x, y)
    assert fit["limit"] == pytest.approx(0.25, rel=1e-3)
    assert fit["gain"] == pytest.approx(2.0, rel=1e-3)
    assert fit["offset"] == pytest.approx(0.004, abs=1e-5)


def test_linear_stage_keeps_its_gain():
    x = np.linspace(-0.02, 0.02, 41)
    fit = fit_limiter(x, 1.47 * (x + 0.001))
    assert fit["gain"] == pytest.approx(1.47, rel=1e-3)
    assert fit["offset"] == pytest.approx(-0.001, abs=1e-6)
    assert fit["limit"] > 100 * 0.03


def test_limiter_refuses_a_garbled_sweep():
    x = np.linspace(-0.3, 0.3, 61)
    y = 0.25 * np.tanh(2.0 * x / 0.25)
    y[3] = np.inf
    with pytest.raises(FitError):
        fit_limiter(x, y)
    with pytest.raises(FitError):
        fit_limiter(x, np.zeros_like(x))
    with pytest.raises(FitError):
        fit_limiter(x[:3], y[:3])


# TIME RESPONSE
def test_one_pole_ramp_is_exact():
    step = 5e-12
    time = np.arange(0, 3e-9, step)
    ramp = np.clip((time - 1e-9) / 50e-12, 0, 1)
    tau = 1 / (TWO_PI * 2e9)
    output = filtered(ramp, step, {"gain": 3.0, "poles": np.array([-1 / tau]), "zeros": np.array([])})

    # Response of 1/(1 + s tau) to a ramp of rise r starting at t0, less the same ramp from t0 + r
    def ramp_response(t):
        t = np.maximum(t, 0)
        return (t - tau * (1 - np.exp(-t / tau))) / 50e-12
    exact = 3.0 * (ramp_response(time - 1e-9) - ramp_response(time - 1.05e-9))
    assert output == pytest.approx(exact, abs=1e-9)


def test_known_eye_through_one_pole():
    bits = prbs7(254)
    unit, start, step = 400e-12, 2e-9, 1e-12
    tau = 200e-12
    time, current = pattern(bits, start, unit, 1e-12, 0.0, 20e-6, step, 2e-9)
    tia = {"gain": 1000.0, "poles": np.array([-1 / tau]), "zeros": np.array([]), "offset": 10e-6}
    volts = receiver(current, step, tia, [])

    # Each bit relaxes toward +-10 mV, and a one-pole is most open at the end of each bit
    decay = math.exp(-unit / tau)
    level, ends = 0.0, []
    for bit in bits:
        target = 0.01 if bit else -0.01
        level = target + (level - target) * decay
        ends.append(level)
    ends = np.array(ends)
    expected = ends[np.array(bits, dtype=bool)].min() - ends[~np.array(bits, dtype=bool)].max()
    result = eye(time, volts, bits, start, unit)
    assert result["eye_mv"] == pytest.approx(expected * 1e3, rel=0.01)
    one, zero = eye_levels(time, volts, bits, start, unit, result["latency_ps"] * 1e-12)
    assert one - zero == pytest.approx(expected, rel=0.01)


def test_limiter_stage_clips_and_inverts_nothing():
    step = 5e-12
    signal = np.linspace(-1, 1, 101)
    stage = {"limit": 0.2, "gain": 2.0, "offset": 0.0,
             "response": {"gain": 1.0, "poles": np.array([-1e12]), "zeros": np.array([])}}
    tia = {"gain": 1.0, "poles": np.array([-1e13]), "zeros": np.array([]), "offset": 0.0}
    output = receiver(signal, step, tia, [stage])
    assert output[-1] == pytest.approx(0.2 * math.tanh(2.0 / 0.2), rel=1e-2)
    assert output[0] < 0 < output[-1]


# BER
def test_q_to_ber():
    assert q_to_ber(7.034) == pytest.approx(1e-12, rel=0.02)
    assert q_to_ber(0) == pytest.approx(0.5)
    assert q_to_ber(3.09) == pytest.approx(1e-3, rel=0.02)


def test_worst_level_in_both_orders():
    assert worst_q(0.10, -0.05, 0.0, 0.01) == pytest.approx(5.0)
    assert worst_q(0.05, -0.10, 0.0, 0.01) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        worst_q(0.1, -0.1, 0.0, 0.0)


# TRIM SEARCH REPLAY
def test_search_replays_the_trials():
    figures = parse_echoes((CASES / "model_trim_log.txt").read_text())
    assert search(figures)["code"] == 30
    assert search(figures)["offset_v"] == pytest.approx(0.000499302)
    assert search(figures)["step_v"] == pytest.approx(0.0058465, rel=1e-4)


def test_search_refuses_a_missing_trial_or_another_end():
    figures = parse_echoes((CASES / "model_trim_log.txt").read_text())
    del figures["trial_28"]
    with pytest.raises(SimulationError):
        search(figures)
    figures = parse_echoes((CASES / "model_trim_log.txt").read_text())
    figures["trim_code"] = 31
    with pytest.raises(SimulationError):
        search(figures)


# SIMULATOR OUTPUT
def test_garbled_wrdata_is_refused(tmp_path):
    with pytest.raises(SimulationError):
        read_columns(CASES / "model_ac_garbled.txt", 2, complex_values=True)
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "missing.txt", 1)
    broken = tmp_path / "broken.txt"
    broken.write_text(" 1.0 2.0\n 2.0 nan\n 3.0 4.0\n")
    with pytest.raises(SimulationError):
        read_columns(broken, 1)


def test_unreadable_echo_is_refused():
    with pytest.raises(SimulationError):
        parse_echoes("onoise_v = nan\n")
    with pytest.raises(SimulationError):
        parse_echoes("onoise_v = 1.2.3\n")
    assert parse_echoes("onoise_v = 0.0055\n") == {"onoise_v": 0.0055}


def test_missing_environment_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        environment()


# AGREEMENT
def test_error_in_both_orders():
    assert error_pct(230.0, 200.0) == pytest.approx(15.0)
    assert error_pct(170.0, 200.0) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        error_pct(200.0, 0.0)


def test_benches_fail_without_their_run_folder(monkeypatch, capsys):
    from model import agreement, bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert command("model", bench.work) != 0
    assert command("agreement", agreement.work) != 0
    assert "eye_mv" not in capsys.readouterr().out


def test_best_fit_picks_the_order_that_fits():
    response = synthetic(2.0, [-TWO_PI * 3e9, -TWO_PI * 20e9])
    fit = fit_best(FREQUENCY, response, [(1, 0), (2, 0)])
    assert len(fit["poles"]) == 2
    fit = fit_best(FREQUENCY, response, [(2, 0), (1, 0)])
    assert len(fit["poles"]) == 2
    growing = rational(FREQUENCY, {"gain": 1.0, "poles": np.array([TWO_PI * 2e9]), "zeros": np.array([])})
    with pytest.raises(FitError):
        fit_best(FREQUENCY, growing, [(1, 0)])


# SEARCH DURING DATA
def test_lowpass_reaches_one_time_constant():
    from model.search_during_data import lowpass
    volts = np.ones(2001)
    volts[0] = 0.0
    output = lowpass(volts, 10e-9, step_s=10e-12)
    assert output[1000] == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert output[200] < output[1000]


def test_data_light_swings_about_the_average():
    from model.search_during_data import data_light
    time = np.arange(127) * 400e-12 + 1e-12
    light = data_light(time, 0, swing_a=20e-6, average_a=10e-6)
    assert set(np.round(light * 1e6, 6)) == {0.0, 20.0}
    assert int(np.sum(light > 10e-6)) == 64
