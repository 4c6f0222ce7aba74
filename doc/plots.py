"""Datasheet curves of Dahrin"""

import argparse
import glob
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_FOLDER = os.path.join(ROOT, "build", "signoff", "dahrin")
PLOT_FOLDER = os.path.join(ROOT, "doc", "plots")

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}

# Trim readings
READINGS_FILE = "trim_readings.txt"
READINGS_HEADER = ("temperature_c", "supply_v", "code", "temperature_read_c", "error_c", "error_linear_c")
READINGS_C = tuple(float(value) for value in range(0, 101, 5))
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL_V = 1.2
LIMIT_C = 2.5

# The readings are written to four decimals, so the read temperature and the
# error may disagree by a few 1e-4 °C.
ROUNDING_C = 1e-3

# Whole-circuit record of the power bench
POWER_BENCH = "power"
POWER_CORNER = "tt"
TOP_FILE = "top.txt"
TOP_HEADER = ("time", "v(en)", "v(done)", "v(window)", "v(clk_ref)", "v(clk_ptat)", "i(vanalog)") + tuple(
    f"v(code{bit})" for bit in range(12))
BIN_S = 100e-9
MINIMUM_SWING_V = 0.5

# Pictures
SIZE_IN = (5.0, 3.2)
DPI = 100
MAX_BYTES = 80_000
PALETTE = 128


class PlotError(Exception):
    pass


def report(text):
    print(f"plots: {text}", flush=True)


def run_point(relative):
    """Corner and mismatch sample of a run, from its path inside the run folder.

    signoff names a run's folder after its point, such as tt_sample_3, or tt
    for a run without mismatch, which is sample 0 here.
    """
    parts = os.path.normpath(relative).split(os.sep)[:-1]
    matches = [(part, corner) for part in parts for corner in CORNERS if part == corner or part.startswith(corner + "_")]
    if len(matches) != 1:
        raise PlotError(f"{relative}: {len(matches)} path components name a corner, expected one")
    part, corner = matches[0]
    words = part.split("_")
    samples = [words[index + 1] for index, word in enumerate(words[:-1]) if word == "sample"]
    if not samples:
        return corner, 0
    if len(samples) != 1 or not samples[0].isdigit():
        raise PlotError(f"{relative}: no single sample number in {part}")
    return corner, int(samples[0])


def runs_of(folder, name):
    """Relative paths of each file of one name under a run folder, faulted copies left out."""
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run folder")
    found = []
    for path in sorted(glob.glob(os.path.join(folder, "**", name), recursive=True)):
        relative = os.path.relpath(path, folder)
        if relative.split(os.sep)[0] == "faults":
            report(f"left out {relative}, a run on a faulted copy")
            continue
        found.append(relative)
    return found


def read_readings(path):
    """Rows of one trim_readings.txt, with every temperature at every supply once."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or tuple(lines[0].split()) != READINGS_HEADER:
        raise PlotError(f"{path}: the first line is not '{' '.join(READINGS_HEADER)}'")

    # parse each row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(READINGS_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(READINGS_HEADER)}")
        try:
            int(fields[2])
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not six numbers with an integer code: {line.strip()}") from None
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}:{number}: a value is not finite")
        if abs(values[3] - values[0] - values[4]) > ROUNDING_C:
            raise PlotError(f"{path}:{number}: error_c is not temperature_read_c less temperature_c")
        rows.append(values)

    # check the conditions
    wanted = sorted((temperature, supply) for temperature in READINGS_C for supply in SUPPLIES)
    found = sorted((round(row[0], 3), round(row[1], 3)) for row in rows)
    if found != wanted:
        missing = sorted(set(wanted) - set(found))
        extra = [key for key in set(found) if found.count(key) > 1 or key not in wanted]
        raise PlotError(f"{path}: the rows do not hold each temperature from 0 to 100 °C in 5 °C steps at "
                        f"1.08, 1.2 and 1.32 V once ({len(missing)} missing, {len(extra)} extra or repeated)")
    return np.array(rows)


def load_readings(folder, corners=CORNERS):
    """Readings of every corner and sample of the trim bench, keyed by (corner, sample)."""
    readings = {}
    for relative in runs_of(folder, READINGS_FILE):
        corner, sample = run_point(relative)
        if corner not in corners:
            report(f"left out {relative}, at corner {corner}")
            continue
        if (corner, sample) in readings:
            raise PlotError(f"{relative}: a second run of {corner}, sample {sample}")
        report(f"read {relative}: {corner}, sample {sample}")
        readings[corner, sample] = read_readings(os.path.join(folder, relative))
    if not readings:
        raise PlotError(f"{folder}: no {READINGS_FILE} in any run folder; run the trim bench first")
    missing = [corner for corner in corners if not any(key[0] == corner for key in readings)]
    if missing:
        raise PlotError(f"{folder}: no {READINGS_FILE} at {', '.join(missing)}")
    for corner in corners:
        samples = sorted(sample for key, sample in readings if key == corner)
        report(f"{corner}: {len(samples)} runs, samples {', '.join(str(sample) for sample in samples)}")
    return readings


def code_curves(readings, supply=NOMINAL_V):
    """CODE against temperature of each run at one supply, by corner."""
    curves = {}
    for (corner, sample), table in sorted(readings.items()):
        rows = table[np.abs(table[:, 1] - supply) < 1e-6]
        rows = rows[np.argsort(rows[:, 0])]
        curves.setdefault(corner, []).append((sample, rows[:, 0], rows[:, 2]))
    return curves


def find_top(folder, corner=POWER_CORNER):
    """The whole-circuit record of the power bench at one corner."""
    found = []
    for relative in runs_of(folder, TOP_FILE):
        parts = os.path.normpath(relative).split(os.sep)
        if len(parts) >= 3 and parts[-3] == POWER_BENCH and run_point(relative)[0] == corner:
            found.append(relative)
    if len(found) != 1:
        raise PlotError(f"{folder}: {len(found)} {TOP_FILE} files of the {POWER_BENCH} bench at {corner}, expected one"
                        + (f" ({', '.join(found)})" if found else "; run the power bench first"))
    report(f"read {found[0]}")
    return os.path.join(folder, found[0])


def read_top(path):
    """Columns of the power bench's wrdata record, up to i(vanalog)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        header = tuple(handle.readline().split())
    if header != TOP_HEADER:
        raise PlotError(f"{path}: the header is not '{' '.join(TOP_HEADER)}'")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(TOP_HEADER):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} values, expected {len(TOP_HEADER)} values a row")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise PlotError(f"{path}: the time does not increase")
    return {name: data[:, index] for index, name in enumerate(TOP_HEADER[:7])}


