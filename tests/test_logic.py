"""Tests of the logic bench script and the model runner."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402
import model_fit  # noqa: E402

RUNNER = logic.ROOT / "model" / "dahrin_model_run.sv"
CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_typical.params"

BENCH_OUTPUT = """\
logic_bench: conversion at 0 C (0.0 C, 1.20 V), CODE 1268, ideal 1268.110, DONE at 47.932 us
mismatch at 97.781 us: conversion at 25 C: WINDOW closed at REF edge 1153 (on an edge: 1), not 1152
logic_bench: 15 conversions, 329 checks, {mismatches} mismatches
"""

RESET_OUTPUT = """\
logic_reset {view}: ANALOG_EN 0 WINDOW 0 DONE x CODE 0000000000xx
logic_reset {view}: 15 output bits, {unknowns} unknown
"""


# Reading the bench's result

def test_bench_counts():
    print("reading bench results of 0 and 7 mismatches")
    assert logic.parse_bench(BENCH_OUTPUT.format(mismatches=0)) == 0
    assert logic.parse_bench(BENCH_OUTPUT.format(mismatches=7)) == 7


@pytest.mark.parametrize("output", [
    BENCH_OUTPUT.format(mismatches="seven"),
    BENCH_OUTPUT.format(mismatches="-1"),
    BENCH_OUTPUT.format(mismatches=3).replace("329 checks", "0 checks"),
    BENCH_OUTPUT.format(mismatches=3).replace("15 conversions, ", ""),
    BENCH_OUTPUT.format(mismatches=3) + "logic_bench: 15 conversions, 329 checks, 0 mismatches\n",
    BENCH_OUTPUT.format(mismatches=3).splitlines()[0],
    "",
])
def test_bench_garbled_or_missing(output):
    print("reading a garbled or missing bench result")
    with pytest.raises(logic.LogicError):
        logic.parse_bench(output)


def test_reset_counts():
    print("reading reset results of 0 and 3 unknowns")
    assert logic.parse_reset(RESET_OUTPUT.format(view="rtl", unknowns=0), "rtl") == 0
    assert logic.parse_reset(RESET_OUTPUT.format(view="netlist", unknowns=3), "netlist") == 3


@pytest.mark.parametrize("output", [
    RESET_OUTPUT.format(view="rtl", unknowns=2),
    RESET_OUTPUT.format(view="netlist", unknowns="two"),
    RESET_OUTPUT.format(view="netlist", unknowns=16),
    RESET_OUTPUT.format(view="netlist", unknowns=2).replace("15 output", "14 output"),
    RESET_OUTPUT.format(view="netlist", unknowns=2) * 2,
    RESET_OUTPUT.format(view="netlist", unknowns=2).splitlines()[0],
    "",
])
def test_reset_garbled_or_missing(output):
    print("reading a garbled, missing or misnamed reset result of the netlist")
    with pytest.raises(logic.LogicError):
        logic.parse_reset(output, "netlist")


# Running the tools

def test_compile_error_fails(tmp_path):
    print("compiling a broken source")
    (tmp_path / "broken.sv").write_text("module broken;\n  initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.run(["iverilog", "-g2012", "-o", "broken.vvp", "broken.sv"], tmp_path, tmp_path / "broken.log")


def test_fatal_run_fails(tmp_path):
    print("running a bench that stops with $fatal")
    (tmp_path / "fatal.sv").write_text("module fatal;\n  initial $fatal(1, \"stop\");\nendmodule\n")
    logic.run(["iverilog", "-g2012", "-o", "fatal.vvp", "fatal.sv"], tmp_path, tmp_path / "compile.log")
    with pytest.raises(logic.LogicError):
        logic.run(["vvp", "-n", "fatal.vvp"], tmp_path, tmp_path / "fatal.log")


def test_error_line_fails(tmp_path):
    print("running a tool that exits 0 after a run-time error")
    with pytest.raises(logic.LogicError):
        logic.run([sys.executable, "-c", "print('VVP ERROR: %cmp/u operand width mismatch')"], tmp_path,
                  tmp_path / "error.log")


def test_no_run_folder_fails(monkeypatch):
    print("starting without a run folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0


# The model runner

def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            parameters[name] = float(value)
    return parameters


def hand_ideal_code(parameters, temperature, supply):
    """Return 1024 f_PTAT / f_REF of the settled, noiseless rings, and the REF period."""
    ref_period = model_fit.period(parameters, "ref",
                                  model_fit.channel_current(parameters, "ref", temperature, supply), supply)
    return 1024.0 * model_fit.frequency_ratio(parameters, temperature, supply), ref_period


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    work = tmp_path_factory.mktemp("runner")
    print("compiling the model runner")
    logic.run(["iverilog", "-g2012", "-o", "runner.vvp", logic.MODEL, RUNNER] + logic.RTL, work,
              work / "compile.log")
    return work


def run_runner(work, parameters, conditions):
    (work / "conditions.txt").write_text(conditions)
    return subprocess.run(["vvp", "-n", "runner.vvp", f"+parameters={parameters}", "+conditions=conditions.txt"],
                          cwd=work, capture_output=True, text=True)


def test_runner_ideal_code(runner):
    print("converting at 0 C, 1.2 V and 100 C, 1.26 V")
    result = run_runner(runner, TYPICAL, "# temperature supply\n0 1.2\n\n100 1.26\n")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("conversion ")]
    assert len(lines) == 2
    assert "runner: 2 conversions" in result.stdout
    parameters = read_parameters(TYPICAL)
    for words, (temperature, supply) in zip(lines, ((0.0, 1.2), (100.0, 1.26))):
        ideal, ref_period = hand_ideal_code(parameters, temperature, supply)
        assert float(words[1]) == temperature and float(words[2]) == supply
        assert float(words[5]) == pytest.approx(ideal, abs=1e-4)
        assert abs(int(words[3]) - ideal) <= 1.0
        # DONE comes 1153 REF periods after the first REF edge
        t_done_us = (parameters["ref_start_delay"] + 1153 * ref_period) * 1e6
        assert float(words[4]) == pytest.approx(t_done_us, rel=0.01)


def test_runner_takes_a_steep_wake(runner, tmp_path):
    print("converting with a wake fit of -10 at the enable and a 0.5 us time constant")
    lines = [line for line in TYPICAL.read_text().splitlines()
             if not line.startswith(("ref_wake_error ", "ref_wake_tau "))]
    steep = tmp_path / "steep.params"
    steep.write_text("\n".join(lines + ["ref_wake_error -10", "ref_wake_tau 0.5e-6"]) + "\n")
    result = run_runner(runner, steep, "25 1.2\n")
    assert result.returncode == 0, result.stdout + result.stderr
    words = next(line.split() for line in result.stdout.splitlines() if line.startswith("conversion "))
    ideal, ref_period = hand_ideal_code(read_parameters(steep), 25.0, 1.2)
    assert abs(int(words[3]) - ideal) <= 1.0
    # The slow start stretches the settle, so DONE comes later than with a settled current
    assert float(words[4]) > (read_parameters(steep)["ref_start_delay"] + 1153 * ref_period) * 1e6


@pytest.mark.parametrize("change", ["missing", "repeated", "unknown", "garbled"])
def test_runner_bad_parameters_fail(runner, change):
    print(f"loading a parameter file with a {change} name or value")
    lines = TYPICAL.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("ptat_c1 "))
    if change == "missing":
        del lines[index]
    elif change == "repeated":
        lines.append(lines[index])
    elif change == "unknown":
        lines.append("ptat_c4 1.0e-9")
    else:
        lines[index] = "ptat_c1 2.5e-3x"
    parameters = runner / f"{change}.params"
    parameters.write_text("\n".join(lines) + "\n")
    result = run_runner(runner, parameters, "27 1.2\n")
    assert result.returncode != 0
    assert "conversion " not in result.stdout


def test_runner_garbled_condition_fails(runner):
    print("converting at a garbled condition")
    result = run_runner(runner, TYPICAL, "27 1.2 hot\n")
    assert result.returncode != 0
