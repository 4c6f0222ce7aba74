"""Mismatch set of currents and rings"""

import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import dahrin_trim  # noqa: E402
import extracted  # noqa: E402
import model_fit  # noqa: E402
import ringmeter  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SWEEP_C = (0.0, 100.0, 5.0)
COLD_C, MIDDLE_C, HOT_C = 0.0, 50.0, 100.0
SUPPLIES = model_fit.SUPPLIES
LEVELS = (0.85, 1.15)
SUPPLY_LEVEL = 1.0

# The ring levels are factors of each channel's current at a reference
# temperature and 1.2 V. The trim spans 0 to 100 C about the middle; the model
# bench reads one temperature, where its levels lie close about the current.
TRIM_PLAN = (MIDDLE_C, LEVELS)
ENABLE_AT = 20e-9

# Skip the first 0.2 us of each ring run, while the ring's local bias
# settles. The record runs to 0.55 us, so that a ring near 18 MHz (the fast
# corner's reference ring at the low level) still puts six edges in the
# window. Each ring runs alone, at two levels at the corner supply, where a
# and b of its period are fitted and the ratio figures are read, and at the
# reference current at each other supply. Both rings together took twice as long
# as one alone.
SETTLE = 0.2e-6
STOP = 0.55e-6
RECORD = (SETTLE, STOP)

# Hold the step to 0.5 ns. At 2 ns the period wandered by 46 ps rms and the
# mean frequency read 0.8 % low, and the run took longer.
MAX_STEP = 0.5e-9

# Loosen reltol to 1e-3 for the sample set
# A sample then takes about 1.2 CPU minutes against 2.7, and at tt its ratio
# moved by -0.08 % at 0 C and -0.17 % at 100 C, against a band of 1.03 to 1.94.
# The model bench keeps 1e-4, since its agreement row is judged to 2 LSB.
SAMPLE_RELTOL = 1e-3
MINIMUM_EDGES = 5
LEVEL_TOLERANCE = 0.02

# Wake with both rings stopped, to the end of the slowest window
WAKE_AT = 1e-6
WAKE_STOP = 61e-6
WAKE_STEP = 50e-9

# Noise at each ring's local bias, from 1 Hz to 100 MHz
NOISE_NODES = {"vh": "vh_ring", "vl": "vl_ring"}
NOISE_SWEEP = "dec 10 1 100meg"

# Diode that sets each local bias node, by its instance name in the ring
# Each node's voltage noise becomes current noise by the gm / I of its diode at
# the operating point of the noise runs, which stands in for that of the ring's
# gates on the same line. The deck reaches the diodes by name, so a ring
# without them stops the bench before it runs.
DIODES = {"vh": ("XM_DIODE_P", "sg13_lv_pmos"), "vl": ("XM_DIODE_N", "sg13_lv_nmos")}
BIAS_FILE = "trim_bias.txt"
BIAS_SCALE = "bias_point"

# Insertions and readings of the trim
INSERTIONS_C = (25.0, 85.0)
INSERTION_CONVERSIONS = 8
TRIM_SUPPLY = 1.2
READINGS_C = tuple(float(value) for value in range(0, 101, 5))

# Reach the array tops and master diodes by their hierarchical names. A wrong
# top name leaves the injection on a node of its own, which the level check
# catches, and a wrong device name stops ngspice. In an extracted core the
# master is its fingers, found by their connection, and its current is their sum.
CORE = "xdut.xcore"
CHANNELS = {
    "ref": {"top": f"{CORE}.top_ref", "high": "VH_REF", "clock": "v(clk_ref)", "master": "ref_master",
            "ring": "xdut.xring_ref"},
    "ptat": {"top": f"{CORE}.top_ptat", "high": "VH_PTAT", "clock": "v(clk_ptat)", "master": "ptat_master",
             "ring": "xdut.xring_ptat"},
}
HIERARCHICAL_MASTER = {
    "ref": f"@n.{CORE}.xref_mirror.xmmaster.nsg13_lv_pmos[ids]",
    "ptat": f"@n.{CORE}.xptat_mirror.xmmaster.nsg13_lv_pmos[ids]",
}
WAKE_FILE = "trim_wake.txt"
READINGS_FILE = "trim_readings.txt"
READINGS_QUIET_FILE = "trim_readings_quiet.txt"

