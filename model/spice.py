import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ECHO = re.compile(r"^(\w+) = (\S+)\s*$")


class SimulationError(Exception):
    pass


def environment():
    """The run folder and the two files that signoff supplies for this corner."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run through signoff") from None
    for path in (folder, header, netlist):
        if not path.exists():
            raise SimulationError(f"{path} does not exist")
    return folder, header, netlist


def deck(title, header, netlist, body):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'rx.sp'}",
        body.strip(),
        ".end",
        "",
    ])


def run(folder, name, text, outputs=()):
    """Run one deck in ngspice and return its echoed figures.

    Every file named in outputs is removed first and must exist afterwards, so a run that stops
    early cannot leave an old file behind for the reader.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} on {path}; see {name}.log")
    for output in outputs:
        if not (folder / output).exists():
            raise SimulationError(f"{path} did not write {output}; see {name}.log")
    return parse_echoes(log_text, path)


def parse_echoes(text, source="log"):
    """Figures echoed as 'name = number'; a value that is not a finite number is an error."""
    figures = {}
    for line in text.splitlines():
        found = ECHO.match(line.strip())
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise SimulationError(f"{source}: unreadable value in '{line.strip()}'") from None
        if not np.isfinite(value):
            raise SimulationError(f"{source}: non-finite value in '{line.strip()}'")
        figures[found[1]] = value
    return figures


def read_columns(path, vectors, complex_values=False):
    """Scale and vectors from an ngspice wrdata file.

    wrdata repeats the scale before each vector, and follows it with the real and imaginary
    parts in a complex analysis, so a file of n vectors has 2n or 3n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    width = 3 if complex_values else 2
    if data.shape[0] < 2 or data.shape[1] != width * vectors:
        raise SimulationError(f"{path} holds {data.shape}, not {vectors} vectors of {width} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a non-finite value")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, 2 * k + 1] for k in range(vectors)]
    for k in range(1, vectors):
        if not np.allclose(data[:, width * k], scale):
            raise SimulationError(f"{path}: the scale of vector {k + 1} differs from the first")
    return scale, columns


def command(name, work):
    """Run a command bench's work, print its figures and return the exit status.

    Any failed simulation, fit or measurement prints its reason and exits non-zero, so that
    signoff takes no figure from a run that did not finish.
    """
    from measure.eye import MeasurementError
    from model.fit import FitError
    try:
        figures = work()
    except (SimulationError, FitError, MeasurementError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
