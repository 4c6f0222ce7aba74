"""Ring clock figure tests"""

import bisect
import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ringmeter  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
STEP = 0.25e-9
RAMP = 0.2e-9


def square(time, start, frequency_at):
    """Clock that starts at `start` and whose frequency follows frequency_at(t)."""
    phase, levels, last = 0.0, [], time[0]
    for moment in time:
        if moment >= start:
            phase += frequency_at(moment) * (moment - last)
        last = moment
        levels.append(VDD if moment >= start and math.sin(2 * math.pi * phase) > 0 else 0.0)
    return levels


def write(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def timeline(stop):
    return [index * STEP for index in range(int(stop / STEP) + 1)]


def enable(time, at=1e-6):
    return [VDD if moment >= at else 0.0 for moment in time]


# known answers

def test_frequency_of_known_clock():
    time = timeline(3e-6)
    clock = square(time, 0.0, lambda moment: 32e6)
    edges = ringmeter.crossings(time, clock, VDD / 2)
    assert ringmeter.mean_frequency(edges, 0.2e-6, 3e-6) == pytest.approx(32e6, rel=2e-3)


def test_rising_and_falling_edges_differ():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert ringmeter.crossings(time, value, 0.5) == [pytest.approx(0.5)]
    assert ringmeter.crossings(time, value, 0.5, rising=False) == [pytest.approx(2.5)]


def test_settle_time_of_known_ramp():
    time = timeline(12e-6)
    target = 30e6

    def frequency(moment):
        return target * (0.8 + 0.2 * min(1.0, (moment - 1e-6) / 4e-6))

    clock = square(time, 1e-6, frequency)
    edges = ringmeter.crossings(time, clock, VDD / 2)
    settled = ringmeter.settle_time(edges, 1e-6)
    # within 1 % once 0.8 + 0.2 x / 4 us > 0.99, that is 3.8 us after start,
    # and a 16-period gate centred there ends 0.27 us later
    assert settled == pytest.approx(4.07e-6, abs=0.06e-6)


def test_settle_time_ignores_edge_jitter():
    period = 1 / 30e6
    edges = [index * period for index in range(400)]
    jittered = [edge + (0.015 if index % 2 else -0.015) * period for index, edge in enumerate(edges)]
    # every single period is 3 % off, but no gate of 16 periods is
    assert ringmeter.settle_time(jittered, 0.0) == pytest.approx(16 * period, rel=0.01)


def test_settle_time_sees_a_step_after_settling():
    period = 1 / 30e6
    edges, moment = [], 0.0
    for index in range(400):
        edges.append(moment)
        moment += period * (1.0 if index < 100 else 0.95)
    # a gate holding four periods from before the step is 1.3 % off and three are
    # 0.98 % off, so the last gate outside starts at edge 96 and ends at edge 112
    assert ringmeter.settle_time(edges, 0.0) == pytest.approx(edges[113], rel=1e-6)


def test_settle_time_needs_a_settled_tail():
    time = timeline(6e-6)
    clock = square(time, 0.0, lambda moment: 20e6 * (1 + moment / 6e-6))
    edges = ringmeter.crossings(time, clock, VDD / 2)
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.settle_time(edges, 0.0)


def test_decode_bit_order():
    assert ringmeter.decode([1.2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1.2, 0], 0.6) == 1025
    assert ringmeter.decode([0, 1.2] + [0] * 10, 0.6) == 2


# worst of two rings, both orders

@pytest.mark.parametrize("slow_ring", ["v(clk_ref)", "v(clk_ptat)"])
def test_wakeup_takes_the_slower_ring(tmp_path, slow_ring):
    time = timeline(16e-6)

    def ramp(moment, length):
        return 30e6 * (0.8 + 0.2 * min(1.0, (moment - 1e-6) / length))

    columns = {"time": time, "v(en)": enable(time)}
    for name in ("v(clk_ref)", "v(clk_ptat)"):
        length = 6e-6 if name == slow_ring else 2e-6
        columns[name] = square(time, 1e-6, lambda moment, length=length: ramp(moment, length))
    write(tmp_path, "wakeup.txt", columns)
    figures = ringmeter.wakeup(str(tmp_path))
    # 0.8 + 0.2 x / 6 us > 0.99 at 5.7 us after EN, plus half a 16-period gate
    assert figures["t_settle_us"] == pytest.approx(5.97, abs=0.06)


# f_REF as the window opens

def step_edges(opening, settled, stop_count=400):
    """REF edges from count 1 at 2 us, at `opening` up to count 128 and at `settled` after."""
    edges = [0.5e-6 + index / 90e6 for index in range(20)]
    moment = 2e-6
    for count in range(1, stop_count + 1):
        edges.append(moment)
        moment += 1 / (opening if count < 128 else settled)
    return edges


@pytest.mark.parametrize("opening, settled", [(26.052e6, 26e6), (26e6, 26.052e6)])
def test_settle_error_of_a_step_at_count_128(opening, settled):
    # half of the 32 averaged periods lie on each side of the step, and the fast
    # edges before EN at 1 us are not counted
    edges = step_edges(opening, settled)
    expected = 100 * (opening - settled) / (opening + settled)
    assert ringmeter.settle_error(edges, 1e-6) == pytest.approx(expected, rel=1e-6)
    assert abs(expected) == pytest.approx(0.1, rel=1e-3)


def test_settle_error_needs_count_288():
    edges = step_edges(26.052e6, 26e6, stop_count=288)
    assert ringmeter.settle_error(edges, 1e-6) == pytest.approx(0.1, rel=1e-3)
    with pytest.raises(ringmeter.MeasureError, match="before count 288"):
        ringmeter.settle_error(edges[:-1], 1e-6)


def geometric_rises(start, period, excess, ratio, stop):
    """Rising edges from count 1 at start, the period before count k being period (1 + excess ratio^k)."""
    rises, moment, count = [], start, 1
    while moment < stop:
        rises.append(moment)
        count += 1
        moment += period * (1 + excess * ratio**count)
    return rises


def geometric_frequency(period, excess, ratio, first, last):
    """Mean frequency of geometric_rises from count first to count last, as a closed sum."""
    excess_sum = excess * ratio ** (first + 1) * (1 - ratio ** (last - first)) / (1 - ratio)
    return (last - first) / (period * (last - first + excess_sum))


def clock_corners(rises, high):
    corners = []
    for rise in rises:
        corners += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, VDD),
                    (rise + high - RAMP / 2, VDD), (rise + high + RAMP / 2, 0.0)]
    return corners


