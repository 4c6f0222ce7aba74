"""Ring linearity figure tests"""

import os
import shutil
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ring_linearity  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
UNIT = ring_linearity.UNIT_CURRENT
CURRENTS = [UNIT * float(scale) for scale in ring_linearity.SCALES]
RAMP = 40e-12


def clock(supply, start, periods, stop):
    """Trapezoid clock from start, with periods[k] holding until the next edge; mid-supply rises at known times."""
    time, value, rises = [0.0], [0.0], []
    moment, index = start, 0
    while moment + periods[min(index, len(periods) - 1)] < stop:
        period = periods[min(index, len(periods) - 1)]
        rises.append(moment)
        # sample each ramp off its centre, so the crossing needs interpolation
        for edge, low, high in ((moment, 0.0, supply), (moment + period / 2, supply, 0.0)):
            time += [edge - RAMP, edge - RAMP / 3, edge + RAMP]
            value += [low, low + (high - low) / 3, high]
        moment += period
        index += 1
    time.append(stop)
    value.append(0.0)
    return time, value, rises


def write_run(folder, supply, scale, period, stop=5.4e-6, start=0.21e-6):
    time, value, rises = clock(float(supply), start, [period], stop)
    with open(os.path.join(folder, ring_linearity.run_name(supply, scale)), "w") as handle:
        handle.write(" time              v(out)           \n")
        for moment, level in zip(time, value):
            handle.write(f" {moment:.10e}  {level:.10e} \n")


def model_period(a, b, current):
    return a / current + b


def write_folder(folder, a, b_low, b_high):
    for supply, b in zip(ring_linearity.SUPPLIES, (b_low, b_high)):
        for scale, current in zip(ring_linearity.SCALES, CURRENTS):
            write_run(folder, supply, scale, model_period(a, b, current))


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# period measurement

def test_mean_period_of_known_clock():
    time, value, rises = clock(1.2, 0.2e-6, [31.25e-9], 5e-6)
    period, count = ring_linearity.mean_period(time, value, 0.6, 1.2e-6)
    assert period == pytest.approx(31.25e-9, rel=1e-9)
    assert count == len([rise for rise in rises if rise >= 1.2e-6]) - 1


def test_skip_leaves_out_the_start():
    # 30 fast periods from the start, then a steady 31.25 ns
    periods = [29e-9] * 30 + [31.25e-9]
    time, value, rises = clock(1.08, 0.2e-6, periods, 5.4e-6)
    start = ring_linearity.ring_start(time, value, 0.54)
    assert start == pytest.approx(0.2e-6, abs=1e-15)
    period, count = ring_linearity.mean_period(time, value, 0.54, start + ring_linearity.SKIP)
    assert period == pytest.approx(31.25e-9, rel=1e-9)


def test_rising_edges_only():
    # a duty cycle that changes from period to period moves falling edges alone
    time = [0.0]
    value = [0.0]
    for index in range(120):
        rise = 1e-6 + index * 30e-9
        fall = rise + (10e-9 if index % 2 else 20e-9)
        time += [rise - RAMP, rise + RAMP, fall - RAMP, fall + RAMP]
        value += [0.0, 1.2, 1.2, 0.0]
    period, count = ring_linearity.mean_period(time, value, 0.6, 0.0)
    assert period == pytest.approx(30e-9, rel=1e-9)
    assert count == 119


def test_run_skips_the_first_microsecond(tmp_path):
    # 30 fast periods from the start, then a steady 31.25 ns
    time, value, rises = clock(1.32, 0.2e-6, [29e-9] * 30 + [31.25e-9], 5.4e-6)
    path = tmp_path / "run.txt"
    path.write_text(" time v(out) \n" + "".join(f" {t:.10e} {v:.10e} \n" for t, v in zip(time, value)))
    period, count, drift = ring_linearity.measure_run(str(path), 1.32)
    assert period == pytest.approx(31.25e-9, rel=1e-8)
    assert abs(drift) < 1e-8


