"""Logic bench and reset test in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
RTL = [ROOT / "rtl" / name for name in (
    "ripple_counter.sv", "reference_divider.sv", "ptat_counter.sv", "conversion_control.sv", "dahrin_logic.sv")]
MODEL = ROOT / "model" / "dahrin_model.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET = ROOT / "benches" / "logic_reset.sv"
NETLIST = ROOT / "build" / "logic" / "dahrin_logic.syn.v"
PARAMETERS = ROOT / "tests" / "cases" / "model_typical.params"
OUTPUT_BITS = 15
RUN_TIMEOUT_S = 600

BENCH_RESULT = re.compile(r"logic_bench: (\d+) conversions, (\d+) checks, (\d+) mismatches")
RESET_RESULT = re.compile(r"logic_reset (\S+): (\d+) output bits, (\d+) unknown")

# vvp exits 0 after some run-time errors, so these lines fail a run too
RUN_ERROR = re.compile(r"^(VVP ERROR|ERROR|FATAL)\b|%load/v error", re.MULTILINE)


class LogicError(Exception):
    pass


def progress(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def run(command, cwd, log):
    """Run a tool, keep its output in log and return it, failing on a non-zero exit or a run-time error."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(str(command[0])).name} took more than {RUN_TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise LogicError(f"{Path(str(command[0])).name} failed ({result.returncode}), log {log}:\n{tail}")
    error = RUN_ERROR.search(output)
    if error:
        raise LogicError(f"{Path(str(command[0])).name} reported an error, log {log}: {error.group(0)}")
    return result.stdout


def result_lines(output, prefix):
    """Return the lines that start with prefix and carry a result."""
    return [line.strip() for line in output.splitlines()
            if line.startswith(prefix) and ("mismatches" in line or "unknown" in line)]


def parse_bench(output):
    """Return the mismatches from the bench's one result line."""
    lines = result_lines(output, "logic_bench:")
    if len(lines) != 1:
        raise LogicError(f"the bench printed {len(lines)} result lines, not one")
    match = BENCH_RESULT.fullmatch(lines[0])
    if not match:
        raise LogicError(f"garbled bench result: {lines[0]}")
    conversions, checks, mismatches = (int(group) for group in match.groups())
    if conversions == 0 or checks == 0:
        raise LogicError(f"the bench ran {conversions} conversions and {checks} checks")
    return mismatches


def parse_reset(output, view):
    """Return the unknown output bits from the reset test's one result line for view."""
    lines = result_lines(output, "logic_reset")
    if len(lines) != 1:
        raise LogicError(f"the reset test of the {view} printed {len(lines)} result lines, not one")
    match = RESET_RESULT.fullmatch(lines[0])
    if not match:
        raise LogicError(f"garbled reset result: {lines[0]}")
    if match.group(1) != view:
        raise LogicError(f"the reset result is of the {match.group(1)}, not the {view}")
    bits, unknowns = int(match.group(2)), int(match.group(3))
    if bits != OUTPUT_BITS or unknowns > bits:
        raise LogicError(f"the reset test counted {unknowns} unknown of {bits} output bits, not of {OUTPUT_BITS}")
    return unknowns


def check_inputs(paths):
    for path in paths:
        if not Path(path).is_file():
            raise LogicError(f"{path} not found")


def run_bench(work):
    """Compile and run the logic bench around the model, and return its mismatches."""
    check_inputs([MODEL, BENCH, PARAMETERS] + RTL)
    progress("compiling the logic bench")
    run(["iverilog", "-g2012", "-o", "logic_bench.vvp", MODEL, BENCH] + RTL, work, work / "logic_bench.compile.log")
    progress("running the logic bench")
    output = run(["vvp", "-n", "logic_bench.vvp", f"+parameters={PARAMETERS}"], work, work / "logic_bench.log")
    for line in output.splitlines():
        if line.startswith("mismatch"):
            progress(line)
    mismatches = parse_bench(output)
    progress(f"logic bench: {mismatches} mismatches")
    return mismatches


def run_reset(work, view, sources):
    """Compile and run the reset test on one view of the logic, and return its unknown output bits."""
    check_inputs([RESET] + sources)
    progress(f"compiling the reset test of the {view}")
    run(["iverilog", "-g2012", "-o", f"logic_reset_{view}.vvp", RESET] + sources, work,
        work / f"logic_reset_{view}.compile.log")
    progress(f"running the reset test of the {view}")
    output = run(["vvp", "-n", f"logic_reset_{view}.vvp", f"+view={view}"], work, work / f"logic_reset_{view}.log")
    unknowns = parse_reset(output, view)
    progress(f"reset test of the {view}: {unknowns} unknown output bits")
    return unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        progress("give --work, or run under signoff, which sets SIGNOFF_DIR")
        return 2
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        mismatches = run_bench(work)
        unknowns = run_reset(work, "rtl", RTL)
        unknowns += run_reset(work, "netlist", [NETLIST] + CELL_MODELS)
    except LogicError as error:
        progress(f"failed: {error}")
        return 1

    print(f"mismatches = {mismatches}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