def crossing(time, value, level, rising, after=-np.inf):
    """Interpolated time of the first crossing of a level after a moment, or None."""
    before, following = value[:-1], value[1:]
    if rising:
        hits = (before < level) & (following >= level)
    else:
        hits = (before > level) & (following <= level)
    hits &= time[1:] > after
    indices = np.flatnonzero(hits)
    if indices.size == 0:
        return None
    index = indices[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def charge(time, value):
    """Running trapezoidal integral of a record."""
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))


def bin_average(time, value, width=BIN_S):
    """Centres and time-weighted means of a record over whole bins from its start.

    The steps of a ring record are uneven, so each bin takes the integral of
    the record and not the mean of its points.
    """
    count = int(np.floor((time[-1] - time[0]) / width + 1e-9))
    if count < 1:
        raise PlotError(f"the record is shorter than one {width * 1e9:g} ns bin")
    edges = time[0] + width * np.arange(count + 1)
    totals = np.interp(edges, time, charge(time, value))
    return (edges[:-1] + edges[1:]) / 2, np.diff(totals) / width


def mean_between(time, value, start, stop):
    totals = np.interp([start, stop], time, charge(time, value))
    return float((totals[1] - totals[0]) / (stop - start))


def conversion_current(top, width=BIN_S):
    """Binned analog supply current in A, its mean from EN rising to DONE, and the three edges."""
    time, enable, done = top["time"], top["v(en)"], top["v(done)"]
    current = -top["i(vanalog)"]
    if np.ptp(enable) < MINIMUM_SWING_V:
        raise PlotError(f"EN swings by {np.ptp(enable):.3g} V, so it never switches")

    # find the edges
    level = 0.5 * np.max(enable)
    en_rise = crossing(time, enable, level, rising=True)
    if en_rise is None:
        raise PlotError("EN never rises")
    done_rise = crossing(time, done, level, rising=True, after=en_rise)
    if done_rise is None:
        raise PlotError("DONE never rises after EN")
    en_fall = crossing(time, enable, level, rising=False, after=en_rise)
    if en_fall is None:
        raise PlotError("EN never falls after it rises; the record ends before the power-down")
    if en_fall < done_rise:
        raise PlotError(f"EN falls at {en_fall * 1e6:.3f} µs, before DONE at {done_rise * 1e6:.3f} µs")

    # average over bins and over the conversion
    centres, averages = bin_average(time, current, width)
    mean = mean_between(time, current, en_rise, done_rise)
    if not mean > 0:
        raise PlotError(f"the analog supply delivers {mean * 1e6:.4g} µA from EN to DONE, so i(vanalog) has the wrong sign")
    return {"time": centres, "current": averages, "mean": mean,
            "en_rise": en_rise, "done": done_rise, "en_fall": en_fall}


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed; install it with 'python3 -m pip install matplotlib'") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def figure(plt, panels=1):
    return plt.subplots(1, panels, figsize=SIZE_IN, dpi=DPI, layout="constrained", squeeze=False)


def save(plt, fig, path):
    # Save through a palette of 128 colours, since sixty antialiased lines
    # made an RGBA file of near 100 kB.
    from PIL import Image, PngImagePlugin
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB").quantize(colors=PALETTE)
    plt.close(fig)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py")
    image.save(path, optimize=True, pnginfo=info)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    report(f"wrote {path} ({size // 1000} kB)")