def test_runt_pulses_below_mid_supply_are_not_edges(tmp_path):
    time, value, rises = clock(1.32, 0.2e-6, [31.25e-9], 5.4e-6)
    # add a runt to 0.55 V, under half of 1.32 V, in the low half of each period
    runts = []
    for rise in rises:
        centre = rise + 0.75 * 31.25e-9
        runts += [(centre - 2e-9, 0.0), (centre, 0.55), (centre + 2e-9, 0.0)]
    merged = sorted(list(zip(time, value)) + runts)
    path = tmp_path / "run.txt"
    path.write_text(" time v(out) \n" + "".join(f" {t:.10e} {v:.10e} \n" for t, v in merged))
    period, count, drift = ring_linearity.measure_run(str(path), 1.32)
    assert period == pytest.approx(31.25e-9, rel=1e-8)


def test_run_with_a_value_that_is_not_finite_fails(tmp_path):
    write_run(str(tmp_path), "1.08", "1.00", 31e-9)
    path = tmp_path / ring_linearity.run_name("1.08", "1.00")
    lines = path.read_text().splitlines()
    moment = lines[len(lines) // 2].split()[0]
    lines[len(lines) // 2] = f" {moment}  nan "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        ring_linearity.measure_run(str(path), 1.08)


def test_too_few_periods_fail():
    time, value, rises = clock(1.2, 0.2e-6, [31.25e-9], 2.5e-6)
    with pytest.raises(MeasureError):
        ring_linearity.mean_period(time, value, 0.6, 1.2e-6)


def test_half_drift_sees_a_slow_ring_later():
    periods = [30e-9] * 100 + [30.03e-9]
    time, value, rises = clock(1.2, 0.0, periods, 201 * 30.03e-9)
    drift = ring_linearity.half_drift(time, value, 0.6, 0.0)
    assert drift == pytest.approx(1e-3, rel=0.05)


# fit and ratio arithmetic

def test_fit_recovers_a_and_b():
    a, b = 16e-15, 9e-9
    periods = [model_period(a, b, current) for current in CURRENTS]
    fitted_a, fitted_b = ring_linearity.fit_inverse(CURRENTS, periods)
    assert fitted_a == pytest.approx(a, rel=1e-9)
    assert fitted_b == pytest.approx(b, rel=1e-9)
    share = 100 * b / periods[0]
    assert ring_linearity.b_share(CURRENTS, periods) == pytest.approx(share, rel=1e-9)
    assert share == pytest.approx(22.3, abs=0.05)


def test_fit_is_least_squares():
    periods = [31.7e-9, 31.0e-9, 20.7e-9]
    slope, intercept = numpy.polyfit([1 / current for current in CURRENTS], periods, 1)
    fitted_a, fitted_b = ring_linearity.fit_inverse(CURRENTS, periods)
    assert fitted_a == pytest.approx(slope, rel=1e-9)
    assert fitted_b == pytest.approx(intercept, rel=1e-9)


def test_b_share_sign():
    a = 16e-15
    periods = [model_period(a, -1e-9, current) for current in CURRENTS]
    assert ring_linearity.b_share(CURRENTS, periods) == pytest.approx(100 * -1e-9 / periods[0], rel=1e-9)
    assert periods[0] == pytest.approx(30.37e-9, abs=0.01e-9)


def test_fit_needs_unequal_currents():
    with pytest.raises(MeasureError):
        ring_linearity.fit_inverse([UNIT, UNIT, UNIT], [30e-9, 30e-9, 30e-9])
    with pytest.raises(MeasureError):
        ring_linearity.fit_inverse([UNIT], [30e-9])


def test_ratio_change_known_answer():
    # T(I0) / T(1.94 I0) is 2.00 at the low supply and 2.02 at the high one
    low = [30e-9, 29e-9, 15e-9]
    high = [30e-9, 29e-9, 15e-9 / 1.01]
    assert ring_linearity.ratio_change(low, high, 2) == pytest.approx(1.0, rel=1e-9)
    # a swapped supply or a swapped current turns it into -0.99 %
    assert ring_linearity.ratio_change(high, low, 2) == pytest.approx(-100 / 101, rel=1e-9)
    swapped = [list(reversed(periods)) for periods in (low, high)]
    assert ring_linearity.ratio_change(swapped[0], swapped[1], 2) == pytest.approx(-100 / 101, rel=1e-9)
    assert ring_linearity.ratio_change(low, high, 1) == pytest.approx(0, abs=1e-12)


# worst of two

@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5], -0.5), ([-0.5, 0.3], -0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5),
])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert ring_linearity.worst(values) == expected