DECK = """Dahrin block runs of one sample
.include {header}
.include {netlist}
{own_core}
.include {analog}
.option rshunt=1e12

* supply
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10

* enables
ven en_source 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 1 2)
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
option reltol={reltol}
save v(analog_en) {clocks} {probes}
{sweeps}
* read each channel at the reference temperature
* Keep the currents in variables, since a vector lives only in the plot of
* the analysis that made it.
option temp={reference}
op
let current = {ref_master}
set ref_base = $&current
let current = {ptat_master}
set ptat_base = $&current
option temp={temp}
{levels}
* wake both channels, rings stopped
{supply_here}
alter iinject_ref dc = 0
alter iinject_ptat dc = 0
alter @vref_source[pulse] = [ 0 0 {enable_at} 1n 1n 1 2 ]
alter @vptat_source[pulse] = [ 0 0 {enable_at} 1n 1n 1 2 ]
alter @ven[pulse] = [ 0 {vdd} {wake_at} 1n 1n 1 2 ]
tran {wake_step} {wake_stop} 0 {wake_step}
{let_masters}
wrdata {wake_file} v(analog_en) {masters}

* noise of each ring's local bias, rings stopped
* A noise analysis saves nothing under a save list, so it comes last, after
* save all. An operating point of one row has no scale, so the bias file
* gets one of its own.
save all
op
{bias}
let {bias_scale} = 0
setscale {bias_scale}
wrdata {bias_file} {bias_vectors}
{noise}
.endc
.end
"""

SUPPLY = """
* set the supply to {supply} V
alter vsupply dc = {supply}
alter ven dc = {supply}
alter @ven[pulse] = [ {supply} {supply} 0 1n 1n 1 2 ]
"""

SWEEP = """
* sweep the temperature at {supply} V with both rings stopped
dc temp {sweep}
{let_masters}
wrdata {sweep_file} {masters}
"""

LEVEL = """
* read both masters at {supply} V with no injection
alter iinject_ref dc = 0
alter iinject_ptat dc = 0
op
let current = {ref_master}
set ref_here = $&current
let current = {ptat_master}
set ptat_here = $&current
"""

INJECT = """
* set each master to {factor} times its reference current
let inject_ref = {factor} * $ref_base - $ref_here
let inject_ptat = {factor} * $ptat_base - $ptat_here
alter iinject_ref dc = $&inject_ref
alter iinject_ptat dc = $&inject_ptat
"""

RUN = """
* run the {ring} ring alone
alter @v{ring}_source[pulse] = [ 0 {supply} {enable_at} 1n 1n 1 2 ]
alter @v{other}_source[pulse] = [ 0 0 {enable_at} 1n 1n 1 2 ]
tran {step} {stop}
{let_masters}
wrdata {data} {clock} {masters}
"""

NOISE = """
* noise at {node}
noise v({node}) vsupply {sweep}
setplot previous
wrdata {data} onoise_spectrum
"""


def sweep_file(supply):
    return f"trim_sweep_{model_fit.supply_tag(supply)}.txt"


def run_file(ring, supply, index):
    return f"trim_{ring}_{model_fit.supply_tag(supply)}_{index + 1}.txt"


def supply_levels(supply, vdd, levels=LEVELS):
    return levels if abs(supply - vdd) < 1e-6 else (SUPPLY_LEVEL,)


def noise_file(ring, node):
    return f"trim_noise_{ring}_{node}.txt"


def bias_vectors(ring, node):
    """Names of the gm and drain current of the diode on one ring's bias node."""
    return f"gm_{ring}_{node}", f"ids_{ring}_{node}"


