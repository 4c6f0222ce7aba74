"""Mismatch set of currents and rings"""

import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402
import ringmeter  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SWEEP_C = (0.0, 100.0, 5.0)
COLD_C, MIDDLE_C, HOT_C = 0.0, 50.0, 100.0
LEVELS = (0.75, 1.0, 1.3)
ENABLE_AT = 20e-9

# Skip the first 0.3 us of each ring run, while the ring's local bias settles
# by a few hundred ppm. The record runs to 1 us, so that a ring near 16 MHz
# (the fast corner's reference ring at the low level) still puts about ten
# edges in the window. A sample takes 1 to 2.2 CPU minutes.
SETTLE = 0.3e-6
STOP = 1.0e-6

# Hold the step to 0.5 ns. At 2 ns the period wandered by 46 ps rms and the
# mean frequency read 0.8 % low, and the run took longer.
MAX_STEP = 0.5e-9
MINIMUM_EDGES = 5
LEVEL_TOLERANCE = 0.02

# Reach the array tops and master diodes by their hierarchical names. A wrong
# top name leaves the injection on a node of its own, which the level check
# catches, and a wrong device name stops ngspice. In an extracted core the
# master is its fingers, found by their connection, and its current is their sum.
CORE = "xdut.xcore"
CHANNELS = {
    "ref": {"top": f"{CORE}.top_ref", "high": "VH_REF", "clock": "v(clk_ref)", "master": "ref_master"},
    "ptat": {"top": f"{CORE}.top_ptat", "high": "VH_PTAT", "clock": "v(clk_ptat)", "master": "ptat_master"},
}
HIERARCHICAL_MASTER = {
    "ref": f"@n.{CORE}.xref_mirror.xmmaster.nsg13_lv_pmos[ids]",
    "ptat": f"@n.{CORE}.xptat_mirror.xmmaster.nsg13_lv_pmos[ids]",
}
SWEEP_FILE = "trim_sweep.txt"

DECK = """Dahrin mismatch set of one sample
.include {header}
.include {netlist}
{own_core}
.include {analog}
.option rshunt=1e12

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 10

* enables
ven en_source 0 {vdd}
ren en_source en_in 1k
xen_buffer analog_en en_in vdd 0 sg13g2_buf_1
vref_source ref_source 0 pulse(0 {vdd} {enable_at} 1n 1n 1 2)
rref ref_source ref_in 1k
xref_buffer ref_enable ref_in vdd 0 sg13g2_buf_1
vptat_source ptat_source 0 pulse(0 {vdd} {enable_at} 1n 1n 1 2)
rptat ptat_source ptat_in 1k
xptat_buffer ptat_enable ptat_in vdd 0 sg13g2_buf_1

* core, rings and clock loads
{instance}
xload_ref clk_ref_load clk_ref vdd 0 sg13g2_buf_1
xload_ptat clk_ptat_load clk_ptat vdd 0 sg13g2_buf_1

* current taken from the top of each array
iinject_ref {ref_top} 0 dc 0
iinject_ptat {ptat_top} 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {clocks} {probes}

* sweep the temperature with both rings stopped
dc temp {sweep}
{let_masters}
wrdata {sweep_file} {masters}

* read each channel at the middle temperature and at the corner
* Keep the currents in variables, since a vector lives only in the plot of
* the analysis that made it.
option temp={middle}
op
let current = {ref_master}
set ref_middle = $&current
let current = {ptat_master}
set ptat_middle = $&current
option temp={temp}
op
let current = {ref_master}
set ref_here = $&current
let current = {ptat_master}
set ptat_here = $&current
{levels}
.endc
.end
"""

LEVEL = """
* set each master to {factor} times its middle current
let inject_ref = {factor} * $ref_middle - $ref_here
let inject_ptat = {factor} * $ptat_middle - $ptat_here
alter iinject_ref dc = $&inject_ref
alter iinject_ptat dc = $&inject_ptat
"""

RUN = """
* run the {ring} ring alone
alter @v{ring}_source[pulse] = [ 0 {vdd} {enable_at} 1n 1n 1 2 ]
alter @v{other}_source[pulse] = [ 0 0 {enable_at} 1n 1n 1 2 ]
tran {step} {stop}
{let_masters}
wrdata {data} {clock} {masters}
"""