@pytest.mark.parametrize("b_low, b_high", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_figures_take_the_worse_supply(b_low, b_high):
    a = 16e-15
    periods = {
        supply: [model_period(a, b, current) for current in CURRENTS]
        for supply, b in zip(ring_linearity.SUPPLIES, (b_low, b_high))
    }
    figures = ring_linearity.figures(periods)
    worse = 100 * 3e-9 / (a / UNIT + 3e-9)
    assert figures["b_share_percent"] == pytest.approx(worse, rel=1e-9)
    assert figures["b_share_low_percent"] == pytest.approx(100 * b_low / (a / UNIT + b_low), rel=1e-9)
    assert figures["b_share_high_percent"] == pytest.approx(100 * b_high / (a / UNIT + b_high), rel=1e-9)
    # the larger b moves the ratio at 1.94 I0 further from 1.94 than at 1.03 I0
    assert abs(figures["ratio_change_194_percent"]) > abs(figures["ratio_change_103_percent"])
    assert figures["ratio_change_percent"] == figures["ratio_change_194_percent"]
    assert (figures["ratio_change_percent"] > 0) == (b_high < b_low)
    assert figures["f_low_mhz"] == pytest.approx(1e-6 / (a / UNIT + b_low), rel=1e-9)
    assert figures["f_high_mhz"] == pytest.approx(1e-6 / (a / UNIT + b_high), rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_ratio_change_takes_the_larger_current_step(swap):
    # made-up periods in which the 1.03 step moves more than the 1.94 step
    low = [30e-9, 29e-9, 16e-9]
    high = [30e-9, 29.2e-9, 16.01e-9]
    if swap:
        low, high = high, low
    figures = ring_linearity.figures(dict(zip(ring_linearity.SUPPLIES, (low, high))))
    assert abs(figures["ratio_change_103_percent"]) > abs(figures["ratio_change_194_percent"])
    assert figures["ratio_change_percent"] == figures["ratio_change_103_percent"]
    assert (figures["ratio_change_percent"] < 0) == (not swap)


# whole folder

def test_folder_figures(tmp_path, capsys):
    a, b_low, b_high = 11.5e-15, 9.1e-9, 7.4e-9
    write_folder(str(tmp_path), a, b_low, b_high)
    assert ring_linearity.main(["--folder", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    low = [model_period(a, b_low, current) for current in CURRENTS]
    high = [model_period(a, b_high, current) for current in CURRENTS]
    assert figures["b_share_low_percent"] == pytest.approx(100 * b_low / low[0], rel=1e-5)
    assert figures["b_share_high_percent"] == pytest.approx(100 * b_high / high[0], rel=1e-5)
    assert figures["b_share_percent"] == figures["b_share_low_percent"]
    expected = 100 * ((high[0] / high[2]) / (low[0] / low[2]) - 1)
    assert figures["ratio_change_194_percent"] == pytest.approx(expected, rel=1e-4)
    assert figures["ratio_change_percent"] == figures["ratio_change_194_percent"]
    assert figures["f_low_mhz"] == pytest.approx(1e-6 / low[0], rel=1e-5)
    assert abs(figures["period_drift_ppm"]) < 0.1


# missing and garbled input

def test_missing_file_fails(tmp_path, capsys):
    write_folder(str(tmp_path), 11.5e-15, 9e-9, 7e-9)
    os.remove(tmp_path / ring_linearity.run_name("1.32", "1.03"))
    assert ring_linearity.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["ring_linearity_garbled.txt", "ring_linearity_cut.txt", "ring_linearity_nan.txt"])
def test_garbled_file_fails(tmp_path, capsys, case):
    write_folder(str(tmp_path), 11.5e-15, 9e-9, 7e-9)
    shutil.copy(os.path.join(CASES, case), tmp_path / ring_linearity.run_name("1.08", "1.94"))
    assert ring_linearity.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_wrong_vector_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time  v(clk) \n 0 0 \n 1e-9 1.2 \n")
    with pytest.raises(MeasureError):
        ring_linearity.measure_run(str(path), 1.2)


def test_dead_ring_fails(tmp_path, capsys):
    write_folder(str(tmp_path), 11.5e-15, 9e-9, 7e-9)
    path = tmp_path / ring_linearity.run_name("1.32", "1.00")
    path.write_text(" time  v(out) \n 0 0 \n 5.4e-6 0 \n")
    assert ring_linearity.main(["--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
