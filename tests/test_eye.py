import json
from pathlib import Path

import numpy as np
import pytest

from measure.eye import MeasurementError, eye, main, pass_figures, passes, read_stimulus, read_wave
from measure.prbs import current_pwl, prbs7

CASES = Path(__file__).parent / "cases"
START_S = 100e-9
UNIT_S = 400e-12
PASS_BITS = 254


def synthetic_wave(case, bits, step_s=5e-12):
    """Raised-cosine transitions a whole UI long, so each bit peaks at its centre."""
    levels = np.where(bits, case["high_mv"], case["low_mv"]) * 1e-3
    weak = case.get("weak")
    if weak:
        index = weak["index"]
        levels[index] = -levels[index] if weak.get("flip") else weak["mv"] * 1e-3
    latency = case["latency_ps"] * 1e-12
    time = np.arange(0, START_S + (len(bits) + 4) * UNIT_S, step_s)
    position = (time - START_S - latency) / UNIT_S - 0.5
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    following = np.clip(index + 1, 0, len(bits) - 1)
    fraction = np.clip(position - np.floor(position), 0, 1)
    blend = 0.5 - 0.5 * np.cos(np.pi * fraction)
    volts = levels[index] * (1 - blend) + levels[following] * blend
    return time, volts


def stepped_wave(case, bits):
    """The clean pass as in case, then the stepped pass as in case["step"], joined between the passes."""
    time, clean = synthetic_wave(case, bits)
    _, stepped = synthetic_wave(case["step"], bits)
    join = START_S + PASS_BITS * UNIT_S + case["latency_ps"] * 1e-12
    return time, np.where(time < join, clean, stepped)


@pytest.fixture(scope="module")
def cases():
    return json.loads((CASES / "eye_cases.json").read_text())


@pytest.mark.parametrize("name", ["clean", "clean_swapped_levels", "one_late_bit", "weak_one_early",
                                  "weak_zero_late", "weak_one_late", "weak_zero_early"])
def test_known_eye(cases, name):
    case = cases[name]
    bits = np.array(prbs7(254), dtype=bool)
    time, volts = synthetic_wave(case, bits)
    result = eye(time, volts, bits, START_S, UNIT_S)
    assert result["eye_mv"] == pytest.approx(case["expect_eye_mv"], abs=2)
    assert result["bit_errors"] == case["expect_errors"]
    assert result["latency_ps"] == pytest.approx(case["latency_ps"], abs=5)


def test_one_wrong_bit_is_counted(cases):
    case = cases["one_wrong_bit"]
    bits = np.array(prbs7(254), dtype=bool)
    time, volts = synthetic_wave(case, bits)
    result = eye(time, volts, bits, START_S, UNIT_S)
    assert result["bit_errors"] == 1
    assert result["eye_mv"] < 0


def test_inverted_output_fails(cases):
    bits = np.array(prbs7(254), dtype=bool)
    time, volts = synthetic_wave(cases["clean"], bits)
    result = eye(time, -volts, bits, START_S, UNIT_S)
    assert result["eye_mv"] < 0
    assert result["bit_errors"] > 50


def test_bits_past_the_end_count_as_errors(cases):
    bits = np.array(prbs7(254), dtype=bool)
    time, volts = synthetic_wave(cases["clean"], bits)
    keep = time < START_S + 244 * UNIT_S
    result = eye(time[keep], volts[keep], bits, START_S, UNIT_S)
    assert result["bit_errors"] >= 10


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [1, 1, 1, 1, 1, 1, 1, 0]


def test_pwl_edges_sit_on_bit_boundaries():
    points = current_pwl([1, 0], 1e-9, 0.4e-9, 50e-12, 0.0, 20e-6)
    assert points[0] == (0.0, 10e-6)
    assert points[1] == pytest.approx((0.975e-9, 10e-6))
    assert points[2] == pytest.approx((1.025e-9, 20e-6))
    assert points[3] == pytest.approx((1.375e-9, 20e-6))
    assert points[4] == pytest.approx((1.425e-9, 0.0))


def test_pwl_settles_to_the_average_after_the_last_bit():
    points = current_pwl([1, 0], 1e-9, 0.4e-9, 50e-12, 0.0, 20e-6, settle=True)
    assert points[-2] == pytest.approx((1.775e-9, 0.0))
    assert points[-1] == pytest.approx((1.825e-9, 10e-6))
    assert current_pwl([1, 0], 1e-9, 0.4e-9, 50e-12, 0.0, 20e-6)[-1] == pytest.approx((1.425e-9, 0.0))