def run_file(ring, index):
    return f"trim_{ring}_{index + 1}.txt"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(text, name):
    """Port list and body lines of one subcircuit in a SPICE text."""
    lines, ports, inside = [], None, False
    for line in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            ports, inside = [port.upper() for port in fields[2:] if "=" not in port], True
        elif inside and keyword == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    raise MeasureError(f"no subcircuit {name}")


def split_analog(analog_text, cells_text):
    """dahrin_analog with the reference ring's enable brought out as REF_ENABLE."""
    ring_ports, _ = subcircuit(cells_text, "ring_oscillator")
    for port in ("ENABLE", "OUT"):
        if port not in ring_ports:
            raise MeasureError(f"ring_oscillator has no port {port}")
    enable, output = ring_ports.index("ENABLE") + 1, ring_ports.index("OUT") + 1
    ports, body = subcircuit(analog_text, "dahrin_analog")
    found = 0
    for number, line in enumerate(body):
        fields = line.split()
        if fields[0].lower().startswith("x") and fields[-1].lower() == "ring_oscillator":
            if len(fields) != len(ring_ports) + 2:
                raise MeasureError(f"ring instance {fields[0]} has {len(fields) - 2} nodes")
            if fields[output].upper() == "CLK_REF":
                fields[enable] = "REF_ENABLE"
                body[number] = " ".join(fields)
                found += 1
    if found != 1:
        raise MeasureError(f"{found} reference rings drive CLK_REF in dahrin_analog")
    header = " ".join([".subckt dahrin_analog_split"] + ports + ["REF_ENABLE"])
    return ports + ["REF_ENABLE"], "\n".join([header] + body + [".ends dahrin_analog_split", ""])


def master_expressions(cells_text, own_core=os.path.join(ROOT, "spice", "current_core.spice")):
    """The core's include line, and each channel's master current as an ngspice expression
    with the vectors that it reads.

    A netlist that defines current_core itself holds the extracted core, whose
    master is its fingers; otherwise the project's hierarchical core is included.
    """
    try:
        if extracted.own_copy_needed(own_core, cells_text):
            return f".include {own_core}", {ring: (probe, [probe]) for ring, probe in HIERARCHICAL_MASTER.items()}
        return "* current_core comes extracted with the cells", {
            ring: extracted.current_sum(extracted.master_fingers(cells_text, channel["high"]), CORE)
            for ring, channel in CHANNELS.items()}
    except extracted.NetlistError as error:
        raise MeasureError(str(error)) from error


