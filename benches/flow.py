"""Flow of the Dahrin logic"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "dahrin_logic.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
PLATFORM = "ihp-sg13g2"
DESIGN = "dahrin_logic"
VARIANT = "base"
THREADS = 2
FLOW_TIMEOUT_S = 1500
CORNER_TIMEOUT_S = 300

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", re.MULTILINE)


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def stage_folders(work):
    """Results, reports and logs of one flow run."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "results" / tail, work / "reports" / tail, work / "logs" / tail


def read_report(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def corner_slacks(path, corner):
    """Worst setup and hold slack, in ns, from one corner's timing report."""
    text = read_report(path)
    names = CORNER_LINE.findall(text)
    if names != [corner]:
        raise FlowError(f"{path} is not the report of the {corner} corner")
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{path} has two worst {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"{path}: unreadable worst {kind} slack '{value}'") from error
        if not math.isfinite(found[kind]):
            raise FlowError(f"{path}: worst {kind} slack is {value}, so no path is timed")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{path} has no worst {kind} slack")
    return {"setup": found["max"], "hold": found["min"]}


def worst_slacks(by_corner):
    """Worst setup and hold slack over the corners."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return {kind: min(slacks[kind] for slacks in by_corner.values()) for kind in ("setup", "hold")}


def drc_violations(path):
    """Violations left by the detailed router, from its DRC report."""
    text = read_report(path)
    count = len(DRC_ENTRY.findall(text))
    if count == 0 and text.strip():
        raise FlowError(f"{path} holds text but no violation entry")
    return count


def antenna_violations(path):
    """Nets that break the antenna rule at the router's last check."""
    counts = ANTENNA_NETS.findall(read_report(path))
    if not counts:
        raise FlowError(f"{path} has no antenna check")
    return int(counts[-1])


def flow_figures(work):
    """The bench's figures from the reports of a finished run."""
    _, reports, logs = stage_folders(work)
    by_corner = {}
    for corner in CORNERS:
        by_corner[corner] = corner_slacks(reports / f"6_timing_{corner}.rpt", corner)
        progress(f"{corner} corner: setup slack {by_corner[corner]['setup']:.4f} ns, "
                 f"hold slack {by_corner[corner]['hold']:.4f} ns")
    worst = worst_slacks(by_corner)
    drc = drc_violations(reports / "5_route_drc.rpt")
    antenna = antenna_violations(logs / "5_2_route.log")
    progress(f"{drc} detailed-route and {antenna} antenna violations")
    return {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "route_violations": drc + antenna,
    }


def run_logged(command, log, environment, timeout, cwd):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                    cwd=cwd, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{command[0]} ran past {timeout} s; see {log}") from error
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}; see {log}")


def run_flow(work):
    """Run the stock flow from RTL to the routed layout, then time each corner."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for path in [CONFIG, SDC, CORNER_SCRIPT, *CORNERS.values()]:
        if not path.is_file():
            raise FlowError(f"missing {path}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    results, reports, _ = stage_folders(work)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))

    # Run the flow
    progress(f"running the flow in {work}")
    run_logged(["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={work}", f"NUM_CORES={THREADS}"],
               work / "flow.log", environment, FLOW_TIMEOUT_S, work)
    for name in ["6_final.odb", "6_final.spef", "6_final.gds"]:
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Time each corner alone
    for corner, liberty in CORNERS.items():
        progress(f"timing the {corner} corner")
        report = reports / f"6_timing_{corner}.rpt"
        corner_environment = dict(environment, RESULTS_DIR=str(results), DAHRIN_SDC=str(SDC),
                                  CORNER_NAME=corner, CORNER_LIB_FILE=str(liberty), CORNER_REPORT=str(report))
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)],
                   work / f"timing_{corner}.log", corner_environment, CORNER_TIMEOUT_S, work)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the logic through the flow and print its slack and violations")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    if not options.folder:
        print("flow: give --folder or run through signoff", file=sys.stderr)
        return 1
    work = Path(options.folder).resolve() / "orfs"
    try:
        run_flow(work)
        figures = flow_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_time_s = {cpu.ru_utime + cpu.ru_stime:.1f}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
