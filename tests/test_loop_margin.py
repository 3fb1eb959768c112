import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "loop_margin.py"


def write_loop(path, case):
    """Two-pole return ratios of both modes in the column layout that tia_loop.sp writes."""
    freq = np.logspace(6, 11, 401)
    columns = [freq, freq]
    for mode in ("dm", "cm"):
        loop = case[mode]["dc"] * np.ones_like(freq, dtype=complex)
        for pole in case[mode]["poles_hz"]:
            loop /= 1 + 1j * freq / pole
        columns += [loop.real, loop.imag]
    rows = np.column_stack(columns)
    header = " frequency freq t_dm_re t_dm_im t_cm_re t_cm_im"
    np.savetxt(path, rows, fmt="%.10e", header=header, comments="")
    return path


@pytest.fixture
def network(tmp_path):
    cases = json.loads((CASES / "loop_cases.json").read_text())
    return lambda name: write_loop(tmp_path / f"{name}.txt", cases[name])


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_two_pole_margin(network):
    # T0 = sqrt(101)*sqrt(2), poles at 100 MHz and 1 GHz: |T| = 1 at 1 GHz,
    # PM = 180 - atan(10) - atan(1) = 50.71 deg
    code, figures = run(network("two_pole"))
    assert code == 0
    assert figures["pm_dm_deg"] == pytest.approx(50.71, abs=0.3)
    assert figures["fc_dm_ghz"] == pytest.approx(1.0, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(50.71, abs=0.3)


def test_never_unity_reports_180_and_dc_gain(network):
    code, figures = run(network("never_unity"))
    assert code == 0
    assert figures["pm_dm_deg"] == 180
    assert figures["pm_cm_deg"] == 180
    assert figures["loop_gain_dm_dc"] == pytest.approx(0.6, rel=0.01)
    assert figures["loop_gain_cm_dc"] == pytest.approx(0.8, rel=0.01)
    assert figures["pm_deg"] == 180


@pytest.mark.parametrize("case, lower, higher", [("dm_lower", "dm", "cm"),
                                                  ("cm_lower", "cm", "dm")])
def test_lower_margin_is_picked(network, case, lower, higher):
    code, figures = run(network(case))
    assert code == 0
    assert figures[f"pm_{lower}_deg"] == pytest.approx(40, abs=0.3)
    assert figures[f"pm_{higher}_deg"] == pytest.approx(60, abs=0.3)
    assert figures["pm_deg"] == pytest.approx(40, abs=0.3)


def test_missing_file_fails():
    code, figures = run(CASES / "no_such_file.txt")
    assert code != 0
    assert "pm_deg" not in figures


def test_garbled_file_fails():
    code, figures = run(CASES / "loop_garbled.txt")
    assert code != 0
    assert "pm_deg" not in figures


# NAMED LOOPS
# chain_loop.sp writes one return ratio a tail loop, named by its stage. The 40 and 60 degree
# networks of the two-mode cases serve, with the lower margin on either named loop.

def write_named(path, loops):
    cases = json.loads((CASES / "loop_cases.json").read_text())
    freq = np.logspace(6, 11, 401)
    columns, header = [freq], ["freq"]
    for name, (case, mode) in loops.items():
        loop = cases[case][mode]["dc"] * np.ones_like(freq, dtype=complex)
        for pole in cases[case][mode]["poles_hz"]:
            loop /= 1 + 1j * freq / pole
        columns += [loop.real, loop.imag]
        header += [f"t_{name}_re", f"t_{name}_im"]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header=" ".join(header), comments="")
    return path


def run_named(path, modes):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--modes", modes],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("lower, higher", [("os", "la2"), ("la2", "os")])
def test_named_loops_pick_the_lower(tmp_path, lower, higher):
    path = write_named(tmp_path / "chain_loop.txt", {lower: ("dm_lower", "dm"), higher: ("dm_lower", "cm"),
                                                     "buf": ("never_unity", "dm")})
    code, figures = run_named(path, "os,la2,buf")
    assert code == 0
    assert figures[f"pm_{lower}_deg"] == pytest.approx(40, abs=0.3)
    assert figures[f"pm_{higher}_deg"] == pytest.approx(60, abs=0.3)
    assert figures["pm_buf_deg"] == 180
    assert figures["pm_deg"] == pytest.approx(40, abs=0.3)
    assert "pm_dm_deg" not in figures


def test_named_loop_missing_from_file_fails(tmp_path):
    path = write_named(tmp_path / "chain_loop.txt", {"os": ("two_pole", "dm")})
    code, figures = run_named(path, "os,la1")
    assert code != 0
    assert "pm_deg" not in figures
