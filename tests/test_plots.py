import json
import shutil
from pathlib import Path

import numpy as np
import pytest

import doc.plots
from doc.plots import PlotError, eye_inputs, fold, main, read_ber_curve, read_columns, read_samples, smallest_corner
from measure.prbs import prbs7
from tests.test_eye import stepped_wave

CASES = Path(__file__).parent / "cases"


def test_wrdata_columns_by_name():
    columns = read_columns(CASES / "plots_gain.txt", ["frequency", "zt"])
    assert columns["frequency"].tolist() == [1e7, 1e8, 1e9]
    assert columns["zt"][1] == pytest.approx(82.889)


@pytest.mark.parametrize("text", [
    " frequency  zt\n 1e7  83.2\n 1e8\n",
    " frequency  zt\n 1e7  83.2\n 1e8  fast\n",
    " frequency  gain\n 1e7  83.2\n 1e8  82.9\n",
    " frequency  zt\n 1e7  83.2\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "chain_gain.txt"
    path.write_text(text)
    with pytest.raises(PlotError):
        read_columns(path, ["frequency", "zt"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(PlotError, match="absent.txt"):
        read_columns(tmp_path / "absent.txt", ["frequency", "zt"])


def test_ber_curve():
    amplitude, ber = read_ber_curve(CASES / "plots_ber_curve.csv")
    assert amplitude.tolist() == [2, 6, 10, 20]
    assert ber[2] == 2.0e-16 and ber[3] == 0


@pytest.mark.parametrize("text", [
    "amplitude,ber\n2,0.2\n4,0.1\n",
    "amplitude_ua,ber\n2,0.2\n4,high\n",
    "amplitude_ua,ber\n4,0.2\n2,0.1\n",
    "amplitude_ua,ber\n2,1.5\n4,0.1\n",
    "amplitude_ua,ber\n2,0.2\n",
])
def test_garbled_ber_curve_fails(tmp_path, text):
    path = tmp_path / "ber_curve.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        read_ber_curve(path)


def test_samples_by_corner(tmp_path):
    samples = read_samples(CASES / "results_values.csv", "offset_after_trim")
    assert samples["typ"] == [(1, 5.31), (2, 0.12), (3, 2.5)]
    assert samples["slow_hot"][1] == (2, 5.42)
    with pytest.raises(PlotError):
        read_samples(CASES / "results_values.csv", "chain_gain")


def test_fold_centres_each_bit():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0], dtype=bool)
    unit, start, latency = 400e-12, 1e-9, 130e-12
    time = np.linspace(0, start + latency + (len(bits) + 1) * unit, 20001)
    index = np.floor((time - start - latency) / unit).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), bits[np.clip(index, 0, len(bits) - 1)], False)
    volts = np.where(level, 0.1, -0.1)
    phase, traces = fold(time, volts, len(bits), start, unit, latency)
    assert traces.shape == (len(bits), len(phase))
    middle = traces[:, len(phase) // 2]
    assert middle.tolist() == pytest.approx(np.where(bits, 0.1, -0.1).tolist())


def test_missing_ber_curve_fails_and_draws_nothing(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "results_values.csv", run / "spec/values.csv")
    arguments = [str(run), "--run-label", "case run", "--figures", "ber",
                 "--config", str(CASES / "results_config.toml"), "--out", str(tmp_path / "doc")]
    assert main(arguments) != 0
    assert "spec/model/typ/ber_curve.csv" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()

    for corner in ("typ", "slow_hot"):
        (run / "spec/model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_ber_curve.csv", run / "spec/model" / corner / "ber_curve.csv")
    assert main(arguments) == 0
    assert (tmp_path / "doc/datasheet_ber.png").stat().st_size > 1000


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_eye_in_both_orders(order):
    pairs = [("slow_hot", 210.0), ("slow_cold", 181.0), ("fast_cold", 224.0)][::order]
    figures = {"eye_opening": {corner: [(corner, value)] for corner, value in pairs}}
    assert smallest_corner(figures, "eye_opening") == "slow_cold"
    with pytest.raises(PlotError):
        smallest_corner(figures, "model_eye")


def test_eye_figure_draws_the_clean_pass_only(tmp_path, monkeypatch):
    case = json.loads((CASES / "eye_cases.json").read_text())["stepped"]
    bits = np.array(prbs7(508), dtype=bool)
    time, volts = stepped_wave(case, bits)
    folder = tmp_path / "run/spec/link/typ"
    folder.mkdir(parents=True)
    np.savetxt(folder / "link_out.txt", np.column_stack([time, volts]))
    monkeypatch.setattr(doc.plots, "LINK_STIMULUS", CASES / "eye_stimulus_two_passes.inc")
    figures = {"eye_opening": {"typ": [("typ", 180.0)]}}
    eyes = eye_inputs(tmp_path / "run", ["typ"], [], figures)
    _, _, count, start, _, result = eyes["typ"]
    assert count == 254 and start == pytest.approx(100e-9)
    assert result["eye_mv"] == pytest.approx(case["expect_eye_mv"], abs=2)