def sample(corners, time):
    """Piecewise-linear levels through corners, held flat outside them."""
    moments = [moment for moment, _ in corners]
    levels = []
    for moment in time:
        index = bisect.bisect_right(moments, moment)
        if index == 0:
            levels.append(corners[0][1])
        elif index == len(corners):
            levels.append(corners[-1][1])
        else:
            (left, low), (right, high) = corners[index - 1], corners[index]
            levels.append(low + (high - low) * (moment - left) / (right - left))
    return levels


def edge_record(folder, ref_rises, stop):
    """wakeup.txt with REF rising at ref_rises and PTAT at 24 MHz, both from 2 us, EN rising at 1 us."""
    enable_corners = [(1e-6 - RAMP / 2, 0.0), (1e-6 + RAMP / 2, VDD)]
    ref_corners = clock_corners(ref_rises, 15e-9)
    ptat_corners = clock_corners([2e-6 + index / 24e6 for index in range(int((stop - 2.1e-6) * 24e6))], 20e-9)
    time = sorted({0.0, stop} | {moment for moment, _ in enable_corners + ref_corners + ptat_corners})
    write(folder, "wakeup.txt", {
        "time": time,
        "v(en)": sample(enable_corners, time),
        "v(clk_ref)": sample(ref_corners, time),
        "v(clk_ptat)": sample(ptat_corners, time),
    })


def test_wakeup_settle_error_of_geometric_settling(tmp_path):
    period, excess, ratio = 1 / 26e6, 0.2, 0.96
    edge_record(tmp_path, geometric_rises(2e-6, period, excess, ratio, 18e-6), 18.1e-6)
    figures = ringmeter.wakeup(str(tmp_path))
    opening = geometric_frequency(period, excess, ratio, 112, 144)
    settled = geometric_frequency(period, excess, ratio, 224, 288)
    expected = 100 * (opening / settled - 1)
    # REF runs 0.112 % slow as the window opens, against 0.415 % over counts 80
    # to 112 and 0.030 % over counts 144 to 176
    assert expected == pytest.approx(-0.112, abs=0.001)
    assert figures["settle_error_percent"] == pytest.approx(expected, rel=1e-5)
    assert set(figures) == {"t_settle_us", "settle_error_percent"}