def diode_probe(ring, node, quantity):
    name, model = DIODES[node]
    return f"@n.{CHANNELS[ring]['ring']}.{name.lower()}.n{model}[{quantity}]"


def check_diodes(cells_text):
    """Check that the ring holds each local bias diode by name, its gate on its node."""
    try:
        devices = {device.name.upper(): device for device in extracted.transistors(cells_text, "ring_oscillator")}
    except extracted.NetlistError as error:
        raise MeasureError(str(error)) from error
    for node, (name, model) in DIODES.items():
        device = devices.get(name)
        if device is None or device.model != model or device.gate.lower() != NOISE_NODES[node]:
            raise MeasureError(f"ring_oscillator has no {model} {name} with its gate on {NOISE_NODES[node]}")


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


def write_deck(folder, header, netlist, vdd, temperature, record=RECORD, reltol=SAMPLE_RELTOL, plan=TRIM_PLAN):
    # A current source on the top of each array moves that channel's master
    # current, since the op-amp holds the array at V_E and the follower carries
    # the array current plus the source's. Every analysis shares one netlist
    # and one ngspice run, so every device keeps one mismatch draw throughout.
    # At the corner supply the rings run one at a time, because together they
    # pulled each other's period by several hundred ppm over each beat.
    with open(os.path.join(ROOT, "spice", "dahrin_analog.spice")) as handle:
        analog_text = handle.read()
    with open(netlist) as handle:
        cells_text = handle.read()
    ports, split = split_analog(analog_text, cells_text)
    check_diodes(cells_text)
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
    probes += " " + " ".join(f"v({channel['ring']}.{node})" for channel in CHANNELS.values()
                             for node in NOISE_NODES.values())
    let_masters = "\n".join(f"let {CHANNELS[ring]['master']} = {expressions[ring][0]}" for ring in CHANNELS)
    master_values = {"ref_master": expressions["ref"][0], "ptat_master": expressions["ptat"][0]}

    # sweep the temperature at each supply
    sweeps = ""
    for supply in SUPPLIES:
        sweeps += SUPPLY.format(supply=supply)
        sweeps += SWEEP.format(supply=supply, sweep=" ".join(f"{value:g}" for value in SWEEP_C),
                               let_masters=let_masters, sweep_file=sweep_file(supply), masters=masters)
    sweeps += SUPPLY.format(supply=model_fit.NOMINAL_V)

    # run each ring alone at its levels
    levels = ""
    for supply in SUPPLIES:
        levels += SUPPLY.format(supply=supply) + LEVEL.format(supply=supply, **master_values)
        for index, factor in enumerate(supply_levels(supply, vdd, plan[1])):
            levels += INJECT.format(factor=factor)
            for ring, other in (("ref", "ptat"), ("ptat", "ref")):
                levels += RUN.format(ring=ring, other=other, supply=supply, enable_at=f"{ENABLE_AT:g}",
                                     step=f"{MAX_STEP:g}", stop=f"{record[1]:g}", data=run_file(ring, supply, index),
                                     clock=CHANNELS[ring]["clock"], masters=masters, let_masters=let_masters)

    # read the local bias diodes and their noise after the wake, which left the rings stopped
    bias = "\n".join(f"let {vector} = {diode_probe(ring, node, quantity)}" for ring in CHANNELS for node in NOISE_NODES
                     for vector, quantity in zip(bias_vectors(ring, node), ("gm", "ids")))
    vectors = " ".join(vector for ring in CHANNELS for node in NOISE_NODES for vector in bias_vectors(ring, node))
    noise = ""
    for ring, channel in CHANNELS.items():
        for node, name in NOISE_NODES.items():
            noise += NOISE.format(node=f"{channel['ring']}.{name}", sweep=NOISE_SWEEP, data=noise_file(ring, node))

    text = DECK.format(
        header=header, netlist=netlist, own_core=own_core, analog=analog, vdd=vdd, enable_at=f"{ENABLE_AT:g}",
        instance=instance, ref_top=CHANNELS["ref"]["top"], ptat_top=CHANNELS["ptat"]["top"],
        clocks=clocks, probes=probes, let_masters=let_masters, masters=masters, sweeps=sweeps,
        reference=f"{plan[0]:g}", temp=f"{temperature:g}", levels=levels, noise=noise, bias=bias,
        bias_scale=BIAS_SCALE, bias_file=BIAS_FILE, bias_vectors=vectors,
        supply_here=SUPPLY.format(supply=vdd), wake_at=f"{WAKE_AT:g}", wake_stop=f"{WAKE_STOP:g}",
        wake_step=f"{WAKE_STEP:g}", wake_file=WAKE_FILE, reltol=f"{reltol:g}", **master_values)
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
    """A sweep's current at one temperature, linear between its points."""
    temperatures = np.asarray(temperatures, dtype=float)
    if temperatures.size < 2 or not np.all(np.diff(temperatures) > 0):
        raise MeasureError("the sweep's temperatures do not rise")
    if not temperatures[0] - 1e-6 <= temperature <= temperatures[-1] + 1e-6:
        raise MeasureError(f"{temperature:g} C lies outside the sweep")
    return float(np.interp(temperature, temperatures, np.asarray(currents, dtype=float)))


