"""Stock ORFS flow on listra_logic (sky130hd), with slack, violations and capture skew.

The flow runs from a copy of flow/ and rtl/ in the bench's own folder. flow/report.tcl
then reads the routed 6_final.odb with parasitics extracted by OpenRCX and times it at
the slow and fast Liberty corners.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
RTL = ["listra_thermo_decode.sv", "listra_edge_capture.sv", "listra_clock_gate.sv", "listra_logic.sv"]
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = ("slow", "fast")
NUM_CORES = 2


class FlowError(RuntimeError):
    pass


# Reports

def slacks(text):
    """Worst setup and hold slack over both corners from the report's 'slack' lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("slack "):
            match = re.fullmatch(r"slack (slow|fast) (setup|hold) (-?[\d.]+(?:e-?\d+)?)", line.strip())
            if not match:
                raise FlowError(f"garbled slack line {line!r}")
            found[(match[1], match[2])] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return (min(found[(corner, "setup")] for corner in CORNERS),
            min(found[(corner, "hold")] for corner in CORNERS))


def antenna_count(text):
    counts = re.findall(r"^antenna (\d+)$", text, re.M)
    if len(counts) != 1:
        raise FlowError("no antenna count in the report")
    return int(counts[0])


def capture_skews(text):
    """Clock arrival less tap arrival at each capture flop and corner (ns), from the report.

    Each block holds one full path from a tap with zero input delay. Its data arrival time
    is the tap's arrival, and the last clock network delay line is the capture clock's.
    """
    skews = {}
    blocks = re.findall(r"^capture_begin (\S+) (\S+) (slow|fast)\n(.*?)^capture_end$", text, re.M | re.S)
    for tap, endpoint, corner, report in blocks:
        arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", report, re.M)
        clock = re.findall(r"^\s*(-?[\d.]+)\s+(?:-?[\d.]+\s+)?clock network delay", report, re.M)
        if not arrival or not clock:
            raise FlowError(f"no capture path for {endpoint} at {corner}")
        skews[(tap, endpoint, corner)] = float(clock[-1]) - float(arrival[1])
    taps = {tap for tap, _, _ in skews}
    if taps != {"start_tap", "stop_tap"}:
        raise FlowError(f"capture paths found for {sorted(taps) or 'no tap'}")
    return skews


def worst_magnitude(values):
    return max(values, key=abs)


def route_violations(path):
    """Violation count of the detailed router's last report, or 0 for a report with none."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no detailed-route report: {error}") from error
    counts = re.findall(r"violation type:", text)
    return len(counts)


# Flow

def run(command, cwd, log, env):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT, check=False)
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error}") from error
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(command[:3])} exited with {done.returncode}:\n" + "\n".join(tail))


def flow(work):
    if work.exists():
        shutil.rmtree(work)
    (work / "rtl").mkdir(parents=True)
    for name in RTL:
        shutil.copy(ROOT / "rtl" / name, work / "rtl" / name)
    for name in ("config.mk", "constraint.sdc", "report.tcl"):
        shutil.copy(ROOT / "flow" / name, work / name)
    env = dict(os.environ, FLOW_WORK=str(work), TMPDIR="/tmp", NUM_CORES=str(NUM_CORES),
               WORK_HOME=str(work), FLOW_HOME=str(FLOW_HOME))
    make = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={work / 'config.mk'}"]
    run(make + ["route", "finish"], work, work / "flow.log", env)

    results = work / "results/sky130hd/listra_logic/base"
    reports = work / "reports/sky130hd/listra_logic/base"
    if not (results / "6_final.odb").exists():
        raise FlowError("the flow left no 6_final.odb")
    report_env = dict(env, RESULTS_DIR=str(results), PLATFORM_DIR=str(FLOW_HOME / "platforms/sky130hd"),
                      RCX_RULES=str(FLOW_HOME / "platforms/sky130hd/rcx_patterns.rules"))
    report_env["SLOW_LIB_FILES"] = str(LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib")
    report_env["FAST_LIB_FILES"] = str(LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib")
    text = ""
    for part in ("slack", "capture"):
        log = work / f"report_{part}.log"
        run(["openroad", "-no_init", "-exit", str(work / "report.tcl")], work, log, dict(report_env, REPORT_PART=part))
        text += log.read_text(errors="replace")
    return text, reports / "5_route_drc.rpt"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow_run"
    try:
        text, drc = flow(work)
        setup, hold = slacks(text)
        skews = capture_skews(text)
        figures = {"setup_slack_ns": setup, "hold_slack_ns": hold,
                   "route_violations": route_violations(drc), "antenna_violations": antenna_count(text),
                   "capture_skew_ns": abs(worst_magnitude(skews.values()))}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for (tap, endpoint, corner), skew in sorted(skews.items()):
        print(f"Capture {endpoint} from {tap} at {corner}: clock less tap {skew:.3f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
