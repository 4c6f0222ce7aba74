"""Ring period linearity figures"""

import argparse
import math
import os
import sys

from ringmeter import MeasureError, column, crossings, load_wrdata, report

UNIT_CURRENT = 0.51e-6
SUPPLIES = ("1.08", "1.32")
SCALES = ("1.00", "1.03", "1.94")
SKIP = 1e-6
MINIMUM_PERIODS = 100


def run_name(supply, scale):
    return f"ring_linearity_{supply}_{scale}.txt"


def ring_start(time, value, threshold):
    """First crossing of threshold in either direction."""
    rising = crossings(time, value, threshold)
    falling = crossings(time, value, threshold, rising=False)
    if not rising and not falling:
        raise MeasureError(f"no crossing of {threshold:.3g} V, the ring did not start")
    return min(rising[:1] + falling[:1])


def mean_period(time, value, threshold, start, minimum=MINIMUM_PERIODS):
    """Mean period of the rising crossings after start, and the periods it spans."""
    edges = [edge for edge in crossings(time, value, threshold) if edge >= start]
    periods = len(edges) - 1
    if periods < minimum:
        raise MeasureError(f"{max(periods, 0)} periods after {start:.3g} s, at least {minimum} needed")
    return (edges[-1] - edges[0]) / periods, periods


def half_drift(time, value, threshold, start):
    """Relative change of the mean period from the first to the second half of the edges."""
    edges = [edge for edge in crossings(time, value, threshold) if edge >= start]
    middle = len(edges) // 2
    first = (edges[middle] - edges[0]) / middle
    second = (edges[-1] - edges[middle]) / (len(edges) - 1 - middle)
    return second / first - 1


def measure_run(path, supply):
    data = load_wrdata(path)
    time = column(data, "time")
    out = column(data, "v(out)")
    if not all(math.isfinite(sample) for sample in time + out):
        raise MeasureError(f"{path}: values that are not finite")
    threshold = 0.5 * supply
    start = ring_start(time, out, threshold) + SKIP
    period, count = mean_period(time, out, threshold, start)
    drift = half_drift(time, out, threshold, start)
    return period, count, drift


def fit_inverse(currents, periods):
    """Least-squares a and b of T = a / I + b."""
    if len(currents) != len(periods) or len(currents) < 2:
        raise MeasureError("the fit needs at least two currents, each with one period")
    inverse = [1.0 / current for current in currents]
    count = len(inverse)
    mean_x = sum(inverse) / count
    mean_y = sum(periods) / count
    spread = sum((x - mean_x) ** 2 for x in inverse)
    if spread <= 0:
        raise MeasureError("the fit needs unequal currents")
    a = sum((x - mean_x) * (y - mean_y) for x, y in zip(inverse, periods)) / spread
    return a, mean_y - a * mean_x


def b_share(currents, periods):
    """Part of the period at the first current that does not scale with 1 / I, in percent."""
    a, b = fit_inverse(currents, periods)
    return 100.0 * b / periods[0]


def ratio_change(low, high, index):
    """Change of T(I0) / T(r I0) from the low to the high supply, in percent."""
    return 100.0 * ((high[0] / high[index]) / (low[0] / low[index]) - 1.0)


def worst(values):
    """Value of largest magnitude, with its sign."""
    return max(values, key=abs)


def figures(periods):
    """Figures from periods[supply][k], the period at SCALES[k] I0."""
    currents = [UNIT_CURRENT * float(scale) for scale in SCALES]
    low, high = (periods[supply] for supply in SUPPLIES)
    share_low = b_share(currents, low)
    share_high = b_share(currents, high)
    change_103 = ratio_change(low, high, SCALES.index("1.03"))
    change_194 = ratio_change(low, high, SCALES.index("1.94"))
    return {
        "b_share_percent": worst([share_low, share_high]),
        "b_share_low_percent": share_low,
        "b_share_high_percent": share_high,
        "ratio_change_percent": worst([change_103, change_194]),
        "ratio_change_103_percent": change_103,
        "ratio_change_194_percent": change_194,
        "f_low_mhz": 1e-6 / low[0],
        "f_high_mhz": 1e-6 / high[0],
    }


def measure(folder):
    periods, drifts = {}, []
    for supply in SUPPLIES:
        periods[supply] = []
        for scale in SCALES:
            path = os.path.join(folder, run_name(supply, scale))
            period, count, drift = measure_run(path, float(supply))
            print(f"ring_linearity: {supply} V, {scale} I0: {period * 1e9:.6f} ns over {count} periods, "
                  f"halves {drift * 1e6:+.1f} ppm apart", file=sys.stderr)
            periods[supply].append(period)
            drifts.append(drift)
    result = figures(periods)
    result["period_drift_ppm"] = 1e6 * worst(drifts)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Ring period against channel current and supply")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments)
    try:
        result = measure(options.folder)
    except MeasureError as error:
        print(f"ring_linearity: {error}", file=sys.stderr)
        return 1
    return report("ring_linearity", result)


if __name__ == "__main__":
    sys.exit(main())