def read_sweep(folder, supply):
    name = sweep_file(supply)
    table = load_table(os.path.join(folder, name), "temp-sweep")
    temperatures = table["temp-sweep"]
    expected = np.arange(SWEEP_C[0], SWEEP_C[1] + SWEEP_C[2] / 2, SWEEP_C[2])
    if temperatures.shape != expected.shape or not np.allclose(temperatures, expected, atol=1e-6):
        raise MeasureError(f"{name}: the sweep does not run from {SWEEP_C[0]:g} to {SWEEP_C[1]:g} C")
    currents = {}
    for ring, channel in CHANNELS.items():
        values = column(table, channel["master"])
        if not np.all(values > 0):
            raise MeasureError(f"{name}: the {ring} master current is not positive everywhere")
        currents[ring] = values
    return temperatures, currents


def read_run(folder, ring, supply, index, record=RECORD):
    """Master current, mean frequency and first-edge phase of one ring run.

    The phase is the time from the enable to the first rising edge, in periods.
    """
    name = run_file(ring, supply, index)
    table = load_table(os.path.join(folder, name), "time")
    time = table["time"]
    settle, stop = record
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: the run ended at {time[-1]:.4g} s, before {stop:.4g} s")
    current = float(column(table, CHANNELS[ring]["master"])[0])
    if not current > 0:
        raise MeasureError(f"{name}: the {ring} master current is not positive")
    clock = column(table, CHANNELS[ring]["clock"])
    frequency = ring_frequency(time, clock, ENABLE_AT + settle)
    first = ringmeter.first_crossing(list(time), list(clock), ringmeter.midpoint(clock), after=ENABLE_AT)
    return current, frequency, (first - ENABLE_AT) * frequency


def ring_points(folder, ring, supply, reference, levels, record=RECORD):
    """Currents, frequencies and first-edge phases of one ring at one supply."""
    currents, frequencies, phases = [], [], []
    for index, factor in enumerate(levels):
        current, frequency, phase = read_run(folder, ring, supply, index, record)
        wanted = factor * reference
        if abs(current / wanted - 1) > LEVEL_TOLERANCE:
            raise MeasureError(f"{run_file(ring, supply, index)}: the {ring} master carries {current:.4g} A "
                               f"against {wanted:.4g} A, so the injection missed the array top")
        currents.append(current)
        frequencies.append(frequency)
        phases.append(phase)
    return currents, frequencies, phases


def read_noise(folder, ring, node):
    table = load_table(os.path.join(folder, noise_file(ring, node)), "frequency")
    return table["frequency"], column(table, "onoise_spectrum")


