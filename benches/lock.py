"""Simple-ratio lock of the two rings"""

import argparse
import concurrent.futures
import itertools
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from fractions import Fraction

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402
import ringmeter  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ANALOG_PORTS = ["VDD", "VSS", "ANALOG_EN", "WINDOW", "CLK_REF", "CLK_PTAT"]
FREE_ANALOG = "dahrin_analog_free"

TEMPERATURE_COLD = 0.0
TEMPERATURE_HOT = 100.0
MAX_ORDER = 11
TARGET_OFFSET = 100e-6
OFFSET_TOLERANCE = 20e-6
ESTIMATES = 4
PHASES = 6

# The rings start from an operating point with the core on and both rings held,
# so only the rings' local bias settles after their enables rise.
ENABLE_AT = 0.1e-6

# Hold the step to 0.1 ns, since at 2 ns the ring period came out 1% short and
# scattered by 0.15% from cycle to cycle. At 0.1 ns the edges scatter by about
# 1 ps, but a ring alone still ran 26 ppm faster than beside another running ring
# on the same time grid, so the free rings run as two uncoupled copies in one deck.
MAX_STEP = 0.1e-9

# Start the coupled phases beside an estimate once a measured free ratio lies
# within 5000 ppm of the target, since the estimate then usually lands inside
# the tolerance. In the whole CI run of 4ecd2f9 every corner's second estimate,
# taken from a first one 2100 to 4100 ppm off, hit it. A missed estimate drops
# its phases, which costs their CPU time once.
SPECULATE_PPM = 5000.0

SURVEY = {"settle": 1.5e-6, "window": 0.6e-6, "lead_in_ppm": 300.0}
MEASURE = {"settle": 2.0e-6, "window": 1.0e-6, "lead_in_ppm": 100.0}


def progress(message):
    print(f"lock: {message}", file=sys.stderr, flush=True)


# Ratio choice

def simple_ratios(max_order=MAX_ORDER):
    """Every p/q in lowest terms with p + q at most max_order, except 1 and 2."""
    found = set()
    for order in range(2, max_order + 1):
        for q in range(1, order):
            ratio = Fraction(order - q, q)
            if ratio.numerator + ratio.denominator == order and ratio not in (1, 2):
                found.add(ratio)
    return sorted(found, key=lambda ratio: (ratio.numerator + ratio.denominator, ratio.denominator))


def crossed_ratios(ratio_cold, ratio_hot, max_order=MAX_ORDER):
    """Simple ratios strictly between the two end ratios, lowest order first."""
    for value in (ratio_cold, ratio_hot):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"free ratio {value!r} is not a positive number")
    low, high = sorted((ratio_cold, ratio_hot))
    return [ratio for ratio in simple_ratios(max_order) if low < ratio < high]


# Temperature search

def offset(free, simple):
    return free / float(simple) - 1.0


def next_temperature(points, target, low=TEMPERATURE_COLD, high=TEMPERATURE_HOT):
    """Secant through the two measured points whose ratios lie nearest the target,
    or a parabola through the three nearest once three are measured."""
    nearest = []
    for point in sorted(points, key=lambda point: abs(point[1] - target)):
        if all(point[0] != taken[0] for taken in nearest):
            nearest.append(point)
    if len(nearest) < 2:
        raise MeasureError("two free ratios at different temperatures are needed to interpolate")
    if nearest[0][1] == nearest[1][1]:
        raise MeasureError("the free ratio does not change with temperature")
    slope = (nearest[1][1] - nearest[0][1]) / (nearest[1][0] - nearest[0][0])
    estimate = nearest[0][0] + (target - nearest[0][1]) / slope

    # take the parabola's root nearest the secant's
    if len(nearest) >= 3:
        temperatures, ratios = zip(*nearest[:3])
        coefficients = numpy.polyfit(temperatures, ratios, 2) - numpy.array([0.0, 0.0, target])
        roots = [root.real for root in numpy.roots(coefficients) if abs(root.imag) < 1e-9]
        if roots:
            estimate = min(roots, key=lambda root: abs(root - estimate))
    return min(high, max(low, estimate))


