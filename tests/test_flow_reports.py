import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow.reports import FlowReportError, corner_slacks, read_text, route_violations, worst_by_corner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REPORT = CASES / "flow_corner_checks.rpt"
METRICS = CASES / "flow_route_metrics.json"


def synthetic_report(slacks):
    """One slack line a path under each corner's sections, in the layout of report_checks."""
    lines = []
    for (corner, check), values in slacks.items():
        lines.append(f"==== corner {corner} {check}")
        for value in values:
            state = "MET" if value >= 0 else "VIOLATED"
            lines += ["Path Type: max", f"Corner: {corner}", "", f"{value:36.3f}   slack ({state})", ""]
    return "\n".join(lines) + "\n"


def full(slow_setup, slow_hold, fast_setup, fast_hold):
    return {("slow", "setup"): slow_setup, ("slow", "hold"): slow_hold,
            ("fast", "setup"): fast_setup, ("fast", "hold"): fast_hold}


# KNOWN REPORT

def test_routed_trim_logic_report():
    # Two path groups a setup section (the RST_N bound and the clock), one path a hold section
    slacks = corner_slacks(REPORT.read_text())
    assert slacks == full(1.100, 0.321, 1.608, 0.133)
    assert worst_by_corner(slacks) == {"slow": 0.321, "fast": 0.133}


def test_route_metrics():
    # The first iteration's 14 violations must not be read as the final count
    assert route_violations(METRICS.read_text()) == (0, 0)


def test_route_counts_add():
    metrics = json.loads(METRICS.read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert route_violations(json.dumps(metrics)) == (3, 2)


# WORST OF SETUP AND HOLD

@pytest.mark.parametrize("slow, fast", [
    ((0.8, 2.5), (0.4, 3.0)),
    ((2.5, 0.8), (3.0, 0.4)),
    ((-0.25, 0.10), (0.10, -0.25)),
])
def test_worse_of_setup_and_hold(slow, fast):
    slacks = corner_slacks(synthetic_report(full([slow[0]], [slow[1]], [fast[0]], [fast[1]])))
    assert worst_by_corner(slacks) == {"slow": min(slow), "fast": min(fast)}


@pytest.mark.parametrize("paths", [[4.0, -1.5, 2.0], [-1.5, 4.0], [2.0, 4.0, -1.5]])
def test_worst_path_of_a_section(paths):
    slacks = corner_slacks(synthetic_report(full(paths, [1.0], [3.0], [0.5])))
    assert slacks["slow", "setup"] == -1.5
    assert worst_by_corner(slacks) == {"slow": -1.5, "fast": 0.5}


# MISSING AND GARBLED

def test_missing_report(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        read_text(tmp_path / "6_corner_checks.rpt")


def test_missing_section():
    text = synthetic_report(full([1.0], [0.2], [1.5], [0.1]))
    text = text.split("==== corner fast hold")[0]
    with pytest.raises(FlowReportError, match="no hold section for corner fast"):
        corner_slacks(text)


def test_section_without_paths():
    text = REPORT.read_text().replace("==== corner fast hold", "==== corner fast hold\nNo paths found.\n==== corner fast unused")
    with pytest.raises(FlowReportError, match="no timed path for hold at corner fast"):
        corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("0.133   slack (MET)", "0.133   slack (M"),
    ("0.321   slack (MET)", "0,321   slack (MET)"),
    ("Corner: fast", "Corner: slow"),
    ("==== corner slow hold", "==== corner slow setup"),
])
def test_garbled_report(old, new):
    text = REPORT.read_text()
    assert old in text
    with pytest.raises(FlowReportError):
        corner_slacks(text.replace(old, new))


def test_truncated_report():
    text = REPORT.read_text()
    with pytest.raises(FlowReportError):
        corner_slacks(text[: len(text) // 2])


@pytest.mark.parametrize("text", [
    "",
    METRICS.read_text()[:-20],
    "[0, 0]",
    METRICS.read_text().replace('"detailedroute__antenna__violating__nets"', '"antenna"'),
    METRICS.read_text().replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "none"'),
])
def test_garbled_metrics(text):
    with pytest.raises(FlowReportError):
        route_violations(text)


# WHOLE SCRIPT

def run_script(tmp_path, makefile):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(makefile)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "-m", "flow.run"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures


def test_script_reads_the_flow_reports(tmp_path):
    reports = "$(WORK_HOME)/reports/ihp-sg13g2/trim_sar/base"
    logs = "$(WORK_HOME)/logs/ihp-sg13g2/trim_sar/base"
    makefile = (f"all:\n\tmkdir -p {reports} {logs}\n\tcp {REPORT} {reports}/6_corner_checks.rpt\n"
                f"\tcp {METRICS} {logs}/5_2_route.json\n")
    code, figures = run_script(tmp_path, makefile)
    assert code == 0
    assert figures == {"slack_slow_ns": "0.321", "slack_fast_ns": "0.133", "violations": "0"}


def test_script_fails_without_reports(tmp_path):
    code, figures = run_script(tmp_path, "all:\n\ttrue\n")
    assert code != 0
    assert figures == {}


def test_script_fails_when_the_flow_fails(tmp_path):
    code, figures = run_script(tmp_path, "all:\n\tfalse\n")
    assert code != 0
    assert figures == {}