def read_bias(path, temperature):
    """gm / I of the diode on each ring's local bias node, from the operating point file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 2 or rows[0][0] != BIAS_SCALE or len(rows[1]) != len(rows[0]):
        raise MeasureError(f"{path}: not a header starting with {BIAS_SCALE} and one row of as many values")
    try:
        values = [float(field) for field in rows[1]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    table = {name.lower(): value for name, value in zip(rows[0], values)}
    result = {}
    for ring in CHANNELS:
        result[ring] = {}
        for node in NOISE_NODES:
            names = bias_vectors(ring, node)
            missing = [name for name in names if name not in table]
            if missing:
                raise MeasureError(f"{path}: no vector {', '.join(missing)}")
            try:
                result[ring][node] = model_fit.gm_over_current(*(table[name] for name in names), temperature)
            except model_fit.FitError as error:
                raise MeasureError(f"{path}: the {ring} ring's {DIODES[node][0]}: {error}") from None
    return result


def read_wake(folder):
    """Time, enable rise and each master current of the wake run."""
    table = load_table(os.path.join(folder, WAKE_FILE), "time")
    time = table["time"]
    if time[-1] < WAKE_STOP * (1 - 1e-6):
        raise MeasureError(f"{WAKE_FILE}: the run ended at {time[-1]:.4g} s, before {WAKE_STOP:.4g} s")
    enable = column(table, "v(analog_en)")
    rise = ringmeter.first_crossing(list(time), list(enable), ringmeter.midpoint(enable))
    return time, rise, {ring: column(table, channel["master"]) for ring, channel in CHANNELS.items()}


def parameters(folder, vdd, temperature, seed, record=RECORD, plan=TRIM_PLAN):
    """Model parameters of one sample from its block runs."""
    reference_c, levels = plan
    try:
        sweeps = {supply: read_sweep(folder, supply) for supply in SUPPLIES}
        temperatures = sweeps[model_fit.NOMINAL_V][0]
        result = {"seed": seed}
        reference = {}
        for ring in CHANNELS:
            nominal = sweeps[model_fit.NOMINAL_V][1][ring]
            for name, value in model_fit.current_fit(temperatures, nominal).items():
                result[f"{ring}_{name}"] = value
            result[f"{ring}_s1"] = model_fit.supply_fit({supply: sweeps[supply][1][ring] for supply in SUPPLIES})
            reference[ring] = current_at(temperatures, nominal, reference_c)

        # fit each ring's period at the corner supply, and b at the others
        # a follows the supply in proportion, as the charge a stage moves does,
        # and b takes the rest of the period at the supply level.
        phases = {}
        corner = min(SUPPLIES, key=lambda supply: abs(supply - vdd))
        if abs(corner - vdd) > 1e-6:
            raise MeasureError(f"the corner supply {vdd:g} V is not among the ring runs")
        for ring in CHANNELS:
            currents, frequencies, ring_phases = ring_points(folder, ring, corner, reference[ring], levels, record)
            a, b = model_fit.ring_fit(currents, frequencies)
            phases[ring] = float(np.mean(ring_phases))
            for supply in SUPPLIES:
                tag = model_fit.supply_tag(supply)
                if supply == corner:
                    result[f"{ring}_a_{tag}"], result[f"{ring}_b_{tag}"] = a, b
                    continue
                (current,), (frequency,), _ = ring_points(folder, ring, supply, reference[ring], (SUPPLY_LEVEL,), record)
                result[f"{ring}_a_{tag}"] = a * supply / corner
                result[f"{ring}_b_{tag}"] = 1 / frequency - result[f"{ring}_a_{tag}"] / current

        # fit the wake of each channel
        time, rise, currents = read_wake(folder)
        for ring in CHANNELS:
            result[f"{ring}_wake_error"], result[f"{ring}_wake_tau"] = model_fit.wake_fit(time, currents[ring], rise)
        f_ref = 1 / model_fit.period(result, "ref", model_fit.channel_current(result, "ref", MIDDLE_C, vdd), vdd)
        result["ref_start_delay"] = model_fit.start_delay(time, currents["ref"], rise) + phases["ref"] / f_ref
        result["ptat_start_fraction"] = phases["ptat"] % 1.0

        # estimate the noise over one window
        # Take it from .noise with the rings stopped, because ngspice's devices
        # make no noise in a transient, so the figure is an estimate. The share
        # of the period that follows the current is taken where the noise runs
        # were, at the bench's temperature and the corner supply.
        window = model_fit.WINDOW_PERIODS / f_ref
        bias = read_bias(os.path.join(folder, BIAS_FILE), temperature)
        for ring in CHANNELS:
            voltages = {node: model_fit.window_noise(*read_noise(folder, ring, node), window) for node in NOISE_NODES}
            share = model_fit.period_share(result, ring, temperature, vdd)
            result[f"{ring}_noise_sigma"] = model_fit.frequency_noise(voltages, bias[ring], share)
    except model_fit.FitError as error:
        raise MeasureError(str(error)) from error
    return result


def lowest_reference_frequency(result):
    """Lowest f_REF of the model over the readings' temperatures and every supply."""
    periods = [model_fit.period(result, "ref", model_fit.channel_current(result, "ref", temperature, supply), supply)
               for temperature in READINGS_C for supply in SUPPLIES]
    return 1 / max(periods)