def pull_toward(free, coupled, simple):
    """How far coupling moves the ratio toward p/q, in ppm of p/q."""
    simple = float(simple)
    if free == simple:
        raise MeasureError("the free ratio sits on the simple ratio, so no pull can be read")
    return 1e6 * (free - coupled) / simple * math.copysign(1.0, free - simple)


def pull_figures(free, coupled, simple):
    """Offset from p/q, and the pull toward it over one turn of the rings' relative phase.

    The coupled runs start the PTAT ring at evenly spaced phases. Over a run the
    phase hardly moves, so each run sees the pull at its own phase, and the pull
    over the turn is their trigonometric interpolation. The pair locks once the
    largest pull reaches the offset, and the free ratios that lock span the range
    of the pull.
    """
    count = len(coupled)
    if count < 3:
        raise MeasureError(f"{count} coupled runs, at least 3 phases are needed")
    pulls = numpy.array([pull_toward(free, ratio, simple) for ratio in coupled])
    spectrum = numpy.fft.rfft(pulls) / count
    weights = numpy.full(len(spectrum), 2.0)
    weights[0] = 1.0
    if count % 2 == 0:
        weights[-1] = 1.0
    turn = numpy.linspace(0.0, 1.0, 64 * count, endpoint=False)
    harmonics = numpy.exp(2j * math.pi * numpy.outer(turn, numpy.arange(len(spectrum))))
    curve = numpy.real(harmonics @ (weights * spectrum))
    peak = max(curve.max(), pulls.max())
    trough = min(curve.min(), pulls.min())
    offset_ppm = 1e6 * (free - float(simple)) / float(simple)
    return {"offset_ppm": offset_ppm, "pull_mean_ppm": float(spectrum[0].real), "lock_range_ppm": peak - trough,
            "pull_ppm": peak, "pull_percent": 100.0 * peak / abs(offset_ppm)}


# Frequency measurement

def fitted_frequency(edges, start, stop):
    """Frequency from a least-squares line through the edge times in a window."""
    inside = numpy.array([edge for edge in edges if start <= edge <= stop])
    if len(inside) < 8:
        raise MeasureError(f"{len(inside)} edges between {start:.3g} and {stop:.3g} s")
    slope = numpy.polyfit(numpy.arange(len(inside)), inside, 1)[0]
    return 1.0 / slope


