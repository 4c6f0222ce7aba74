"""Conversion supply current and energy"""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402
import ringmeter  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ringmeter.MeasureError(f"{name} is not set; run this through signoff")
    return value


def write_deck(folder, header, netlist, bench=os.path.join(ROOT, "benches", "top.sp")):
    """The whole-circuit deck of the top bench, with this run's models and cells."""
    with open(bench) as handle:
        title, body = handle.read().split("\n", 1)

    # leave out the project's copies of the cells that the run's netlist defines
    with open(netlist) as handle:
        cells = handle.read()
    try:
        body = extracted.drop_own_copies(body, cells, ROOT)
    except extracted.NetlistError as error:
        raise ringmeter.MeasureError(str(error)) from None

    deck = os.path.join(folder, "power.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def run_ngspice(folder, deck):
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))

    # find the project's SPICE levels and the d_cosim model from the root
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    settings = dict(os.environ, PDK="ihp-sg13g2", ROOT=ROOT)
    with open(os.path.join(folder, "power.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=settings, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ringmeter.MeasureError(f"ngspice exited with {result.returncode}, see power.log")
    with open(os.path.join(folder, "power.log")) as log:
        for line in log:
            if re.match(r"\s*(Error|error):", line):
                raise ringmeter.MeasureError(f"ngspice: {line.strip()}")


def logic_current(folder, f_ref_mhz, f_ptat_mhz, t_done_us):
    command = [sys.executable, os.path.join(ROOT, "benches", "logic_power.py"),
               "--f-ref", f"{f_ref_mhz:.6g}", "--f-ptat", f"{f_ptat_mhz:.6g}", "--t-done", f"{t_done_us:.6g}",
               "--work", os.path.join(folder, "logic")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ringmeter.MeasureError(f"logic_power.py failed: {result.stderr.strip()}")
    found = re.search(r"^i_logic_ua = (\S+)$", result.stdout, flags=re.MULTILINE)
    if not found:
        raise ringmeter.MeasureError("logic_power.py printed no i_logic_ua")
    return float(found.group(1))


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        deck = write_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        print("power: running the whole circuit", file=sys.stderr)
        run_ngspice(folder, deck)
        figures = ringmeter.top(folder)
        print("power: logic power from OpenSTA", file=sys.stderr)
        logic = logic_current(folder, figures["f_ref_mhz"], figures["f_ptat_mhz"], figures["t_done_us"])
    except (ringmeter.MeasureError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    current = figures["i_analog_ua"] + logic
    print(f"i_analog_ua = {figures['i_analog_ua']:.4g}")
    print(f"i_logic_ua = {logic:.4g}")
    print(f"i_convert_ua = {current:.4g}")
    print(f"e_convert_nj = {current * vdd * figures['t_done_us'] * 1e-3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
