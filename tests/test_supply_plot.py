import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TAILS = ("offset", "la1", "la2", "la3", "buffer")


def write_step(path, columns=None):
    time = np.linspace(0, 200e-9, 201)
    names = columns or ["time", "supply"] + [f"{tail}_pct" for tail in TAILS]
    data = [time, 1.08 + 0.05 * ((time > 20e-9) & (time < 56e-9))]
    data += [5.0 * ((time > 20e-9) & (time < 56e-9)) for _ in names[2:]]
    np.savetxt(path, np.column_stack(data), fmt="%.6e", header=" ".join(names), comments="")
    return path


def draw(*arguments):
    return subprocess.run([sys.executable, "-m", "doc.supply_plot", *map(str, arguments), "--run-label", "test"],
                          cwd=ROOT, capture_output=True, text=True)


def test_figure_is_written(tmp_path):
    step = write_step(tmp_path / "supply_step.txt")
    output = tmp_path / "supply.png"
    result = draw(step, output, "--before", step)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_tail_column_fails(tmp_path):
    step = write_step(tmp_path / "supply_step.txt", ["time", "supply", "offset_pct", "la1_pct"])
    result = draw(step, tmp_path / "supply.png")
    assert result.returncode != 0
    assert not (tmp_path / "supply.png").exists()


def test_missing_file_fails(tmp_path):
    result = draw(tmp_path / "none.txt", tmp_path / "supply.png")
    assert result.returncode != 0