def figures(folder, result, vdd):
    """Ratios, I_REF flatness, ring gain ratio and noise of one sample at the corner supply.

    The noise figures are estimates from .noise, rms of each ring's frequency
    from one conversion to the next.
    """
    temperatures, currents = read_sweep(folder, min(SUPPLIES, key=lambda supply: abs(supply - vdd)))
    ratio = {temperature: model_fit.frequency_ratio(result, temperature, vdd) for temperature in (COLD_C, HOT_C)}
    i_ref = model_fit.channel_current(result, "ref", MIDDLE_C, vdd)
    i_ptat = model_fit.channel_current(result, "ptat", MIDDLE_C, vdd)
    f_ref = 1 / model_fit.period(result, "ref", i_ref, vdd)
    f_ptat = 1 / model_fit.period(result, "ptat", i_ptat, vdd)
    return {
        "ratio_0c": ratio[COLD_C],
        "ratio_100c": ratio[HOT_C],
        "ratio_50c": model_fit.frequency_ratio(result, MIDDLE_C, vdd),
        "ratio_min": min(ratio.values()),
        "ratio_max": max(ratio.values()),
        "iref_ppm_per_k": first_order_ppm(temperatures, currents["ref"]),
        "iptat_ppm_per_k": first_order_ppm(temperatures, currents["ptat"]),
        "gain_ratio": (f_ptat / i_ptat) / (f_ref / i_ref),
        "f_ref_mhz": f_ref * 1e-6,
        "f_ptat_mhz": f_ptat * 1e-6,
        "f_ref_min_mhz": lowest_reference_frequency(result) * 1e-6,
        # estimates from .noise
        "ref_noise_ppm": result["ref_noise_sigma"] * 1e6,
        "ptat_noise_ppm": result["ptat_noise_sigma"] * 1e6,
    }


def trim_conditions():
    """(temperature, supply, noise group) of each insertion conversion, then of each reading.

    An insertion's conversions share one group, so they hold one draw of the
    rings' flicker noise, which their mean does not average away. Each reading
    takes a group of its own.
    """
    insertions = [(temperature, TRIM_SUPPLY, group) for group, temperature in enumerate(INSERTIONS_C)
                  for _ in range(INSERTION_CONVERSIONS)]
    readings = [(temperature, supply) for supply in SUPPLIES for temperature in READINGS_C]
    return insertions + [(temperature, supply, len(INSERTIONS_C) + index)
                         for index, (temperature, supply) in enumerate(readings)]