def write_deck(folder, header, netlist, vdd, temperature):
    # A current source on the top of each array moves that channel's master
    # current, since the op-amp holds the array at V_E and the follower carries
    # the array current plus the source's. The sweep and every ring run share one
    # netlist and one ngspice run, so every device keeps one mismatch draw
    # throughout. The rings run one at a time, because together they pulled each
    # other's period by several hundred ppm over each beat.
    with open(os.path.join(ROOT, "spice", "dahrin_analog.spice")) as handle:
        analog_text = handle.read()
    with open(netlist) as handle:
        cells_text = handle.read()
    ports, split = split_analog(analog_text, cells_text)
    analog = os.path.join(folder, "dahrin_analog_split.spice")
    with open(analog, "w") as handle:
        handle.write(split)

    # connect the split top by port name
    nets = {"VDD": "vdd", "VSS": "0", "ANALOG_EN": "analog_en", "WINDOW": "ptat_enable",
            "CLK_REF": "clk_ref", "CLK_PTAT": "clk_ptat", "REF_ENABLE": "ref_enable"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise MeasureError(f"dahrin_analog has ports that this bench does not drive: {', '.join(unknown)}")
    instance = " ".join(["xdut"] + [nets[port] for port in ports] + ["dahrin_analog_split"])

    own_core, expressions = master_expressions(cells_text)
    clocks = " ".join(channel["clock"] for channel in CHANNELS.values())
    masters = " ".join(channel["master"] for channel in CHANNELS.values())
    probes = " ".join(probe for ring in CHANNELS for probe in expressions[ring][1])
    let_masters = "\n".join(f"let {CHANNELS[ring]['master']} = {expressions[ring][0]}" for ring in CHANNELS)
    levels = ""
    for index, factor in enumerate(LEVELS):
        levels += LEVEL.format(factor=factor)
        for ring, other in (("ref", "ptat"), ("ptat", "ref")):
            levels += RUN.format(ring=ring, other=other, vdd=vdd, enable_at=f"{ENABLE_AT:g}",
                                 step=f"{MAX_STEP:g}", stop=f"{STOP:g}", data=run_file(ring, index),
                                 clock=CHANNELS[ring]["clock"], masters=masters,
                                 let_masters=let_masters)
    text = DECK.format(
        header=header, netlist=netlist, own_core=own_core, analog=analog, vdd=vdd, enable_at=f"{ENABLE_AT:g}",
        instance=instance, ref_top=CHANNELS["ref"]["top"], ptat_top=CHANNELS["ptat"]["top"],
        clocks=clocks, probes=probes, let_masters=let_masters, masters=masters, sweep=" ".join(f"{value:g}" for value in SWEEP_C),
        sweep_file=SWEEP_FILE, middle=f"{MIDDLE_C:g}", temp=f"{temperature:g}",
        ref_master=expressions["ref"][0], ptat_master=expressions["ptat"][0], levels=levels)
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_ngspice(folder, deck):
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    settings = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log_path = os.path.join(folder, "trim.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=settings, stdout=log,
                                stderr=subprocess.STDOUT)
    check_log(log_path)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see {log_path}")


def check_log(path):
    """Raise on the first ngspice error or aborted analysis in a log."""
    with open(path, errors="replace") as log:
        for line in log:
            if re.search(r"timestep too small|simulation\(s\) aborted|cannot alter|^\s*error\b", line, flags=re.IGNORECASE):
                raise MeasureError(f"ngspice: {line.strip()}")


def load_table(path, scale):
    """Columns of an ngspice wrdata file as arrays, every value finite."""
    table = {name: np.array(values) for name, values in ringmeter.load_wrdata(path, scale).items()}
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return table


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no vector {name} among {', '.join(table)}")


def mean_frequency(edges):
    """Frequency from the least-squares period through consecutive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < MINIMUM_EDGES:
        raise MeasureError(f"{edges.size} edges, fewer than {MINIMUM_EDGES}")
    period = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if not period > 0:
        raise MeasureError("edge times do not increase")
    return 1.0 / period


def ring_frequency(time, clock, start):
    """Mean frequency of a clock from its rising edges after start."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    edges = [edge for edge in ringmeter.crossings(list(time), list(clock), level) if edge >= start]
    return mean_frequency(edges)


def interpolate(currents, frequencies, current):
    """Frequency at a current from the parabola through three measured points."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != (3,) or frequencies.shape != (3,):
        raise MeasureError("a ring curve needs exactly three points")
    if len(set(currents.tolist())) != 3:
        raise MeasureError("two points of a ring curve share one current")
    if not currents.min() <= current <= currents.max():
        raise MeasureError(f"{current:.4g} A lies outside the curve's {currents.min():.4g} to {currents.max():.4g} A")
    result = 0.0
    for index in range(3):
        others = [other for other in range(3) if other != index]
        weight = np.prod([(current - currents[other]) / (currents[index] - currents[other]) for other in others])
        result += weight * frequencies[index]
    return float(result)


def first_order_ppm(temperatures, values):
    """Least-squares slope over the mean, in ppm/K."""
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.shape != values.shape or temperatures.size < 3:
        raise MeasureError("a fit needs three or more temperatures with one value each")
    if np.ptp(temperatures) <= 0:
        raise MeasureError("the temperatures do not span a range")
    mean = np.mean(values)
    if not mean > 0:
        raise MeasureError("the mean current is not positive")
    return float(np.polyfit(temperatures, values, 1)[0] / mean * 1e6)


def current_at(temperatures, currents, temperature):
    matches = np.flatnonzero(np.isclose(temperatures, temperature, atol=1e-6))
    if matches.size != 1:
        raise MeasureError(f"the sweep holds no single point at {temperature:g} C")
    return float(currents[matches[0]])


def read_sweep(folder):
    table = load_table(os.path.join(folder, SWEEP_FILE), "temp-sweep")
    temperatures = table["temp-sweep"]
    expected = np.arange(SWEEP_C[0], SWEEP_C[1] + SWEEP_C[2] / 2, SWEEP_C[2])
    if temperatures.shape != expected.shape or not np.allclose(temperatures, expected, atol=1e-6):
        raise MeasureError(f"{SWEEP_FILE}: the sweep does not run from {SWEEP_C[0]:g} to {SWEEP_C[1]:g} C")
    currents = {}
    for name, channel in CHANNELS.items():
        values = column(table, channel["master"])
        if not np.all(values > 0):
            raise MeasureError(f"{SWEEP_FILE}: the {name} master current is not positive everywhere")
        currents[name] = values
    return temperatures, currents


def read_run(folder, ring, index):
    """Master current at the operating point and mean frequency of one ring run."""
    name = run_file(ring, index)
    table = load_table(os.path.join(folder, name), "time")
    time = table["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"{name}: the run ended at {time[-1]:.4g} s, before {STOP:.4g} s")
    current = float(column(table, CHANNELS[ring]["master"])[0])
    if not current > 0:
        raise MeasureError(f"{name}: the {ring} master current is not positive")
    return current, ring_frequency(time, column(table, CHANNELS[ring]["clock"]), ENABLE_AT + SETTLE)


def ring_curves(folder, middle_currents):
    """Each channel's (currents, frequencies), checked against the levels asked for."""
    curves = {}
    for ring in CHANNELS:
        currents, frequencies = [], []
        for index, factor in enumerate(LEVELS):
            current, frequency = read_run(folder, ring, index)
            wanted = factor * middle_currents[ring]
            if abs(current / wanted - 1) > LEVEL_TOLERANCE:
                raise MeasureError(f"{run_file(ring, index)}: the {ring} master carries {current:.4g} A "
                                   f"against {wanted:.4g} A, so the injection missed the array top")
            currents.append(current)
            frequencies.append(frequency)
        curves[ring] = (currents, frequencies)
    return curves


def figures(temperatures, currents, curves):
    """Ratios, I_REF flatness and ring gain ratio of one sample."""
    def frequency(name, temperature):
        current = current_at(temperatures, currents[name], temperature)
        return interpolate(*curves[name], current), current

    ratio = {}
    for temperature in (COLD_C, HOT_C):
        ratio[temperature] = frequency("ptat", temperature)[0] / frequency("ref", temperature)[0]
    f_ref, i_ref = frequency("ref", MIDDLE_C)
    f_ptat, i_ptat = frequency("ptat", MIDDLE_C)
    return {
        "ratio_0c": ratio[COLD_C],
        "ratio_100c": ratio[HOT_C],
        "ratio_min": min(ratio.values()),
        "ratio_max": max(ratio.values()),
        "iref_ppm_per_k": first_order_ppm(temperatures, currents["ref"]),
        "iptat_ppm_per_k": first_order_ppm(temperatures, currents["ptat"]),
        "gain_ratio": (f_ptat / i_ptat) / (f_ref / i_ref),
        "f_ref_mhz": f_ref * 1e-6,
        "f_ptat_mhz": f_ptat * 1e-6,
    }


def measure(folder):
    temperatures, currents = read_sweep(folder)
    middle = {name: current_at(temperatures, values, MIDDLE_C) for name, values in currents.items()}
    curves = ring_curves(folder, middle)
    return figures(temperatures, currents, curves)


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        deck = write_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, temperature)
        print(f"trim: seed {os.environ.get('SIGNOFF_SEED', 'none')}, temperature sweep and "
              f"{len(LEVELS)} ring levels in one run", file=sys.stderr)
        run_ngspice(folder, deck)
        print("trim: reading the sweep and the ring curves", file=sys.stderr)
        results = measure(folder)
    except (MeasureError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_time_s"] = cpu.ru_utime + cpu.ru_stime
    return ringmeter.report("trim", results)


if __name__ == "__main__":
    sys.exit(main())