def plot_codes(readings, path):
    plt = pyplot()
    fig, axes = figure(plt)
    axis = axes[0][0]
    curves_by_corner = code_curves(readings)
    for corner in [corner for corner in CORNERS if corner in curves_by_corner]:
        curves = curves_by_corner[corner]
        for index, (_, temperatures, codes) in enumerate(curves):
            label = f"{corner}, {len(curves)} samples" if index == 0 else None
            axis.plot(temperatures, codes, color=COLOURS[corner], linewidth=0.6, label=label)
    axis.set_xlim(0, 100)
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("CODE (LSB)")
    axis.set_title(f"CODE against temperature at {NOMINAL_V:g} V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="small")
    save(plt, fig, path)


def plot_errors(readings, path):
    plt = pyplot()
    fig, axes = figure(plt, panels=2)
    panels = ((axes[0][0], 4, "Full formula"), (axes[0][1], 5, "Linear formula only"))

    # draw each run at each supply
    for axis, column, title in panels:
        shown = set()
        for (corner, _), table in sorted(readings.items(), key=lambda item: CORNERS.index(item[0][0])):
            for supply in SUPPLIES:
                rows = table[np.abs(table[:, 1] - supply) < 1e-6]
                rows = rows[np.argsort(rows[:, 0])]
                label = corner if corner not in shown else None
                shown.add(corner)
                axis.plot(rows[:, 0], rows[:, column], color=COLOURS[corner], linewidth=0.5, alpha=0.6, label=label)
        for limit in (-LIMIT_C, LIMIT_C):
            label = f"±{LIMIT_C:g} °C limit" if limit > 0 else None
            axis.axhline(limit, color="black", linestyle="--", linewidth=0.8, label=label)
        axis.set_xlim(0, 100)
        axis.set_xlabel("Temperature (°C)")
        axis.set_title(title, fontsize="medium")
        axis.grid(alpha=0.3)

    # share the scale of the wider panel
    low = min(min(axis.get_ylim()[0] for axis, _, _ in panels), -1.2 * LIMIT_C)
    high = max(max(axis.get_ylim()[1] for axis, _, _ in panels), 1.2 * LIMIT_C)
    for axis, _, _ in panels:
        axis.set_ylim(low, high)
    axes[0][0].set_ylabel("Error (°C)")
    axes[0][0].legend(fontsize="x-small", loc="lower left")
    fig.suptitle("Error after the two-point trim at every supply", fontsize="medium")
    save(plt, fig, path)


def plot_current(current, path):
    plt = pyplot()
    fig, axes = figure(plt)
    axis = axes[0][0]
    axis.plot(current["time"] * 1e6, current["current"] * 1e6, color="tab:blue", linewidth=0.8,
              label=f"{BIN_S * 1e9:g} ns mean")
    axis.plot([current["en_rise"] * 1e6, current["done"] * 1e6], [current["mean"] * 1e6] * 2, color="black",
              linestyle="--", linewidth=1.0, label=f"EN to DONE mean, {current['mean'] * 1e6:.2f} µA")

    # mark the edges
    for name in ("en_rise", "done", "en_fall"):
        axis.axvline(current[name] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    for name, text, side in (("en_rise", "EN rises", "left"), ("done", "DONE", "right"), ("en_fall", "EN falls", "left")):
        axis.text(current[name] * 1e6, 0.08, text, transform=axis.get_xaxis_transform(), fontsize="x-small",
                  va="bottom", ha=side, rotation=90)

    axis.set_xlabel("Time (µs)")
    axis.set_ylabel("Analog supply current (µA)")
    axis.set_title(f"Analog supply current over one conversion, {POWER_CORNER}")
    axis.grid(alpha=0.3)
    axis.legend(fontsize="x-small", loc="lower center")
    save(plt, fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default=RUN_FOLDER, help="output folder of signoff run or signoff sim")
    parser.add_argument("--out", default=PLOT_FOLDER, help="folder for the pictures")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners that must be there, with commas")
    args = parser.parse_args(argv)
    try:
        corners = tuple(args.corners.split(","))
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise PlotError(f"unknown corners {', '.join(unknown)}")
        pyplot()

        # read every input before drawing
        report(f"run folder {args.run}")
        readings = load_readings(args.run, corners)
        current = conversion_current(read_top(find_top(args.run)))
        report(f"EN rises at {current['en_rise'] * 1e6:.3f} µs, DONE at {current['done'] * 1e6:.3f} µs, "
               f"EN falls at {current['en_fall'] * 1e6:.3f} µs, mean {current['mean'] * 1e6:.3f} µA")

        # draw
        os.makedirs(args.out, exist_ok=True)
        plot_codes(readings, os.path.join(args.out, "code_vs_temperature.png"))
        plot_errors(readings, os.path.join(args.out, "trim_error.png"))
        plot_current(current, os.path.join(args.out, "supply_current.png"))
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
