"""Model parameters from block runs"""

import math
import os
import re
import subprocess

import numpy as np

import logic

MIDDLE_C = 50.0
NOMINAL_V = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
CHANNELS = ("ref", "ptat")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
WINDOW_PERIODS = 1024

# Fit the wake from 5 us after the enable
# The window opens 6 to 8 us after EN at every corner, and only the tail from
# there moves the count. At slow and 0 C the current still rises by 0.1 % when
# the window opens, and a fit that also took the first microseconds missed
# that tail. The model holds the current above a floor before the window,
# where a steep fit would run below zero.
WAKE_FIT_START = 5e-6
WAKE_FLOOR = 1e-6


def supply_tag(supply):
    return f"{supply:.2f}".replace(".", "p")


NAMES = tuple(
    f"{channel}_{name}" for channel in CHANNELS for name in ("i0", "c1", "c2", "c3", "s1")
) + tuple(
    f"{channel}_{kind}_{supply_tag(supply)}" for channel in CHANNELS for kind in ("a", "b")
    for supply in SUPPLIES
) + tuple(
    f"{channel}_{name}" for channel in CHANNELS for name in ("wake_error", "wake_tau")
) + ("ref_start_delay", "ptat_start_fraction", "ref_noise_sigma", "ptat_noise_sigma", "seed")

RUNNER = logic.ROOT / "model" / "dahrin_model_run.sv"


class FitError(Exception):
    pass


