#!/usr/bin/env python3
"""Logic power of one conversion from OpenSTA."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
TYPICAL_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
FAST_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"
SLOW_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
NETLIST = ROOT / "build" / "logic" / "dahrin_logic.syn.v"
WORK = ROOT / "build" / "logic" / "power"
TOP = "dahrin_logic"
SCOPE = "bench/dut"

# REF edges from the first one to DONE
DONE_EDGE = 1154

TESTBENCH = """\
`timescale 1ns/1ps

module bench;

  reg EN = 1'b0;
  reg ref_free = 1'b0;
  reg ptat_free = 1'b0;
  wire ANALOG_EN, WINDOW, DONE;
  wire [11:0] CODE;

  // Gate the clocks as the rings' NAND inputs do
  wire CLK_REF = ref_free & ANALOG_EN;
  wire CLK_PTAT = ptat_free & WINDOW;

  {top} dut (
      .EN(EN), .CLK_REF(CLK_REF), .CLK_PTAT(CLK_PTAT),
      .ANALOG_EN(ANALOG_EN), .WINDOW(WINDOW), .DONE(DONE), .CODE(CODE));

  // Run the rings from the wake
  initial begin
    #({t_wake_ns:.6f});
    forever begin
      ref_free = 1'b1;
      #({ref_half_ns:.6f}) ref_free = 1'b0;
      #({ref_half_ns:.6f});
    end
  end

  initial begin
    #({t_wake_ns:.6f} + {ptat_offset_ns:.6f});
    forever begin
      ptat_free = 1'b1;
      #({ptat_half_ns:.6f}) ptat_free = 1'b0;
      #({ptat_half_ns:.6f});
    end
  end

  // Dump from EN rising to DONE
  initial begin
    $dumpfile("{vcd}");
    $dumpvars(0, dut);
    #1 EN = 1'b1;
  end

  always @(posedge DONE) begin
    $display("DONE at %0.3f ns with CODE %0d", $realtime, CODE);
    $finish;
  end

  initial begin
    #({timeout_ns:.6f});
    $display("no DONE by %0.3f ns", $realtime);
    $fatal(1);
  end

endmodule
"""


def run(command, cwd):
    """Run a tool and return its output, failing on a non-zero exit."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed ({result.returncode}):\n{result.stdout}\n{result.stderr}")
    return result.stdout


def check_frequencies(f_ref_mhz, f_ptat_mhz, t_done_us):
    """Reject values that cannot describe one conversion."""
    for name, value in (("f_ref", f_ref_mhz), ("f_ptat", f_ptat_mhz), ("t_done", t_done_us)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    t_count_us = (DONE_EDGE - 1) / f_ref_mhz
    if t_done_us < t_count_us:
        raise ValueError(f"t_done {t_done_us} us is shorter than {DONE_EDGE - 1} REF periods ({t_count_us:.3f} us)")


def simulate(netlist, f_ref_mhz, f_ptat_mhz, t_done_us, work, top=TOP):
    """Simulate one conversion in Icarus and return the VCD, DONE time in ns and CODE."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} not found")
    check_frequencies(f_ref_mhz, f_ptat_mhz, t_done_us)

    # Resolve the paths, because Icarus runs inside the work folder
    netlist = netlist.resolve()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Place the wake so that DONE falls at t_done
    # EN rises at 1 ns, and DONE comes with REF edge 1154, 1153 periods after the first.
    ref_period_ns = 1e3 / f_ref_mhz
    ptat_period_ns = 1e3 / f_ptat_mhz
    t_wake_ns = 1.0 + t_done_us * 1e3 - (DONE_EDGE - 1) * ref_period_ns
    vcd = work / "conversion.vcd"
    bench = work / "bench.v"
    bench.write_text(TESTBENCH.format(
        top=top, vcd=vcd, t_wake_ns=t_wake_ns,
        ref_half_ns=ref_period_ns / 2, ptat_half_ns=ptat_period_ns / 2,
        ptat_offset_ns=0.37 * ptat_period_ns, timeout_ns=2e3 * t_done_us + 1e4))

    # Compile and run
    binary = work / "bench.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(netlist)]
        + [str(model) for model in CELL_MODELS], work)
    output = run(["vvp", "-n", str(binary)], work)
    match = re.search(r"DONE at ([0-9.]+) ns with CODE (\d+)", output)
    if not match:
        raise RuntimeError(f"simulation gave no DONE:\n{output}")
    t_done_ns = float(match.group(1)) - 1.0
    code = int(match.group(2))
    print(f"simulated: DONE {t_done_ns / 1e3:.3f} us after EN, CODE {code}")
    return vcd, t_done_ns, code


def run_sta(liberty, netlist, vcd, work, top=TOP, scope=SCOPE):
    """Run OpenSTA's report_power from a VCD and return the report."""
    for path in (liberty, netlist) + ((vcd,) if vcd is not None else ()):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} not found")
    # Resolve every path, because sta runs inside the work folder
    work = Path(work).resolve()
    liberty, netlist = Path(liberty).resolve(), Path(netlist).resolve()
    vcd = Path(vcd).resolve() if vcd is not None else None
    script = work / ("power.tcl" if vcd is not None else "leakage.tcl")
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {top}",
    ]

    # Define only a virtual clock
    # sta reports no power without a clock, and a clock on a port would set
    # that port's activity from its period, over the wake and after the window.
    lines.append("create_clock -name virtual -period 1000")
    if vcd is not None:
        lines.append(f"read_vcd -scope {scope} {vcd}")
    if vcd is not None:
        lines.append("report_activity_annotation")
    lines += ["report_power -digits 6", "exit"]
    script.write_text("\n".join(lines) + "\n")
    return run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work)


def parse_power(report):
    """Return the Total row of a report_power as internal, switching, leakage and total in W."""
    for line in report.splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0] == "Total":
            try:
                return [float(field) for field in fields[1:5]]
            except ValueError:
                break
    raise ValueError(f"no Total power line in the sta report:\n{report}")


def check_annotation(report):
    """Fail unless the VCD annotated every pin, since sta would guess the rest."""
    annotated = re.search(r"^vcd\s+(\d+)", report, re.M)
    unannotated = re.search(r"^unannotated\s+(\d+)", report, re.M)
    if not annotated or not unannotated:
        raise ValueError(f"no activity annotation in the sta report:\n{report}")
    if int(annotated.group(1)) == 0 or int(unannotated.group(1)) != 0:
        raise ValueError(f"the VCD annotated {annotated.group(1)} pins and left {unannotated.group(1)}")


def liberty_voltage(liberty):
    """Return the nominal voltage of a Liberty file."""
    text = Path(liberty).read_text(errors="replace")
    match = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    if not match:
        raise ValueError(f"no nom_voltage in {liberty}")
    return float(match.group(1))


def liberty_temperature(liberty):
    """Return the nominal temperature of a Liberty file."""
    text = Path(liberty).read_text(errors="replace")
    match = re.search(r"nom_temperature\s*:\s*(-?[0-9.]+)", text)
    if not match:
        raise ValueError(f"no nom_temperature in {liberty}")
    return float(match.group(1))


def conversion_current_ua(f_ref_mhz, f_ptat_mhz, t_done_us, netlist=NETLIST, liberty=TYPICAL_LIBERTY, work=WORK):
    """Return the mean logic current over EN rising to DONE in uA."""
    vcd, t_done_ns, code = simulate(netlist, f_ref_mhz, f_ptat_mhz, t_done_us, work)
    if abs(t_done_ns - t_done_us * 1e3) > 1e3 / f_ref_mhz:
        raise RuntimeError(f"simulated DONE at {t_done_ns} ns, against {t_done_us * 1e3} ns asked")
    report = run_sta(liberty, netlist, vcd, work)
    (work / "power.rpt").write_text(report)
    check_annotation(report)
    total_w = parse_power(report)[3]
    vdd = liberty_voltage(liberty)
    print(f"sta: {total_w * 1e6:.4f} uW at {vdd} V over {t_done_ns / 1e3:.3f} us")
    return total_w / vdd * 1e6, code


def leakage_current_ua(netlist=NETLIST, liberty=FAST_LIBERTY, work=WORK):
    """Return the logic's leakage current from a Liberty in uA."""
    Path(work).mkdir(parents=True, exist_ok=True)
    report = run_sta(liberty, netlist, None, work)
    (Path(work) / f"leakage_{Path(liberty).stem}.rpt").write_text(report)
    leakage_w = parse_power(report)[2]
    vdd = liberty_voltage(liberty)
    print(f"sta: leakage {leakage_w * 1e6:.6f} uW at {vdd} V and {liberty_temperature(liberty):g} C from {Path(liberty).name}")
    return leakage_w / vdd * 1e6


def leakage_figures(fast_ua, slow_ua):
    """Return the leakage figures, the reported one being the larger of the two views."""
    for name, value in (("fast", fast_ua), ("slow", slow_ua)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"leakage from the {name} Liberty must be positive, got {value}")
    return {
        "logic_leakage_fast_ua": fast_ua,
        "logic_leakage_slow_ua": slow_ua,
        "logic_leakage_ua": max(fast_ua, slow_ua),
    }


def leakage_both_ua(netlist=NETLIST, work=WORK, fast=FAST_LIBERTY, slow=SLOW_LIBERTY):
    """Return the leakage figures from the fast and the slow Liberty."""
    # The kit has no Liberty at 100 C: its fast view is at -40 C and its slow
    # view at 125 C. Neither figure bounds the leakage at fast and 100 C.
    fast_ua = leakage_current_ua(netlist, fast, work)
    slow_ua = leakage_current_ua(netlist, slow, work)
    return leakage_figures(fast_ua, slow_ua)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f-ref", type=float, help="REF frequency in MHz")
    parser.add_argument("--f-ptat", type=float, help="PTAT frequency in MHz")
    parser.add_argument("--t-done", type=float, help="EN rising to DONE in us")
    parser.add_argument("--leakage", action="store_true", help="print the leakage from the fast and slow Liberty instead")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)

    if args.leakage:
        for name, value in leakage_both_ua(args.netlist, args.work).items():
            print(f"{name} = {value:.6g}")
        return 0
    if None in (args.f_ref, args.f_ptat, args.t_done):
        parser.error("--f-ref, --f-ptat and --t-done are required")
    print(f"simulating one conversion at {args.f_ref} MHz REF, {args.f_ptat} MHz PTAT, {args.t_done} us")
    current_ua, _ = conversion_current_ua(args.f_ref, args.f_ptat, args.t_done, args.netlist, TYPICAL_LIBERTY, args.work)
    print(f"i_logic_ua = {current_ua:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