def ring_frequency(time, clock, threshold, timing):
    """Settled frequency of one clock, after a first look at the lead-in window."""
    start = ENABLE_AT + timing["settle"]
    stop = start + timing["window"]
    if time[-1] < stop:
        raise MeasureError(f"record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    edges = ringmeter.crossings(time, clock, threshold)
    settled = fitted_frequency(edges, start, stop)
    lead_in = fitted_frequency(edges, ENABLE_AT + 0.5 * timing["settle"], start)
    drift_ppm = 1e6 * (lead_in / settled - 1.0)
    if abs(drift_ppm) > timing["lead_in_ppm"]:
        raise MeasureError(f"still settling, the lead-in runs {drift_ppm:.0f} ppm from the window")
    return settled


def ring_frequencies(path, vectors, threshold, timing):
    data = ringmeter.load_wrdata(path)
    time = ringmeter.column(data, "time")
    return [ring_frequency(time, ringmeter.column(data, vector), threshold, timing) for vector in vectors]


def measure_ratio(path, vectors, threshold, timing):
    """f_PTAT / f_REF of a record whose vectors name the REF clock, then the PTAT clock."""
    reference, ptat = ring_frequencies(path, vectors, threshold, timing)
    return ptat / reference, reference, ptat


# Decks

def free_analog(text):
    """dahrin_analog with the REF ring's enable brought out to a port of its own."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    lines = joined.splitlines()
    header = next((index for index, line in enumerate(lines)
                   if re.match(r"\s*\.subckt\s+dahrin_analog\s", line, flags=re.IGNORECASE)), None)
    if header is None:
        raise MeasureError("no .subckt dahrin_analog")
    ports = lines[header].split()[2:]
    if [port.upper() for port in ports] != ANALOG_PORTS:
        raise MeasureError(f"dahrin_analog has ports {' '.join(ports)}, expected {' '.join(ANALOG_PORTS)}")
    end = next((index for index in range(header + 1, len(lines))
                if re.match(r"\s*\.ends", lines[index], flags=re.IGNORECASE)), None)
    if end is None:
        raise MeasureError("dahrin_analog has no .ends")

    # find the ring that shares ANALOG_EN with the core
    rings = []
    for index in range(header + 1, end):
        fields = lines[index].split()
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields and fields[0][0] in "xX" and nodes and nodes[-1].lower() == "ring_oscillator" \
                and any(node.upper() == "ANALOG_EN" for node in nodes[:-1]):
            rings.append(index)
    if len(rings) != 1:
        raise MeasureError(f"{len(rings)} ring_oscillator instances on ANALOG_EN in dahrin_analog, expected 1")

    fields = lines[rings[0]].split()
    lines[rings[0]] = " ".join("REF_ENABLE" if field.upper() == "ANALOG_EN" else field for field in fields)
    lines[header] = f".subckt {FREE_ANALOG} {' '.join(ports)} REF_ENABLE"
    lines[end] = f".ends {FREE_ANALOG}"
    return "\n".join(lines[header:end + 1]) + "\n"


def copy_lines(prefix, ref_on, ptat_on, ptat_delay=0.0):
    """One copy of the analog with its supply, enables and counter loads."""
    def enable(name, on, delay=0.0):
        start = ENABLE_AT + delay
        source = f"pwl(0 0 {start:.6g} 0 {start + 1e-9:.6g} {{vdd}})" if on else "0"
        return [
            f"v{prefix}{name} {prefix}{name}_source 0 {source}",
            f"r{prefix}{name} {prefix}{name}_source {prefix}{name}_in 1k",
            f"x{prefix}{name}_buffer {prefix}{name} {prefix}{name}_in {prefix}vdd 0 sg13g2_buf_1",
        ]

    return [
        f"* copy {prefix.rstrip('_')}: REF ring {'on' if ref_on else 'held'}, PTAT ring {'on' if ptat_on else 'held'}",
        f"v{prefix}supply {prefix}supply 0 {{vdd}}",
        f"r{prefix}supply {prefix}supply {prefix}vdd 10",
        f"v{prefix}core {prefix}core_source 0 {{vdd}}",
        f"r{prefix}core {prefix}core_source {prefix}core_in 1k",
        f"x{prefix}core_buffer {prefix}analog_en {prefix}core_in {prefix}vdd 0 sg13g2_buf_1",
        *enable("ref_enable", ref_on),
        *enable("window", ptat_on, ptat_delay),
        f"x{prefix}analog {prefix}vdd 0 {prefix}analog_en {prefix}window {prefix}clk_ref {prefix}clk_ptat "
        f"{prefix}ref_enable {FREE_ANALOG}",
        f"x{prefix}load_ref {prefix}clk_ref_load {prefix}clk_ref {prefix}vdd 0 sg13g2_buf_1",
        f"x{prefix}load_ptat {prefix}clk_ptat_load {prefix}clk_ptat {prefix}vdd 0 sg13g2_buf_1",
        "",
    ]


def deck_text(name, mode, temperature, timing, header, netlist, ptat_delay=0.0, own_core=True):
    """A free deck runs each ring alone in its own copy; a coupled deck runs both in one.

    own_core includes the project's current_core, for a netlist that does not define it.
    """
    if mode == "free":
        copies = copy_lines("ref_", True, False) + copy_lines("ptat_", False, True)
        vectors = ["v(ref_clk_ref)", "v(ptat_clk_ptat)"]
    elif mode == "coupled":
        copies = copy_lines("both_", True, True, ptat_delay)
        vectors = ["v(both_clk_ref)", "v(both_clk_ptat)"]
    else:
        raise ValueError(mode)
    stop = ENABLE_AT + timing["settle"] + timing["window"] + ptat_delay + 20e-9
    lines = [
        f"Lock bench, {mode} rings at {temperature:.4f} C, PTAT enable {ptat_delay * 1e9:.3f} ns late",
        f".include {header}",
        f".include {netlist}",
        *([".include current_core.spice"] if own_core else []),
        f".include {FREE_ANALOG}.spice",
        ".option rshunt=1e12 method=gear reltol=1e-4",
        "",
        *copies,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={temperature:.6f}",
        f"save {' '.join(vectors)}",
        f"tran 2n {stop:.6g} 0 {MAX_STEP:.3g}",
        f"wrdata {name}.txt {' '.join(vectors)}",
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), vectors


# Runs

class Bench:
    def __init__(self, folder, header, netlist, vdd, jobs):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.threshold = 0.5 * vdd
        self.jobs = jobs
        self.slots = threading.BoundedSemaphore(jobs)
        self.numbers = itertools.count(1)
        self.count = 0
        self.survey_points = []
        self.own_core = True

    def prepare(self):
        """Copy the SPICE levels above the cells into the run folder, as signoff copies the cells."""
        core = os.path.join(ROOT, "spice", "current_core.spice")
        with open(self.netlist) as handle:
            cells = handle.read()
        try:
            self.own_core = extracted.own_copy_needed(core, cells)
        except extracted.NetlistError as error:
            raise MeasureError(str(error)) from None
        if self.own_core:
            shutil.copy(core, self.folder)
        else:
            progress("the run's netlist defines current_core, so the project's copy is left out")
        with open(os.path.join(ROOT, "spice", "dahrin_analog.spice")) as handle:
            text = free_analog(handle.read())
        with open(os.path.join(self.folder, f"{FREE_ANALOG}.spice"), "w") as handle:
            handle.write(f"* dahrin_analog with the REF ring enable on a port of its own\n{text}")
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        shutil.copy(kit, os.path.join(self.folder, ".spiceinit"))

    def simulate(self, mode, temperature, timing, ptat_delay=0.0):
        """f_PTAT / f_REF of one run, and f_PTAT."""
        number = next(self.numbers)
        self.count = max(self.count, number)
        name = f"lock_{number:02d}_{mode}"
        text, vectors = deck_text(name, mode, temperature, timing, self.header, self.netlist, ptat_delay,
                                  self.own_core)
        with open(os.path.join(self.folder, f"{name}.sp"), "w") as handle:
            handle.write(text)
        settings = dict(os.environ, PDK="ihp-sg13g2")
        with self.slots, open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=settings,
                                    stdout=log, stderr=subprocess.STDOUT)
        check_log(os.path.join(self.folder, f"{name}.log"), result.returncode)
        ratio, reference, ptat = measure_ratio(os.path.join(self.folder, f"{name}.txt"), vectors,
                                               self.threshold, timing)
        progress(f"{name} at {temperature:.4f} C, f_REF {reference * 1e-6:.6f} MHz, "
                 f"f_PTAT {ptat * 1e-6:.6f} MHz, ratio {ratio:.8f}")
        return ratio, ptat

    def in_parallel(self, calls):
        """Run calls on threads; the slots hold ngspice to self.jobs processes in all."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
            futures = [pool.submit(call) for call in calls]
            return [future.result() for future in futures]

    def survey(self):
        progress(f"survey of the free ratio at {TEMPERATURE_COLD:g} and {TEMPERATURE_HOT:g} C")
        (cold, _), (hot, _) = self.in_parallel([lambda: self.simulate("free", TEMPERATURE_COLD, SURVEY),
                                                lambda: self.simulate("free", TEMPERATURE_HOT, SURVEY)])
        self.survey_points = [(TEMPERATURE_COLD, cold), (TEMPERATURE_HOT, hot)]
        return cold, hot

    def phase_delays(self, simple, ptat):
        """PTAT start delays that step the relative phase q f_PTAT t through one turn."""
        return [index / (PHASES * simple.denominator * ptat) for index in range(PHASES)]

    def coupled_calls(self, temperature, delays):
        """One call a phase; each returns its ratio and f_PTAT, or the error it met."""
        def call(delay):
            try:
                return self.simulate("coupled", temperature, MEASURE, delay)
            except MeasureError as error:
                return error
        return [lambda delay=delay: call(delay) for delay in delays]

    def lock(self, simple):
        """Free and coupled ratios 100 ppm above one simple ratio."""
        target = float(simple) * (1.0 + TARGET_OFFSET)
        points = list(self.survey_points)
        measured = []
        temperature = next_temperature(points, target)
        label = f"{simple.numerator}:{simple.denominator}"
        for attempt in range(ESTIMATES):
            near = [point for point in measured if abs(point[1] / target - 1.0) <= SPECULATE_PPM * 1e-6]
            if near:
                # start the phases now, timed from the nearest measured f_PTAT
                nearest = min(near, key=lambda point: abs(point[1] - target))
                delays = self.phase_delays(simple, nearest[2])
                progress(f"{label}, estimate {attempt + 1} of {ESTIMATES} at {temperature:.4f} C, "
                         f"with its {PHASES} phases beside it")
                results = self.in_parallel([lambda: self.simulate("free", temperature, MEASURE)]
                                           + self.coupled_calls(temperature, delays))
                (free, ptat), runs = results[0], results[1:]
            else:
                progress(f"{label}, estimate {attempt + 1} of {ESTIMATES} at {temperature:.4f} C")
                free, ptat = self.simulate("free", temperature, MEASURE)
                delays, runs = None, None
            points.append((temperature, free))
            measured.append((temperature, free, ptat))
            if abs(offset(free, simple) - TARGET_OFFSET) <= OFFSET_TOLERANCE:
                break
            if runs is not None:
                progress(f"{label}: {offset(free, simple) * 1e6:.1f} ppm at {temperature:.4f} C misses the "
                         f"tolerance, so its phases are dropped")
            temperature = next_temperature(points, target)
        else:
            raise MeasureError(f"{label}: the free ratio missed {TARGET_OFFSET * 1e6:.0f} "
                               f"+/- {OFFSET_TOLERANCE * 1e6:.0f} ppm after {ESTIMATES} runs, last "
                               f"{offset(free, simple) * 1e6:.1f} ppm at {points[-1][0]:.4f} C")

        # step the PTAT start through one turn of the relative phase q f_PTAT t
        if runs is None:
            delays = self.phase_delays(simple, ptat)
            runs = self.in_parallel(self.coupled_calls(temperature, delays))
        for run in runs:
            if isinstance(run, Exception):
                raise run
        coupled = [ratio for ratio, _ in runs]
        for delay, ratio in zip(delays, coupled):
            progress(f"{label}, PTAT start {delay * 1e9:.3f} ns late, pull {pull_toward(free, ratio, simple):.2f} ppm")
        figures = {"t_star_c": temperature, "free_ratio": free}
        figures.update(pull_figures(free, coupled, simple))
        return figures


def check_log(path, returncode):
    if returncode != 0:
        raise MeasureError(f"ngspice exited with {returncode}, see {os.path.basename(path)}")
    with open(path) as log:
        for line in log:
            if re.search(r"timestep too small|simulation\(s\) aborted|^\s*error", line, flags=re.IGNORECASE):
                raise MeasureError(f"{os.path.basename(path)}: {line.strip()}")


# Crossings table

def crossings_table(corner, rows):
    lines = ["| Corner | Ratio | T* (°C) | Offset (ppm) | Pull (ppm) | Pull (%) "
             "| Mean pull (ppm) | Lock range (ppm) |",
             "|---|---|---|---|---|---|---|---|"]
    for simple, result in rows:
        label = f"{simple.numerator}:{simple.denominator}"
        if isinstance(result, Exception):
            lines.append(f"| {corner} | {label} | failed: {result} | | | | | |")
        else:
            lines.append(f"| {corner} | {label} | {result['t_star_c']:.3f} | {result['offset_ppm']:.1f} "
                         f"| {result['pull_ppm']:.2f} | {result['pull_percent']:.1f} "
                         f"| {result['pull_mean_ppm']:.2f} | {result['lock_range_ppm']:.2f} |")
    return "\n".join(lines) + "\n"


def step_crossings(bench, crossed, path, corner):
    def attempt(simple):
        try:
            return simple, bench.lock(simple)
        except MeasureError as error:
            progress(f"{simple.numerator}:{simple.denominator} failed: {error}")
            return simple, error

    rows = bench.in_parallel([lambda simple=simple: attempt(simple) for simple in crossed])
    with open(path, "w") as handle:
        handle.write(crossings_table(corner, rows))
    progress(f"table of {len(rows)} crossings written to {path}")
    failed = [simple for simple, result in rows if isinstance(result, Exception)]
    figures = {"crossed": len(crossed)}
    if not failed:
        figures["pull_percent"] = max([result["pull_percent"] for _, result in rows], default=0.0)
    return figures, failed


# Main

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Pull of the coupled rings near the lowest-order simple ratio")
    parser.add_argument("--crossings", metavar="PATH",
                        help="step through every crossed simple ratio and write a Markdown table to PATH "
                             "({corner} is replaced by the corner's name)")
    parser.add_argument("--max-order", type=int, default=MAX_ORDER, help="largest p + q of a simple ratio")
    # Run an estimate beside three coupled phases at a time by default
    # The free run of two copies takes about as long as two phases, so the
    # estimate and the six phases end together. With all seven at once, the
    # three corners put 21 processes on 8 cores at the end of the whole CI run
    # of b59e3ca, and the estimate took 656 s against about 290 s alone.
    parser.add_argument("--jobs", type=int, default=4, choices=range(1, PHASES + 2),
                        help="ngspice processes at a time")
    options = parser.parse_args(arguments)

    bench = None
    try:
        corner = environment("SIGNOFF_CORNER")
        bench = Bench(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                      float(environment("SIGNOFF_VDD")), options.jobs)
        bench.prepare()

        # survey the free ratio
        cold, hot = bench.survey()
        figures = {"free_ratio_0c": cold, "free_ratio_100c": hot}
        for edge in (1, 2):
            if min(cold, hot) < edge < max(cold, hot):
                progress(f"warning: the free ratio crosses {edge}:1, which the ratio band must keep out")
        crossed = crossed_ratios(cold, hot, options.max_order)
        progress(f"crossed simple ratios up to order {options.max_order}: "
                 + (", ".join(f"{ratio.numerator}:{ratio.denominator}" for ratio in crossed) or "none"))

        # step every crossing
        if options.crossings:
            path = options.crossings.replace("{corner}", corner)
            stepped, failed = step_crossings(bench, crossed, path, corner)
            figures.update(stepped)
            if failed:
                raise MeasureError(f"{len(failed)} of {len(crossed)} crossings failed, see {path}")

        # measure the lowest-order crossing
        elif not crossed:
            progress("no simple ratio is crossed, so no pull is measured")
            figures.update({"crossed": 0, "pull_percent": 0.0})
        else:
            simple = crossed[0]
            figures.update({"crossed": len(crossed), "ratio_p": simple.numerator, "ratio_q": simple.denominator})
            figures.update(bench.lock(simple))
    except (MeasureError, OSError, ValueError) as error:
        progress(str(error))
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        progress(f"{bench.count if bench else 0} ngspice runs, "
                 f"{used.ru_utime + used.ru_stime:.0f} CPU seconds")

    for name, value in figures.items():
        if not math.isfinite(value):
            progress(f"{name} is not finite")
            return 1
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
