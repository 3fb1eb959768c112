import os
import shutil
import subprocess
import sys
from pathlib import Path

from flow.reports import FlowReportError, corner_slacks, read_text, route_violations, worst_by_corner

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_sar"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowReportError("FLOW_HOME does not name an OpenROAD flow")

    # A run starts from an empty work folder, so that make rebuilds every step.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    log = work / "flow.log"
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowReportError(f"the flow stopped with status {result.returncode}, see {log}")


def main():
    run_folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = run_folder / "orfs"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        run_flow(work)
        slacks = corner_slacks(read_text(reports / "6_corner_checks.rpt"), "6_corner_checks.rpt")
        drc, antenna = route_violations(read_text(logs / "5_2_route.json"), "5_2_route.json")
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in ("slow", "fast"):
        print(f"{corner} corner: setup {slacks[corner, 'setup']:.3f} ns, hold {slacks[corner, 'hold']:.3f} ns")
    print(f"detailed routing DRC {drc}, antenna-violating nets {antenna}")
    worst = worst_by_corner(slacks)
    print(f"slack_slow_ns = {worst['slow']:.3f}")
    print(f"slack_fast_ns = {worst['fast']:.3f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
