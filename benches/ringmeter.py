"""Ring clock figures"""

import argparse
import math
import os
import sys

CODE_BITS = 12
WINDOW_PERIODS = 1024

# Average f_REF over counts 112 to 144 for its value where the window opens at 128.
# A single simulated period scatters by about 0.05 % at typical, mostly as edge-time
# error that does not accumulate, so a mean over 32 periods scatters by about 25 ppm,
# while a settling tail of microseconds hardly bends over their 1.3 us. The settled
# value is the mean over counts 224 to 288, about 4 us later at typical: a later span
# would lengthen every wake-up run by its whole time, and the run's cost is its edges.
OPENING_COUNTS = (112, 144)
SETTLED_COUNTS = (224, 288)

# Skip the edges of DONE and EN before averaging the held currents
HOLD_SKIP = 0.5e-6
OFF_SKIP = 1e-6


class MeasureError(Exception):
    pass


def load_wrdata(path, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise MeasureError(f"{path}: no wrdata header starting with {scale}")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns[scale]) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return columns


def column(data, name):
    for key in data:
        if key.lower() == name.lower():
            return data[key]
    raise MeasureError(f"no vector {name} among {', '.join(data)}")


def crossings(time, value, threshold, rising=True):
    """Interpolated times at which value crosses threshold in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            fraction = (threshold - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def midpoint(value):
    return 0.5 * (max(value) + min(value))


def first_crossing(time, value, threshold, rising=True, after=0.0):
    for moment in crossings(time, value, threshold, rising):
        if moment >= after:
            return moment
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {threshold:.3g} after {after:.3g} s")


def mean_frequency(edges, start, stop, skip=0):
    """Mean frequency of the edges that lie between start and stop."""
    inside = [edge for edge in edges if start <= edge <= stop][skip:]
    if len(inside) < 3:
        raise MeasureError(f"{len(inside)} edges between {start:.3g} and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start:.3g} to {stop:.3g} s lies outside the record")
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        at_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    return area / (stop - start)


def settle_time(edges, start, tolerance=0.01, tail=0.2, gate=16):
    """Time from start until the gated frequency stays within tolerance of the settled one.

    Each gate spans `gate` periods and is judged at its last edge. A single period
    carries an edge-time error that does not accumulate, up to 1 % at fast, so the
    band is held on the mean over a gate. The settled frequency is the mean over the
    last share `tail` of the record.
    """
    if len(edges) < 4 * gate:
        raise MeasureError(f"only {len(edges)} edges, too few to judge settling")
    gates = [gate / (edges[index + gate] - edges[index]) for index in range(len(edges) - gate)]
    count = max(3, int((len(edges) - 1) * tail))
    settled = count / (edges[-1] - edges[-1 - count])
    last_outside = None
    for index, frequency in enumerate(gates):
        if abs(frequency - settled) > tolerance * settled:
            last_outside = index
    if last_outside is not None and last_outside >= len(gates) - count:
        raise MeasureError("still outside the band in the settled part of the record")
    settled_at = edges[gate] if last_outside is None else edges[last_outside + gate + 1]
    return settled_at - start


def count_frequency(counted, first, last):
    """Mean frequency from count first to count last, the first edge being count 1."""
    if last > len(counted):
        raise MeasureError(f"the record ends at count {len(counted)}, before count {last}")
    return (last - first) / (counted[last - 1] - counted[first - 1])


def settle_error(edges, start):
    """Error of f_REF around the window's opening against its settled value, in percent.

    Counts are the rising edges after start. The error is positive when REF runs
    fast as the window opens.
    """
    counted = [edge for edge in edges if edge > start]
    opening = count_frequency(counted, *OPENING_COUNTS)
    settled = count_frequency(counted, *SETTLED_COUNTS)
    return 100.0 * (opening / settled - 1.0)


def decode(bits, threshold):
    return sum(1 << index for index, level in enumerate(bits) if level > threshold)


def wakeup(folder):
    data = load_wrdata(os.path.join(folder, "wakeup.txt"))
    time = column(data, "time")
    enable = column(data, "v(en)")
    clocks = {name: column(data, name) for name in ("v(clk_ref)", "v(clk_ptat)")}
    if not all(math.isfinite(sample) for values in [time, enable, *clocks.values()] for sample in values):
        raise MeasureError("wakeup.txt holds values that are not finite")
    start = first_crossing(time, enable, midpoint(enable))

    # take the slower ring's settling
    worst = 0.0
    edges = {}
    for name, clock in clocks.items():
        edges[name] = crossings(time, clock, midpoint(clock))
        worst = max(worst, settle_time(edges[name], start))

    return {
        "t_settle_us": worst * 1e6,
        "settle_error_percent": settle_error(edges["v(clk_ref)"], start),
    }


def ratio(folder, name, settle):
    data = load_wrdata(os.path.join(folder, name))
    time = column(data, "time")
    enable = column(data, "v(en)")
    start = first_crossing(time, enable, midpoint(enable)) + settle
    frequencies = []
    for vector in ("v(clk_ref)", "v(clk_ptat)"):
        clock = column(data, vector)
        edges = crossings(time, clock, midpoint(clock))
        frequencies.append(mean_frequency(edges, start, time[-1]))
    return frequencies[1] / frequencies[0]


def slope(folder, settle):
    cold = ratio(folder, "slope_t0.txt", settle)
    hot = ratio(folder, "slope_t100.txt", settle)
    return {
        "lsb_per_c": WINDOW_PERIODS * (hot - cold) / 100.0,
        "code_0c": WINDOW_PERIODS * cold,
        "code_100c": WINDOW_PERIODS * hot,
    }


def supply(folder, settle):
    low = ratio(folder, "supply_low.txt", settle)
    high = ratio(folder, "supply_high.txt", settle)
    cold = ratio(folder, "supply_cold.txt", settle)
    warm = ratio(folder, "supply_warm.txt", settle)
    local = WINDOW_PERIODS * (warm - cold) / 20.0
    if local <= 0:
        raise MeasureError(f"local code slope {local:.3g} LSB/C is not positive")
    return {
        "code_shift_c": abs(WINDOW_PERIODS * (high - low)) / local,
        "local_slope_lsb_per_c": local,
    }


def top(folder):
    """Conversion figures, and the currents held after DONE and after EN falls.

    CODE is read 0.1 us before EN falls, since EN low clears it.
    """
    data = load_wrdata(os.path.join(folder, "top.txt"))
    time = column(data, "time")
    enable = column(data, "v(en)")
    level = midpoint(enable)
    start = first_crossing(time, enable, level)
    done = first_crossing(time, column(data, "v(done)"), level, after=start)
    fall = first_crossing(time, enable, level, rising=False, after=done)
    if fall - done < HOLD_SKIP + 0.5e-6 or time[-1] - fall < OFF_SKIP + 0.5e-6:
        raise MeasureError("the record holds too little after DONE or after EN falls")
    window = column(data, "v(window)")
    opened = first_crossing(time, window, level, after=start)
    closed = first_crossing(time, window, level, rising=False, after=opened)
    reference = column(data, "v(clk_ref)")
    ptat = column(data, "v(clk_ptat)")
    f_ref = mean_frequency(crossings(time, reference, level), opened, closed)
    f_ptat = mean_frequency(crossings(time, ptat, level), opened, closed, skip=2)
    held = max(index for index, moment in enumerate(time) if moment <= fall - 0.1e-6)
    code = decode([column(data, f"v(code{index})")[held] for index in range(CODE_BITS)], level)
    expected = WINDOW_PERIODS * f_ptat / f_ref
    analog = column(data, "i(vanalog)")
    return {
        "t_done_us": (done - start) * 1e6,
        "code_error_lsb": abs(code - expected),
        "code": code,
        "code_expected": expected,
        "f_ref_mhz": f_ref * 1e-6,
        "f_ptat_mhz": f_ptat * 1e-6,
        "i_analog_ua": -mean_between(time, analog, start, done) * 1e6,
        "i_done_ua": -mean_between(time, analog, done + HOLD_SKIP, fall) * 1e6,
        "i_off_ua": -mean_between(time, analog, fall + OFF_SKIP, time[-1]) * 1e6,
    }


def report(tool, figures):
    """Print the figures as name = value, or none of them if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Ring clock figures from ngspice wrdata files")
    parser.add_argument("bench", choices=["wakeup", "slope", "supply", "top"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--settle-us", type=float, default=6.0)
    options = parser.parse_args(arguments)
    settle = options.settle_us * 1e-6
    try:
        if options.bench == "wakeup":
            figures = wakeup(options.folder)
        elif options.bench == "slope":
            figures = slope(options.folder, settle)
        elif options.bench == "supply":
            figures = supply(options.folder, settle)
        else:
            figures = top(options.folder)
    except MeasureError as error:
        print(f"ringmeter: {options.bench}: {error}", file=sys.stderr)
        return 1
    return report("ringmeter", figures)


if __name__ == "__main__":
    sys.exit(main())
