"""Tests of the logic power script."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic_power  # noqa: E402

FLOP_NETLIST = """\
module toggles(CLK, EN);
  input CLK, EN;
{cells}
endmodule
"""

FLOP_CELLS = """\
  wire q{i}, q_n{i};
  sg13g2_dfrbpq_1 flop{i} (.CLK(CLK), .D(q_n{i}), .Q(q{i}), .RESET_B(EN));
  sg13g2_inv_1 inverter{i} (.A(q{i}), .Y(q_n{i}));
"""


def write_toggles(path, flops):
    """Write a netlist of flops that toggle on every rising CLK edge."""
    cells = "".join(FLOP_CELLS.format(i=i) for i in range(flops))
    path.write_text(FLOP_NETLIST.format(cells=cells))
    return path


TOGGLE_BENCH = """\
`timescale 1ns/1ps
module bench;
  reg CLK = 1'b0, EN = 1'b0;
  toggles dut (.CLK(CLK), .EN(EN));
  initial begin
    $dumpfile("toggles.vcd");
    $dumpvars(0, dut);
    #1 EN = 1'b1;
    forever #({half_ns}) CLK = ~CLK;
  end
  initial #2001 $finish;
endmodule
"""


def toggle_power(tmp_path, flops, f_mhz):
    """Return the power row in W of flops toggling on every rising edge of a clock at f_mhz."""
    work = tmp_path / f"toggle_{flops}_{f_mhz}"
    work.mkdir()
    netlist = write_toggles(work / "toggles.v", flops)
    (work / "bench.v").write_text(TOGGLE_BENCH.format(half_ns=500 / f_mhz))
    logic_power.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", str(netlist)]
                    + [str(model) for model in logic_power.CELL_MODELS], work)
    logic_power.run(["vvp", "-n", "bench.vvp"], work)
    report = logic_power.run_sta(logic_power.TYPICAL_LIBERTY, netlist, work / "toggles.vcd", work, top="toggles")
    logic_power.check_annotation(report)
    return logic_power.parse_power(report)


def test_power_doubles_with_frequency(tmp_path):
    print("toggling 4 flops at 25 and 50 MHz")
    slow = toggle_power(tmp_path, 4, 25)
    fast = toggle_power(tmp_path, 4, 50)
    dynamic_slow = slow[3] - slow[2]
    dynamic_fast = fast[3] - fast[2]
    assert dynamic_fast / dynamic_slow == pytest.approx(2.0, rel=0.02)


def test_power_doubles_with_flops(tmp_path):
    print("toggling 2 and 4 flops at 40 MHz")
    two = toggle_power(tmp_path, 2, 40)
    four = toggle_power(tmp_path, 4, 40)
    assert (four[3] - four[2]) / (two[3] - two[2]) == pytest.approx(2.0, rel=0.02)


def test_toggle_energy_is_a_flop_and_inverter(tmp_path):
    print("energy of one flop and inverter a clock")
    power = toggle_power(tmp_path, 1, 40)
    energy_fj = (power[3] - power[2]) / 40e6 * 1e15
    assert 75 < energy_fj < 125


@pytest.fixture(scope="module")
def netlist():
    path = logic_power.NETLIST
    if not path.is_file():
        pytest.fail(f"{path} is missing: run the synthesis first")
    return path


@pytest.mark.parametrize("f_ref, f_ptat", [(32, 24), (24, 32)])
def test_clocks_are_not_swapped(netlist, tmp_path, f_ref, f_ptat):
    print(f"conversion at {f_ref} MHz REF and {f_ptat} MHz PTAT")
    t_done_us = 1300 / f_ref
    _, t_done_ns, code = logic_power.simulate(netlist, f_ref, f_ptat, t_done_us, tmp_path)
    assert abs(code - 1024 * f_ptat / f_ref) <= 1
    assert t_done_ns == pytest.approx(t_done_us * 1e3, abs=1e3 / f_ref)


def test_conversion_current_scales_with_clocks(netlist, tmp_path):
    print("conversion at 32/30 MHz and at twice both")
    base, code = logic_power.conversion_current_ua(32, 30, 43, netlist, work=tmp_path / "base")
    double, _ = logic_power.conversion_current_ua(64, 60, 21.5, netlist, work=tmp_path / "double")
    assert code == 960
    assert double / base == pytest.approx(2.0, rel=0.03)


def test_missing_netlist_raises(tmp_path):
    print("missing netlist")
    with pytest.raises(FileNotFoundError):
        logic_power.simulate(tmp_path / "none.v", 32, 30, 43, tmp_path)


def test_conversion_shorter_than_window_raises(netlist, tmp_path):
    print("EN to DONE shorter than the count")
    with pytest.raises(ValueError):
        logic_power.simulate(netlist, 32, 30, 30, tmp_path)


def test_leakage_with_a_relative_work_folder(netlist, tmp_path, monkeypatch):
    print("leakage from a work folder given relative to the current one")
    monkeypatch.chdir(tmp_path)
    leakage = logic_power.leakage_current_ua(netlist, logic_power.FAST_LIBERTY, "build/leakage")
    assert 0.001 < leakage < 1.0
    assert (tmp_path / "build" / "leakage" / "leakage_sg13g2_stdcell_fast_1p32V_m40C.rpt").is_file()


def test_conversion_with_a_relative_work_folder(netlist, tmp_path, monkeypatch):
    print("conversion from a work folder given relative to the current one")
    monkeypatch.chdir(tmp_path)
    _, t_done_ns, code = logic_power.simulate(netlist, 32, 30, 43, "build/conversion")
    assert code == pytest.approx(1024 * 30 / 32, abs=2)
    assert (tmp_path / "build" / "conversion" / "conversion.vcd").is_file()


@pytest.mark.parametrize("value", [0, -32, float("nan")])
def test_bad_frequency_raises(netlist, tmp_path, value):
    print(f"REF frequency {value}")
    with pytest.raises(ValueError):
        logic_power.simulate(netlist, value, 30, 43, tmp_path)


def test_report_without_power_raises():
    print("sta report without a Total line")
    with pytest.raises(ValueError):
        logic_power.parse_power("Group Internal Switching Leakage Total\nSequential 1e-6 0 0 1e-6 100%\n")


def test_garbled_power_line_raises():
    print("sta report with a garbled Total line")
    with pytest.raises(ValueError):
        logic_power.parse_power("Total  1.0e-6  nan?  x  y  100%\n")


@pytest.mark.parametrize("report", [
    "vcd           0\nunannotated   151\n",
    "vcd           150\nunannotated   1\n",
    "Annotated 150 pin activities.\n",
])
def test_unannotated_vcd_raises(report):
    print("VCD that left pins unannotated")
    with pytest.raises(ValueError):
        logic_power.check_annotation(report)


def test_wrong_scope_raises(netlist, tmp_path):
    print("VCD read under a wrong scope")
    vcd, _, _ = logic_power.simulate(netlist, 32, 30, 43, tmp_path)
    report = logic_power.run_sta(logic_power.TYPICAL_LIBERTY, netlist, vcd, tmp_path, scope="bench/other")
    with pytest.raises(ValueError):
        logic_power.check_annotation(report)


def test_main_prints_one_figure(netlist, tmp_path, capsys):
    print("figure line of the command")
    logic_power.main(["--f-ref", "32", "--f-ptat", "30", "--t-done", "43", "--work", str(tmp_path)])
    figures = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(figures) == 1 and figures[0].startswith("i_logic_ua = ")
    assert 4 < float(figures[0].split(" = ")[1]) < 20


def test_leakage_reads_both_liberty_views(netlist, tmp_path, capsys):
    print("leakage figures from the fast and slow Liberty")
    logic_power.main(["--leakage", "--work", str(tmp_path)])
    output = capsys.readouterr().out
    assert "fast_1p32V_m40C" in output and "-40 C" in output
    assert "slow_1p08V_125C" in output and "125 C" in output
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert sorted(figures) == ["logic_leakage_fast_ua", "logic_leakage_slow_ua", "logic_leakage_ua"]
    fast, slow, worst = (float(figures[name]) for name in
                         ("logic_leakage_fast_ua", "logic_leakage_slow_ua", "logic_leakage_ua"))
    assert fast > 0 and slow > 0
    assert fast != pytest.approx(slow, rel=0.1)
    assert worst == max(fast, slow)


@pytest.mark.parametrize("fast, slow", [(0.02, 0.5), (0.5, 0.02)])
def test_leakage_takes_the_larger_view(fast, slow):
    print(f"leakage {fast} uA fast and {slow} uA slow")
    figures = logic_power.leakage_figures(fast, slow)
    assert figures["logic_leakage_fast_ua"] == fast
    assert figures["logic_leakage_slow_ua"] == slow
    assert figures["logic_leakage_ua"] == 0.5


@pytest.mark.parametrize("fast, slow", [(0.0, 0.5), (0.5, float("nan")), (float("nan"), 0.5), (-0.1, 0.02)])
def test_leakage_without_a_positive_view_raises(fast, slow):
    print(f"leakage {fast} uA fast and {slow} uA slow")
    with pytest.raises(ValueError):
        logic_power.leakage_figures(fast, slow)


@pytest.mark.parametrize("missing", ["fast", "slow"])
def test_missing_liberty_raises(netlist, tmp_path, missing):
    print(f"{missing} Liberty missing")
    views = {"fast": logic_power.FAST_LIBERTY, "slow": logic_power.SLOW_LIBERTY}
    views[missing] = tmp_path / "nokit_stdcell.lib"
    with pytest.raises(FileNotFoundError):
        logic_power.leakage_both_ua(netlist, tmp_path, **views)