def test_wakeup_record_short_of_count_288_fails(tmp_path):
    edge_record(tmp_path, geometric_rises(2e-6, 1 / 26e6, 0.2, 0.96, 12.5e-6), 12.6e-6)
    with pytest.raises(ringmeter.MeasureError, match="before count 288"):
        ringmeter.wakeup(str(tmp_path))
    assert ringmeter.main(["wakeup", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("case, message", [
    ("wakeup_no_ref.txt", r"no vector v\(clk_ref\)"),
    ("wakeup_garbled.txt", "nonsense"),
    ("wakeup_nan.txt", "not finite"),
])
def test_wakeup_bad_record_fails(tmp_path, case, message):
    shutil.copy(os.path.join(CASES, case), tmp_path / "wakeup.txt")
    with pytest.raises(ringmeter.MeasureError, match=message):
        ringmeter.wakeup(str(tmp_path))
    assert ringmeter.main(["wakeup", "--folder", str(tmp_path)]) == 1


def ratio_file(folder, name, f_ref, f_ptat):
    time = timeline(4e-6)
    write(folder, name, {
        "time": time,
        "v(en)": enable(time, 0.5e-6),
        "v(clk_ref)": square(time, 0.5e-6, lambda moment: f_ref),
        "v(clk_ptat)": square(time, 0.5e-6, lambda moment: f_ptat),
    })


def test_slope_sign_and_size(tmp_path):
    ratio_file(tmp_path, "slope_t0.txt", 32e6, 28e6)
    ratio_file(tmp_path, "slope_t100.txt", 32e6, 36e6)
    figures = ringmeter.slope(str(tmp_path), 1e-6)
    assert figures["lsb_per_c"] == pytest.approx(1024 * (36 - 28) / 32 / 100, rel=5e-3)
    ratio_file(tmp_path, "slope_t0.txt", 32e6, 36e6)
    ratio_file(tmp_path, "slope_t100.txt", 32e6, 28e6)
    assert ringmeter.slope(str(tmp_path), 1e-6)["lsb_per_c"] < -2


@pytest.mark.parametrize("low, high", [(30e6, 30.3e6), (30.3e6, 30e6)])
def test_supply_shift_in_degrees(tmp_path, low, high):
    ratio_file(tmp_path, "supply_low.txt", 32e6, low)
    ratio_file(tmp_path, "supply_high.txt", 32e6, high)
    ratio_file(tmp_path, "supply_cold.txt", 32e6, 29e6)
    ratio_file(tmp_path, "supply_warm.txt", 32e6, 31e6)
    figures = ringmeter.supply(str(tmp_path), 1e-6)
    local = 1024 * 2 / 32 / 20
    assert figures["code_shift_c"] == pytest.approx(1024 * 0.3 / 32 / local, rel=2e-2)


def top_columns(en_fall=34e-6, stop=40e-6, code_cleared=True):
    """A conversion at 40 and 35 MHz, EN falling at en_fall; returns the columns and CODE."""
    time = timeline(stop)
    f_ref, f_ptat = 40e6, 35e6
    window = [VDD if 2e-6 <= moment < 2e-6 + 1024 / f_ref else 0.0 for moment in time]
    done_at = 2e-6 + 1026 / f_ref
    expected = round(1024 * f_ptat / f_ref)
    columns = {
        "time": time,
        "v(en)": [VDD if 1e-6 <= moment < en_fall else 0.0 for moment in time],
        "v(done)": [VDD if done_at <= moment < en_fall else 0.0 for moment in time],
        "v(window)": window,
        "v(clk_ref)": square(time, 1e-6, lambda moment: f_ref if moment < done_at else 0.0),
        "v(clk_ptat)": [
            level if open_ else 0.0
            for level, open_ in zip(square(time, 2e-6, lambda moment: f_ptat), window)
        ],
    }
    # sources deliver current, so ngspice gives it a negative sign
    columns["i(vanalog)"] = [-10e-6 if 1e-6 <= moment < done_at else -0.4e-6 if moment < en_fall else -0.1e-6
                             for moment in time]
    for index in range(ringmeter.CODE_BITS):
        bit = VDD * ((expected >> index) & 1)
        columns[f"v(code{index})"] = [bit if not code_cleared or moment < en_fall else 0.0 for moment in time]
    return columns, expected


def test_top_code_error(tmp_path):
    columns, expected = top_columns()
    write(tmp_path, "top.txt", columns)
    figures = ringmeter.top(str(tmp_path))
    assert figures["f_ref_mhz"] == pytest.approx(40, rel=1e-3)
    assert figures["f_ptat_mhz"] == pytest.approx(35, rel=1e-3)
    assert figures["code"] == expected
    assert figures["code_error_lsb"] < 0.6
    assert figures["t_done_us"] == pytest.approx(1 + 1026 / 40, abs=0.01)
    assert figures["i_analog_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["i_done_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["i_off_ua"] == pytest.approx(0.1, rel=1e-3)


def test_top_without_en_fall_fails(tmp_path):
    columns, _ = top_columns(en_fall=50e-6)
    write(tmp_path, "top.txt", columns)
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.top(str(tmp_path))


def test_top_record_cut_after_en_fall_fails(tmp_path):
    columns, _ = top_columns(en_fall=38e-6, stop=38.5e-6)
    write(tmp_path, "top.txt", columns)
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.top(str(tmp_path))


def test_mean_between_known_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 2.0, 3.0]
    assert ringmeter.mean_between(time, value, 0.5, 2.5) == pytest.approx(1.5)
    assert ringmeter.mean_between(time, value, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.mean_between(time, value, 2.0, 4.0)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.load_wrdata(str(tmp_path / "absent.txt"))
    assert ringmeter.main(["wakeup", "--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("time v(en)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.load_wrdata(str(path))
    path.write_text("garbage\n")
    with pytest.raises(ringmeter.MeasureError):
        ringmeter.load_wrdata(str(path))


def test_dead_ring_fails(tmp_path):
    time = timeline(3e-6)
    write(tmp_path, "wakeup.txt", {
        "time": time, "v(en)": enable(time), "v(clk_ref)": [0.0] * len(time),
        "v(clk_ptat)": square(time, 1e-6, lambda moment: 30e6),
    })
    assert ringmeter.main(["wakeup", "--folder", str(tmp_path)]) == 1