def current_fit(temperatures, currents):
    """i0, c1, c2, c3 of I = i0 (1 + c1 dT + c2 dT^2 + c3 dT^3), dT = T - 50."""
    temperatures = np.asarray(temperatures, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temperatures.shape != currents.shape or temperatures.size < 5:
        raise FitError("a current fit needs five or more temperatures with one current each")
    if not np.all(currents > 0):
        raise FitError("a current is not positive")
    cubic, square, linear, constant = np.polyfit(temperatures - MIDDLE_C, currents, 3)
    return {"i0": constant, "c1": linear / constant, "c2": square / constant, "c3": cubic / constant}


def current_model(fit, temperature, supply=NOMINAL_V, s1=0.0):
    delta = np.asarray(temperature, dtype=float) - MIDDLE_C
    return fit["i0"] * (1 + fit["c1"] * delta + fit["c2"] * delta ** 2 + fit["c3"] * delta ** 3) * (
        1 + s1 * (supply - NOMINAL_V))


def supply_fit(currents_by_supply):
    """s1 of I(V) = I(1.2 V) (1 + s1 (V - 1.2)), least squares over every temperature."""
    if NOMINAL_V not in currents_by_supply or len(currents_by_supply) < 2:
        raise FitError("a supply fit needs 1.2 V and one more supply")
    nominal = np.asarray(currents_by_supply[NOMINAL_V], dtype=float)
    steps, changes = [], []
    for supply, currents in currents_by_supply.items():
        currents = np.asarray(currents, dtype=float)
        if currents.shape != nominal.shape:
            raise FitError(f"the sweep at {supply:g} V has another length")
        steps.append(np.full(currents.shape, supply - NOMINAL_V))
        changes.append(currents / nominal - 1)
    steps, changes = np.concatenate(steps), np.concatenate(changes)
    return float(np.dot(steps, changes) / np.dot(steps, steps))


def ring_fit(currents, frequencies):
    """a and b of the period T = a / I + b, least squares over the points of one supply."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.size < 2:
        raise FitError("a ring fit needs two or more points")
    if not (np.all(currents > 0) and np.all(frequencies > 0)):
        raise FitError("a ring point is not positive")
    if np.ptp(currents) <= 0.05 * np.mean(currents):
        raise FitError("the ring points span under 5 % of current")
    a, b = np.polyfit(1 / currents, 1 / frequencies, 1)
    if not a > 0:
        raise FitError(f"the ring's period does not fall with current (a = {a:.4g})")
    return float(a), float(b)


def wake_fit(time, current, enable_at):
    """error and tau of I(t) = I_end (1 + error exp(-(t - enable_at) / tau)).

    The fit takes the log of the error past WAKE_FIT_START, where it has the
    sign of its mean and lies above WAKE_FLOOR. A current that is settled by
    then gives a zero error.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 10:
        raise FitError("a wake fit needs ten or more points")
    if not np.all(np.diff(time) > 0):
        raise FitError("the wake run's times do not rise")
    tail = time >= time[-1] - 0.1 * (time[-1] - enable_at)
    final = float(np.mean(current[tail]))
    if not final > 0:
        raise FitError("the settled wake current is not positive")
    error = current / final - 1
    late = (time >= enable_at + WAKE_FIT_START) & ~tail
    if not np.any(late):
        raise FitError("the wake run ends before the fit starts")
    sign = np.sign(np.mean(error[late]))
    usable = late & (sign * error > WAKE_FLOOR)
    if np.count_nonzero(usable) < 3:
        return 0.0, 1e-6
    # weight by the error, so that the points near the settled current, where
    # its own small error bends the log, count little
    magnitude = sign * error[usable]
    slope, intercept = np.polyfit(time[usable] - enable_at, np.log(magnitude), 1, w=magnitude)
    if not slope < 0:
        return 0.0, 1e-6
    return float(sign * math.exp(intercept)), float(-1 / slope)


def start_delay(time, current, enable_at, share=0.5):
    """Time from enable_at until a current first reaches share of its final value."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    final = float(np.mean(current[-max(3, current.size // 20):]))
    after = (time >= enable_at) & (current >= share * final)
    if not np.any(after):
        raise FitError("the current never reaches its share of the final value")
    return float(time[np.argmax(after)] - enable_at)


def window_noise(frequencies, density, window):
    """RMS of a noise density as seen from one window's count to the next.

    A count reads the mean over a window, |H| = sinc(f window), and half the
    mean square difference of two windows in a row adds 4 sin^2(pi f window).
    That weight falls as f^2 below 1 / window, so flicker noise integrates to a
    finite figure, while a drift slower than a conversion stays out.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 3:
        raise FitError("a noise spectrum needs three or more points")
    if not (np.all(np.diff(frequencies) > 0) and np.all(density >= 0)):
        raise FitError("a noise spectrum must rise in frequency and have no negative density")
    if not np.all(density > 0):
        raise FitError("a noise spectrum has a zero density")

    # resample log-log onto a fine grid, and average sin^2 to 1/2 above ten
    # periods of the weight, where no simulator's grid would resolve it
    fine = np.logspace(math.log10(frequencies[0]), math.log10(frequencies[-1]),
                       int(400 * math.log10(frequencies[-1] / frequencies[0])) + 2)
    fine_density = np.exp(np.interp(np.log(fine), np.log(frequencies), np.log(density)))
    phase = np.sin(np.pi * fine * window) ** 2
    phase[fine * window > 10] = 0.5
    weight = 2 * np.sinc(fine * window) ** 2 * phase
    power = np.trapezoid(fine_density ** 2 * weight, fine)
    return float(math.sqrt(power))


def gm_over_current(gm, current, temperature):
    """gm / I of a device at its operating point, in 1/V.

    A value above q / kT, the weak-inversion limit with a slope factor of 1,
    is no device's, so it fails as a misread operating point.
    """
    if not (math.isfinite(gm) and math.isfinite(current)):
        raise FitError(f"gm {gm:g} S or current {current:g} A is not finite")
    if not (gm > 0 and current > 0):
        raise FitError(f"gm {gm:g} S and current {current:g} A must both be positive")
    ratio = gm / current
    limit = CHARGE / (BOLTZMANN * (temperature + 273.15))
    if ratio > limit:
        raise FitError(f"gm / I of {ratio:.4g} /V lies above q / kT = {limit:.4g} /V")
    return ratio


def period_share(parameters, channel, temperature, supply):
    """Share of the period that scales with 1 / I, a / I / (a / I + b), of the model."""
    current = channel_current(parameters, channel, temperature, supply)
    a = lagrange(SUPPLIES, [parameters[f"{channel}_a_{supply_tag(point)}"] for point in SUPPLIES], supply)
    whole = period(parameters, channel, current, supply)
    if not (current > 0 and a > 0 and whole > 0):
        raise FitError(f"the {channel} ring's current, a and period must be positive at {temperature:g} C")
    return a / current / whole


def frequency_noise(voltages, gm_over_currents, share):
    """Relative frequency noise of a ring from the voltage noise at its local bias nodes.

    Each node's rms voltage moves the ring's current by the gm / I of the
    diode on that node, the nodes are taken as independent, and the period
    follows the current by its share a / I / T only.
    """
    if set(voltages) != set(gm_over_currents):
        raise FitError(f"noise at nodes {sorted(voltages)} against gm / I at {sorted(gm_over_currents)}")
    if not (0 < share and math.isfinite(share)):
        raise FitError(f"the period's share {share:g} that follows the current is not positive")
    current = math.sqrt(sum((voltages[node] * gm_over_currents[node]) ** 2 for node in voltages))
    return share * current


def lagrange(points, values, x):
    """Value at x of the parabola through three points."""
    result = 0.0
    for index, (point, value) in enumerate(zip(points, values)):
        weight = 1.0
        for other, other_point in enumerate(points):
            if other != index:
                weight *= (x - other_point) / (point - other_point)
        result += weight * value
    return result


def channel_current(parameters, channel, temperature, supply):
    """I_X(T, V) of the model."""
    fit = {name: parameters[f"{channel}_{name}"] for name in ("i0", "c1", "c2", "c3")}
    return float(current_model(fit, temperature, supply, parameters[f"{channel}_s1"]))


def period(parameters, channel, current, supply):
    """T_X = a_X(V) / I + b_X(V) of the model."""
    a = lagrange(SUPPLIES, [parameters[f"{channel}_a_{supply_tag(point)}"] for point in SUPPLIES], supply)
    b = lagrange(SUPPLIES, [parameters[f"{channel}_b_{supply_tag(point)}"] for point in SUPPLIES], supply)
    return a / current + b


def frequency_ratio(parameters, temperature, supply):
    """Settled, noiseless f_PTAT / f_REF of the model."""
    periods = {channel: period(parameters, channel, channel_current(parameters, channel, temperature, supply), supply)
               for channel in CHANNELS}
    return periods["ref"] / periods["ptat"]


def write_parameters(path, parameters, comment):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name in NAMES:
            value = parameters[name]
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is not finite")
            handle.write(f"{name} {int(value)}\n" if name == "seed" else f"{name} {value:.9g}\n")


def compile_runner(folder):
    binary = os.path.join(folder, "model_run.vvp")
    sources = [str(path) for path in [logic.MODEL, RUNNER] + logic.RTL]
    result = subprocess.run(["iverilog", "-g2012", "-s", "dahrin_model_run", "-o", binary] + sources,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


CONVERSION = re.compile(r"^conversion\s+(\S+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$")


def parse_conversions(text, expected):
    """(temperature, supply, code, t_done_us, ideal_code) of each conversion line."""
    rows = []
    for line in text.splitlines():
        if line.startswith("conversion"):
            match = CONVERSION.match(line)
            if not match:
                raise FitError(f"garbled conversion line: {line}")
            values = [float(field) for field in match.groups()]
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"a conversion value is not finite: {line}")
            rows.append(tuple(values))
    summary = re.search(r"^runner: (\d+) conversions", text, re.M)
    if not summary or int(summary.group(1)) != len(rows) or len(rows) != expected:
        raise FitError(f"the runner gave {len(rows)} conversions against {expected} asked")
    return rows


def run_model(binary, folder, parameters_path, conditions, seed=None, name="conditions.txt"):
    """Run the model through a list of (temperature, supply) or (temperature, supply, noise group) conditions.

    The conversions of one noise group, on consecutive conditions, hold one
    draw of the rings' noise, and a condition without a group draws its own.
    """
    conditions_path = os.path.join(folder, name)
    with open(conditions_path, "w") as handle:
        handle.write("# temperature_c supply_v noise_group\n")
        for condition in conditions:
            if len(condition) == 2:
                handle.write(f"{condition[0]:g} {condition[1]:g}\n")
            elif len(condition) == 3 and int(condition[2]) == condition[2] and condition[2] >= 0:
                handle.write(f"{condition[0]:g} {condition[1]:g} {int(condition[2])}\n")
            else:
                raise FitError(f"condition {condition} is not a temperature, a supply and a noise group")
    command = ["vvp", "-n", binary, f"+parameters={parameters_path}", f"+conditions={conditions_path}"]
    if seed is not None:
        command.append(f"+seed={int(seed)}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"vvp failed ({result.returncode}):\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_conversions(result.stdout, len(conditions))