def test_stimulus_header_is_read():
    bits, start, unit = read_stimulus(CASES / "eye_stimulus.inc")
    assert len(bits) == 254 and start == pytest.approx(100e-9) and unit == pytest.approx(400e-12)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wave(tmp_path / "absent.txt")
    code = main(["--stimulus", str(CASES / "eye_stimulus.inc"), "--wave", str(tmp_path / "absent.txt")])
    assert code != 0


def test_garbled_wave_fails():
    with pytest.raises(MeasurementError):
        read_wave(CASES / "eye_garbled.txt")


def test_stimulus_without_header_fails():
    with pytest.raises(MeasurementError):
        read_stimulus(CASES / "eye_garbled.txt")


def test_command_prints_figures(tmp_path, capsys, cases):
    bits = np.array(prbs7(254), dtype=bool)
    time, volts = synthetic_wave(cases["clean"], bits)
    wave = tmp_path / "link_out.txt"
    np.savetxt(wave, np.column_stack([time, volts]))
    assert main(["--stimulus", str(CASES / "eye_stimulus.inc"), "--wave", str(wave)]) == 0
    printed = capsys.readouterr().out
    assert "eye_mv = 18" in printed and "bit_errors = 0" in printed
    assert "step_" not in printed


# STEPPED PASS

def test_stepped_pass_has_its_own_eye_and_phase(cases):
    case = cases["stepped"]
    bits = np.array(prbs7(2 * PASS_BITS), dtype=bool)
    time, volts = stepped_wave(case, bits)
    result = pass_figures(time, volts, bits, START_S, UNIT_S, PASS_BITS)
    assert result["eye_mv"] == pytest.approx(case["expect_eye_mv"], abs=2)
    assert result["bit_errors"] == case["expect_errors"]
    assert result["latency_ps"] == pytest.approx(case["latency_ps"], abs=5)
    step = case["step"]
    assert result["step_eye_mv"] == pytest.approx(step["expect_eye_mv"], abs=2)
    assert result["step_bit_errors"] == step["expect_errors"]
    assert result["step_latency_ps"] == pytest.approx(step["latency_ps"], abs=5)


def test_stepped_pass_with_swapped_sign_fails_alone(cases):
    case = cases["stepped_swapped_sign"]
    bits = np.array(prbs7(2 * PASS_BITS), dtype=bool)
    time, volts = stepped_wave(case, bits)
    result = pass_figures(time, volts, bits, START_S, UNIT_S, PASS_BITS)
    assert result["eye_mv"] == pytest.approx(case["expect_eye_mv"], abs=2)
    assert result["bit_errors"] == 0
    assert result["step_eye_mv"] < 0
    assert result["step_bit_errors"] > 50


def test_one_pass_without_a_pass_length(cases):
    bits = np.array(prbs7(PASS_BITS), dtype=bool)
    time, volts = synthetic_wave(cases["clean"], bits)
    assert pass_figures(time, volts, bits, START_S, UNIT_S) == eye(time, volts, bits, START_S, UNIT_S)


@pytest.mark.parametrize("count", [PASS_BITS, 2 * PASS_BITS - 1, 2 * PASS_BITS + 1])
def test_stimulus_of_other_than_two_passes_fails(count):
    with pytest.raises(MeasurementError):
        passes(prbs7(count), START_S, UNIT_S, PASS_BITS)


def test_command_on_a_short_stimulus_fails(tmp_path, capsys, cases):
    bits = np.array(prbs7(2 * PASS_BITS), dtype=bool)
    time, volts = stepped_wave(cases["stepped"], bits)
    wave = tmp_path / "link_out.txt"
    np.savetxt(wave, np.column_stack([time, volts]))
    code = main(["--stimulus", str(CASES / "eye_stimulus.inc"), "--wave", str(wave), "--pass-bits", str(PASS_BITS)])
    assert code != 0
    assert capsys.readouterr().out == ""


def test_command_prints_both_passes(tmp_path, capsys, cases):
    bits = np.array(prbs7(2 * PASS_BITS), dtype=bool)
    time, volts = stepped_wave(cases["stepped"], bits)
    wave = tmp_path / "link_out.txt"
    np.savetxt(wave, np.column_stack([time, volts]))
    stimulus = CASES / "eye_stimulus_two_passes.inc"
    assert main(["--stimulus", str(stimulus), "--wave", str(wave), "--pass-bits", str(PASS_BITS)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "eye_mv = 180" in printed[0] and "bit_errors = 0" in printed
    assert "step_eye_mv = 105" in printed[3] and "step_bit_errors = 0" in printed


def test_garbled_wave_of_two_passes_fails(capsys):
    stimulus = CASES / "eye_stimulus_two_passes.inc"
    wave = CASES / "eye_two_passes_garbled.txt"
    assert main(["--stimulus", str(stimulus), "--wave", str(wave), "--pass-bits", str(PASS_BITS)]) != 0
    assert capsys.readouterr().out == ""
