#!/usr/bin/env python3
"""Element length sweep."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "element_sweep"
ELEMENT_NETLIST = ROOT / "build" / "xschem" / "sense_element.spice"
ARRAY_NETLIST = ROOT / "build" / "xschem" / "rppd_array.spice"
LENGTHS_UM = [1.0, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0, 2.1, 2.5, 3.0]
CENTER_C = 50.0
GRID_UM = 0.1

DECK = """element sweep L={length}u
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
{element}
{array}
vsupply vdd 0 1.2
xelement vdd 0 ve sense_element
* buffer V_E onto the array so that the array does not load the element
ebuffer top 0 ve 0 1
vsense top array_top 0
xarray array_top 0 0 rppd_array
.control
set num_threads=1
option method=gear reltol=1e-4
dc temp 0 100 5
wrdata {data} v(ve) i(vsense)
.endc
.end
"""


def first_order_coefficient(temperatures, values, center=CENTER_C):
    """Return the first-order temperature coefficient at center, in ppm/K."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.shape != values.shape or temperatures.ndim != 1:
        raise ValueError("temperatures and values must be 1-D and of equal length")
    if temperatures.size < 3:
        raise ValueError("need at least three temperatures for a fit")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite temperature or value")
    if np.ptp(temperatures) <= 0:
        raise ValueError("temperatures do not span a range")
    curvature, slope, level = np.polyfit(temperatures - center, values, 2)
    if level == 0:
        raise ValueError("value at the centre temperature is zero")
    return slope / level * 1e6


def read_sweep(path):
    """Read temperature, V_E and I_REF from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep output at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if len(rows) < 3:
        raise ValueError(f"{path}: too few points ({len(rows)})")
    data = np.array(rows)
    return data[:, 0], data[:, 1], np.abs(data[:, 3])


def element_with_length(text, length_um):
    """Set the lv device length of the element subcircuit."""
    pattern = re.compile(r"^(X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s.*?\bl=)(\S+)", re.M | re.I)
    changed, count = pattern.subn(lambda match: f"{match.group(1)}{length_um:g}u", text)
    if count != 1:
        raise ValueError(f"expected one sg13_lv_nmos in the element, found {count}")
    return changed


def run_length(length_um, element_text, array_text, models):
    """Simulate one length and return its temperatures, V_E and I_REF."""
    data = RUN_DIR / f"sweep_l{length_um:g}.txt"
    deck = RUN_DIR / f"sweep_l{length_um:g}.sp"
    if data.exists():
        data.unlink()
    deck.write_text(DECK.format(length=f"{length_um:g}", models=models,
                                element=element_with_length(element_text, length_um),
                                array=array_text, data=data.name))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR,
                            capture_output=True, text=True, timeout=600)
    (RUN_DIR / f"sweep_l{length_um:g}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed for L={length_um:g}u, see {deck.with_suffix('.log')}")
    return read_sweep(data)


def zero_crossing(lengths, coefficients):
    """Interpolate the length at which the coefficient crosses zero."""
    for k in range(1, len(lengths)):
        low, high = coefficients[k - 1], coefficients[k]
        if low == 0:
            return lengths[k - 1]
        if low * high < 0:
            return lengths[k - 1] + (lengths[k] - lengths[k - 1]) * low / (low - high)
    raise ValueError("the I_REF coefficient does not cross zero over the swept lengths")


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    os.environ["PDK"] = "ihp-sg13g2"
    ngspice_dir = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for netlist in (ELEMENT_NETLIST, ARRAY_NETLIST):
        if not netlist.is_file():
            sys.exit(f"missing {netlist}: run make netlists first")

    # Prepare the run folder
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(ngspice_dir / ".spiceinit", RUN_DIR / ".spiceinit")
    element_text = ELEMENT_NETLIST.read_text()
    array_text = ARRAY_NETLIST.read_text()

    # Sweep the lv length
    print(f"{'L (um)':>8} {'V_E at 50 C (V)':>16} {'V_E (ppm/K)':>12} {'I_REF (ppm/K)':>14} {'I_REF at 50 C (uA)':>19}")
    coefficients = []
    for length in LENGTHS_UM:
        temperatures, element_voltage, current = run_length(length, element_text, array_text, ngspice_dir / "models")
        voltage_coefficient = first_order_coefficient(temperatures, element_voltage)
        current_coefficient = first_order_coefficient(temperatures, current)
        coefficients.append(current_coefficient)
        print(f"{length:8.2f} {np.interp(CENTER_C, temperatures, element_voltage):16.4f} "
              f"{voltage_coefficient:12.1f} {current_coefficient:14.1f} "
              f"{np.interp(CENTER_C, temperatures, current) * 1e6:19.4f}", flush=True)

    # Choose the length
    chosen = zero_crossing(LENGTHS_UM, coefficients)
    print(f"I_REF is flat at L = {chosen:.2f} um; chosen length {round(chosen / GRID_UM) * GRID_UM:.1f} um")


if __name__ == "__main__":
    main()