def inaccuracy(rows, folder, readings_file=None):
    """Worst errors after the two-point trim: full formula, linear only, and at 1.2 V alone."""
    count = len(INSERTIONS_C) * INSERTION_CONVERSIONS
    insertions, readings = rows[:count], rows[count:]
    tester = os.path.join(folder, "tester.txt")
    with open(tester, "w") as handle:
        handle.write("# temperature_c code\n")
        for temperature, _, code, _, _ in insertions:
            handle.write(f"{temperature:g} {int(code)}\n")
    try:
        trim_values = dahrin_trim.fit(tester)
    except dahrin_trim.TrimError as error:
        raise MeasureError(str(error)) from error
    codes = np.array([row[2] for row in readings])
    truth = np.array([row[0] for row in readings])
    supplies = np.array([row[1] for row in readings])
    full = dahrin_trim.to_temperature(trim_values, codes) - truth
    linear = dahrin_trim.to_temperature_linear(trim_values, codes) - truth
    nominal = np.abs(supplies - TRIM_SUPPLY) < 1e-6

    # keep the readings for the datasheet's curves
    with open(os.path.join(folder, readings_file or READINGS_FILE), "w") as handle:
        handle.write("temperature_c supply_v code temperature_read_c error_c error_linear_c\n")
        for values in zip(truth, supplies, codes, full + truth, full, linear):
            handle.write(f"{values[0]:g} {values[1]:g} {int(values[2])} {values[3]:.4f} {values[4]:.4f} {values[5]:.4f}\n")
    # fit the second-order term that this sample alone would take at 1.2 V
    linear_c = linear[nominal] + truth[nominal]
    bow = (linear_c - 25.0) * (linear_c - 85.0)
    return {
        "inaccuracy_c": float(np.max(np.abs(full))),
        "inaccuracy_linear_c": float(np.max(np.abs(linear))),
        "inaccuracy_nominal_c": float(np.max(np.abs(full[nominal]))),
        "k_fit_per_c": float(np.dot(-linear[nominal], bow) / np.dot(bow, bow)),
    }


def measure(folder, vdd, temperature, seed):
    result = parameters(folder, vdd, temperature, seed)
    return result, figures(folder, result, vdd)


def main():
    try:
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        deck = write_deck(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd, temperature)
        print(f"trim: seed {seed}, temperature sweeps, {len(LEVELS) + len(SUPPLIES) - 1} ring runs a ring, "
              "noise and wake in one run", file=sys.stderr)
        run_ngspice(folder, deck)
        print("trim: fitting the model to the block runs", file=sys.stderr)
        result, values = measure(folder, vdd, temperature, seed)
        print(f"trim: ring noise estimated from .noise with the local bias diodes' gm / I, "
              f"{values['ref_noise_ppm']:.0f} ppm REF and {values['ptat_noise_ppm']:.0f} ppm PTAT rms a conversion",
              file=sys.stderr)
        path = os.path.join(folder, "model.params")
        model_fit.write_parameters(path, result, f"Dahrin model parameters, written by benches/trim.py at "
                                   f"{os.environ.get('SIGNOFF_CORNER', 'a corner')}, seed {seed}")
        print("trim: running the model through the insertions and readings", file=sys.stderr)
        binary = model_fit.compile_runner(folder)
        rows = model_fit.run_model(binary, folder, path, trim_conditions(), seed)
        values.update(inaccuracy(rows, folder))

        # split off the noise with a quiet copy of the model
        quiet = os.path.join(folder, "model_quiet.params")
        model_fit.write_parameters(quiet, dict(result, ref_noise_sigma=0.0, ptat_noise_sigma=0.0),
                                   "Dahrin model parameters without noise, written by benches/trim.py")
        rows = model_fit.run_model(binary, folder, quiet, trim_conditions(), seed, name="conditions_quiet.txt")
        quiet_values = inaccuracy(rows, folder, READINGS_QUIET_FILE)
        values["inaccuracy_quiet_c"] = quiet_values["inaccuracy_c"]
        values["k_fit_per_c"] = quiet_values["k_fit_per_c"]
    except (MeasureError, model_fit.FitError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_time_s"] = cpu.ru_utime + cpu.ru_stime
    return ringmeter.report("trim", values)


if __name__ == "__main__":
    sys.exit(main())
