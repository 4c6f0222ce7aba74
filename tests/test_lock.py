"""Lock bench tests"""

import math
import os
import sys
from fractions import Fraction

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lock  # noqa: E402
from ringmeter import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
STEP = 0.1e-9


def record(path, frequencies, stop=None):
    """wrdata file of sine clocks that start at the enable, each following its frequency(t)."""
    timing = lock.MEASURE
    stop = stop or lock.ENABLE_AT + timing["settle"] + timing["window"] + 20e-9
    time = numpy.arange(0.0, stop, STEP)
    columns = [time]
    for frequency in frequencies.values():
        running = numpy.maximum(time - lock.ENABLE_AT, 0.0)
        phase = numpy.concatenate([[0.0], numpy.cumsum(frequency(time[1:]) * STEP)]) * (running > 0)
        columns.append(0.5 * VDD * (1.0 - numpy.cos(2.0 * math.pi * phase)))
    numpy.savetxt(path, numpy.column_stack(columns), fmt="%.12e",
                  header=" ".join(["time", *frequencies]), comments="")
    return str(path)


def steady(frequency):
    return lambda time: numpy.full_like(time, frequency)


def settling(frequency, excess, constant):
    return lambda time: frequency * (1.0 + excess * numpy.exp(-numpy.maximum(time - lock.ENABLE_AT, 0.0) / constant))


# choice of the simple ratio

def test_simple_ratios_leave_out_one_two_and_high_orders():
    ratios = lock.simple_ratios(11)
    assert Fraction(1) not in ratios and Fraction(2) not in ratios
    assert Fraction(7, 4) in ratios and Fraction(5, 3) in ratios
    assert Fraction(7, 5) not in ratios
    assert all(ratio.numerator + ratio.denominator <= 11 for ratio in ratios)


@pytest.mark.parametrize("ends", [(1.30, 1.55), (1.55, 1.30)])
def test_several_crossed_lowest_order_first(ends):
    assert lock.crossed_ratios(*ends) == [Fraction(3, 2), Fraction(4, 3)]


@pytest.mark.parametrize("ends", [(0.78, 1.26), (1.26, 0.78)])
def test_equal_order_goes_to_smaller_q(ends):
    crossed = lock.crossed_ratios(*ends)
    # 5:4 and 4:5 are both of order 9, and 1:1 is left out
    assert crossed[:2] == [Fraction(5, 4), Fraction(4, 5)]


@pytest.mark.parametrize("ends", [(1.03, 1.10), (0.99, 1.01), (1.95, 2.05), (1.25, 1.30)])
def test_none_crossed(ends):
    assert lock.crossed_ratios(*ends) == []


def test_end_ratio_is_not_strictly_inside():
    assert lock.crossed_ratios(1.25, 1.30, 11) == []
    assert lock.crossed_ratios(1.2499, 1.30, 11) == [Fraction(5, 4)]


def test_higher_order_limit_reaches_ten_to_nine():
    assert lock.crossed_ratios(0.896, 1.119, 11) == []
    assert lock.crossed_ratios(0.896, 1.119, 19)[0] == Fraction(10, 9)


@pytest.mark.parametrize("bad", [float("nan"), -1.2, 0.0, None, "1.2", float("inf")])
def test_garbled_ratio_fails(bad):
    with pytest.raises(MeasureError):
        lock.crossed_ratios(bad, 1.4)
    with pytest.raises(MeasureError):
        lock.crossed_ratios(1.4, bad)


# temperature search

def line(temperature):
    return 1.2 + 0.003 * temperature


def test_interpolation_on_a_known_line():
    assert lock.next_temperature([(0.0, line(0)), (100.0, line(100))], 1.35) == pytest.approx(50.0)


def test_interpolation_on_a_falling_line():
    points = [(0.0, 1.5), (100.0, 1.2)]
    assert lock.next_temperature(points, 1.26) == pytest.approx(80.0)


def test_secant_takes_the_two_nearest_points():
    points = [(0.0, line(0)), (50.0, line(50))]
    assert lock.next_temperature(points, 1.3) == pytest.approx(100.0 / 3.0)
    points.append((50.0, line(50)))
    assert lock.next_temperature(points, 1.3) == pytest.approx(100.0 / 3.0)


def bow(temperature):
    return 1.1 + 0.002 * temperature + 1e-5 * temperature ** 2


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_parabola_through_the_three_nearest(order):
    # the point at 100 C is off the curve, and lies farthest from the target
    points = [(0.0, bow(0)), (100.0, 1.9), (40.0, bow(40)), (70.0, bow(70))]
    points = [points[index] for index in order]
    assert lock.next_temperature(points, bow(60)) == pytest.approx(60.0, abs=1e-6)


def test_parabola_on_a_line():
    points = [(0.0, line(0)), (100.0, line(100)), (60.0, line(60))]
    assert lock.next_temperature(points, line(45)) == pytest.approx(45.0, abs=1e-6)


def test_estimate_stays_inside_the_range():
    assert lock.next_temperature([(0.0, line(0)), (50.0, line(50))], 1.8) == 100.0
    assert lock.next_temperature([(50.0, line(50)), (100.0, line(100))], 1.0) == 0.0


def test_flat_ratio_fails():
    with pytest.raises(MeasureError):
        lock.next_temperature([(0.0, 1.3), (100.0, 1.3)], 1.31)
    with pytest.raises(MeasureError):
        lock.next_temperature([(0.0, 1.3)], 1.31)


# pull arithmetic

SIMPLE = Fraction(4, 3)


def near(ppm):
    return float(SIMPLE) * (1.0 + ppm * 1e-6)


def test_pull_with_free_ratio_above():
    figures = lock.pull_figures(near(100), [near(80)] * 3, SIMPLE)
    assert figures["offset_ppm"] == pytest.approx(100.0, rel=1e-6)
    assert figures["pull_ppm"] == pytest.approx(20.0, rel=1e-6)
    assert figures["lock_range_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pull_percent"] == pytest.approx(20.0, rel=1e-6)


def test_pull_with_free_ratio_below():
    figures = lock.pull_figures(near(-100), [near(-80)] * 3, SIMPLE)
    assert figures["offset_ppm"] == pytest.approx(-100.0, rel=1e-6)
    assert figures["pull_ppm"] == pytest.approx(20.0, rel=1e-6)
    assert figures["pull_percent"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("side", [1, -1])
def test_push_away_is_negative(side):
    assert lock.pull_toward(near(side * 100), near(side * 110), SIMPLE) == pytest.approx(-10.0, rel=1e-6)
    figures = lock.pull_figures(near(side * 100), [near(side * 110)] * 3, SIMPLE)
    assert figures["pull_percent"] == pytest.approx(-10.0, rel=1e-6)


def test_locked_pair_pulls_all_the_way():
    figures = lock.pull_figures(near(120), [float(SIMPLE)] * 3, SIMPLE)
    assert figures["pull_percent"] == pytest.approx(100.0, rel=1e-6)


def phase_samples(mean, swing, start, count, harmonic=1):
    pulls = [mean + swing * math.sin(start + 2 * math.pi * harmonic * index / count) for index in range(count)]
    return [near(100 - pull) for pull in pulls]


@pytest.mark.parametrize("count", [3, 4, 6])
@pytest.mark.parametrize("reverse", [False, True])
def test_peak_pull_over_the_phase_turn(count, reverse):
    coupled = phase_samples(5.0, 30.0, 0.7, count)
    if reverse:
        coupled.reverse()
    figures = lock.pull_figures(near(100), coupled, SIMPLE)
    assert figures["pull_mean_ppm"] == pytest.approx(5.0, abs=1e-3)
    assert figures["lock_range_ppm"] == pytest.approx(60.0, abs=0.1)
    assert figures["pull_ppm"] == pytest.approx(35.0, abs=0.05)
    assert figures["pull_percent"] == pytest.approx(35.0, abs=0.05)


@pytest.mark.parametrize("reverse", [False, True])
def test_second_harmonic_of_the_phase(reverse):
    # edges of both polarities pull twice a turn
    coupled = phase_samples(-4.0, 40.0, 1.9, 6, harmonic=2)
    if reverse:
        coupled.reverse()
    figures = lock.pull_figures(near(100), coupled, SIMPLE)
    assert figures["pull_ppm"] == pytest.approx(36.0, abs=0.05)
    assert figures["lock_range_ppm"] == pytest.approx(80.0, abs=0.1)


def test_peak_is_at_least_every_sample():
    coupled = [near(100 - pull) for pull in (9.0, 83.2, 28.5, 12.0, 88.2, -19.6)]
    figures = lock.pull_figures(near(100), coupled, SIMPLE)
    assert figures["pull_ppm"] >= 88.2
    assert figures["lock_range_ppm"] >= 88.2 + 19.6


def test_too_few_phases_fail():
    with pytest.raises(MeasureError):
        lock.pull_figures(near(100), [near(80), near(90)], SIMPLE)


def test_free_ratio_on_the_simple_ratio_fails():
    with pytest.raises(MeasureError):
        lock.pull_figures(float(SIMPLE), [near(1)] * 3, SIMPLE)


# frequency measurement

def test_fitted_frequency_of_jittered_edges():
    period = 1.0 / 33e6
    edges = [index * period + (1e-12 if index % 2 else -1e-12) for index in range(120)]
    assert lock.fitted_frequency(edges, 0.0, 1.0) == pytest.approx(33e6, rel=1e-6)


def test_fitted_frequency_needs_edges():
    with pytest.raises(MeasureError):
        lock.fitted_frequency([0.0, 1e-8, 2e-8], 0.0, 1.0)


def test_frequencies_in_vector_order(tmp_path):
    path = record(tmp_path / "run.txt", {"v(ref_clk_ref)": steady(33e6), "v(ptat_clk_ptat)": steady(41e6)})
    reference, ptat = lock.ring_frequencies(path, ["v(ref_clk_ref)", "v(ptat_clk_ptat)"], VDD / 2, lock.MEASURE)
    assert reference == pytest.approx(33e6, rel=2e-6)
    assert ptat == pytest.approx(41e6, rel=2e-6)
    ratio, _, _ = lock.measure_ratio(path, ["v(ref_clk_ref)", "v(ptat_clk_ptat)"], VDD / 2, lock.MEASURE)
    assert ratio == pytest.approx(41.0 / 33.0, rel=4e-6)


def test_settled_ring_passes_the_first_look(tmp_path):
    path = record(tmp_path / "run.txt", {"v(clk)": settling(30e6, 1e-3, 0.2e-6)})
    frequency, = lock.ring_frequencies(path, ["v(clk)"], VDD / 2, lock.MEASURE)
    assert frequency == pytest.approx(30e6, rel=5e-6)


def test_settling_ring_fails_the_first_look(tmp_path):
    # 1000 ppm high at the enable and settling over 1 us, the lead-in runs 170 ppm above the window
    path = record(tmp_path / "run.txt", {"v(clk)": settling(30e6, 1e-3, 1e-6)})
    with pytest.raises(MeasureError, match="settling"):
        lock.ring_frequencies(path, ["v(clk)"], VDD / 2, lock.MEASURE)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "run.txt", {"v(clk)": steady(30e6)}, stop=3e-6)
    with pytest.raises(MeasureError, match="record ends"):
        lock.ring_frequencies(path, ["v(clk)"], VDD / 2, lock.MEASURE)


def test_stopped_ring_fails(tmp_path):
    path = record(tmp_path / "run.txt", {"v(clk)": steady(0.0)})
    with pytest.raises(MeasureError):
        lock.ring_frequencies(path, ["v(clk)"], VDD / 2, lock.MEASURE)


def test_missing_vector_fails(tmp_path):
    path = record(tmp_path / "run.txt", {"v(clk)": steady(30e6)})
    with pytest.raises(MeasureError):
        lock.ring_frequencies(path, ["v(ptat_clk_ptat)"], VDD / 2, lock.MEASURE)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        lock.ring_frequencies(str(tmp_path / "none.txt"), ["v(clk)"], VDD / 2, lock.MEASURE)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        lock.ring_frequencies(os.path.join(CASES, "lock_garbled.txt"), ["v(ref_clk_ref)"], VDD / 2, lock.MEASURE)


# simulation logs

def test_stopped_simulation_fails():
    with pytest.raises(MeasureError, match="Timestep too small"):
        lock.check_log(os.path.join(CASES, "lock_timestep.log"), 0)


def test_clean_log_passes_and_exit_code_counts():
    lock.check_log(os.path.join(CASES, "lock_clean.log"), 0)
    with pytest.raises(MeasureError):
        lock.check_log(os.path.join(CASES, "lock_clean.log"), 1)


# free copy of the analog top

def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_free_copy_moves_only_the_reference_ring():
    text = lock.free_analog(read_case("lock_analog_continued.spice"))
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", lock.FREE_ANALOG, *lock.ANALOG_PORTS, "REF_ENABLE"]
    assert "xring_ref VDD VSS REF_ENABLE VH_REF VL_REF CLK_REF ring_oscillator" in lines
    assert "xring_ptat VDD VSS WINDOW VH_PTAT VL_PTAT CLK_PTAT ring_oscillator" in lines
    assert "xcore VDD VSS ANALOG_EN VH_REF VL_REF VH_PTAT VL_PTAT current_core" in lines
    assert "cwire_analog_en ANALOG_EN VSS 10f" in lines


def test_free_copy_of_the_project_analog_top():
    with open(os.path.join(lock.ROOT, "spice", "dahrin_analog.spice")) as handle:
        text = lock.free_analog(handle.read())
    assert sum("REF_ENABLE" in line for line in text.splitlines()) == 2


@pytest.mark.parametrize("name", ["lock_analog_shared_enable.spice", "lock_analog_ports.spice"])
def test_unexpected_analog_top_fails(name):
    with pytest.raises(MeasureError):
        lock.free_analog(read_case(name))


def test_missing_analog_top_fails():
    with pytest.raises(MeasureError):
        lock.free_analog(read_case("lock_clean.log"))


# decks and table

def test_coupled_deck_delays_only_the_ptat_enable():
    text, vectors = lock.deck_text("run", "coupled", 37.5, lock.MEASURE, "header.spice", "cells.spice", 2.5e-9)
    assert vectors == ["v(both_clk_ref)", "v(both_clk_ptat)"]
    assert "vboth_window both_window_source 0 pwl(0 0 1.025e-07 0 1.035e-07 {vdd})" in text
    assert "vboth_ref_enable both_ref_enable_source 0 pwl(0 0 1e-07 0 1.01e-07 {vdd})" in text


def test_free_deck_holds_the_other_ring():
    text, vectors = lock.deck_text("run", "free", 37.5, lock.MEASURE, "header.spice", "cells.spice")
    assert vectors == ["v(ref_clk_ref)", "v(ptat_clk_ptat)"]
    assert "vref_window ref_window_source 0 0" in text
    assert "vptat_ref_enable ptat_ref_enable_source 0 0" in text
    assert "option temp=37.500000" in text
    assert "rshunt=1e12" in text and "method=gear" in text


def test_table_lists_failures():
    rows = [(Fraction(4, 3), {"t_star_c": 41.25, "offset_ppm": 101.0, "pull_ppm": 3.0, "pull_percent": 2.97,
                              "pull_mean_ppm": 1.0, "lock_range_ppm": 4.0}),
            (Fraction(3, 2), MeasureError("missed"))]
    table = lock.crossings_table("slow", rows).splitlines()
    assert table[2] == "| slow | 4:3 | 41.250 | 101.0 | 3.00 | 3.0 | 1.00 | 4.00 |"
    assert table[3].startswith("| slow | 3:2 | failed: missed")


def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert lock.main([]) == 1


class SteppedBench:
    def lock(self, simple):
        if simple == Fraction(3, 2):
            raise MeasureError("missed the offset")
        return {"t_star_c": 50.0, "offset_ppm": 99.0, "pull_ppm": 5.0, "pull_percent": 5.05,
                "pull_mean_ppm": 2.0, "lock_range_ppm": 6.0}

    def in_parallel(self, calls):
        return [call() for call in calls]


def test_stepping_records_every_crossing_and_its_failures(tmp_path):
    path = tmp_path / "crossings.md"
    figures, failed = lock.step_crossings(SteppedBench(), [Fraction(3, 2), Fraction(4, 3)], str(path), "fast")
    lines = path.read_text().splitlines()
    assert lines[2].startswith("| fast | 3:2 | failed: missed the offset")
    assert lines[3].startswith("| fast | 4:3 | 50.000 | 99.0 | 5.00 | 5.0 |")
    assert failed == [Fraction(3, 2)]
    assert figures == {"crossed": 2}


def test_stepping_reports_the_worst_pull(tmp_path):
    class Worse(SteppedBench):
        def lock(self, simple):
            figures = dict(super().lock(Fraction(4, 3)))
            figures["pull_percent"] = 17.0 if simple == Fraction(5, 4) else 3.0
            return figures

    figures, failed = lock.step_crossings(Worse(), [Fraction(4, 3), Fraction(5, 4), Fraction(6, 5)],
                                          str(tmp_path / "crossings.md"), "tt")
    assert not failed
    assert figures == {"crossed": 3, "pull_percent": 17.0}


def test_stepping_with_nothing_crossed(tmp_path):
    figures, failed = lock.step_crossings(SteppedBench(), [], str(tmp_path / "crossings.md"), "tt")
    assert not failed
    assert figures == {"crossed": 0, "pull_percent": 0.0}


# estimates and coupled phases, on a bench whose runs are a known function of temperature

class KnownBench(lock.Bench):
    """A bench whose free ratio follows ratio(T), and whose coupled runs pull it by
    pull_ppm(T, delay) toward the simple ratio 4:3; the coupled runs at the
    temperatures in failing stop."""

    def __init__(self, ratio, pull_ppm, failing=()):
        super().__init__("/nowhere", "header.spice", "cells.spice", VDD, lock.PHASES + 1)
        self.ratio, self.pull_ppm, self.failing = ratio, pull_ppm, failing
        self.calls = []
        self.survey_points = [(0.0, ratio(0.0)), (100.0, ratio(100.0))]

    def simulate(self, mode, temperature, timing, ptat_delay=0.0):
        self.calls.append((mode, round(temperature, 6), ptat_delay))
        ptat = ptat_at(temperature)
        if mode == "free":
            return self.ratio(temperature), ptat
        if any(abs(temperature - failed) < 1e-6 for failed in self.failing):
            raise MeasureError("coupled run stopped")
        return self.ratio(temperature) - 1e-6 * self.pull_ppm(temperature, ptat_delay) * 4 / 3, ptat


def ptat_at(temperature):
    return 30e6 * (1.0 + 0.002 * (temperature - 50.0))


def delays_from(temperature):
    return [index / (lock.PHASES * 3 * ptat_at(temperature)) for index in range(lock.PHASES)]


def coupled_delays(bench):
    return sorted(call[2] for call in bench.calls if call[0] == "coupled")


def bowed(temperature):
    """A parabola, which the third point of the estimates fits exactly."""
    return 1.18 + 0.0022 * temperature + 2e-6 * temperature ** 2


def wavy(temperature):
    """A parabola with a small cubic term, which the second estimate misses by 34 ppm."""
    return bowed(temperature) + 1e-8 * (temperature - 50.0) ** 3


def phase_pull(temperature, delay, amplitude=30.0):
    """A pull of amplitude (1 + cos) over the turn, read at the phase step that the delay is nearest."""
    turn = round(delay * lock.PHASES * 3 * ptat_at(temperature)) / lock.PHASES
    return amplitude * (1.0 + math.cos(2 * math.pi * turn))


def coupled_temperatures(bench):
    return [call[1] for call in bench.calls if call[0] == "coupled"]


def offset_ppm(ratio, temperature):
    return 1e6 * (ratio(temperature) / (4 / 3) - 1)


def test_straight_ratio_hits_at_once_and_runs_its_phases_after():
    print("checking a free ratio on a line, whose first estimate hits")
    bench = KnownBench(lambda temperature: 1.18 + 0.0024 * temperature, phase_pull)
    figures = bench.lock(Fraction(4, 3))
    assert abs(figures["offset_ppm"] - 100.0) <= 20.0
    assert [call[0] for call in bench.calls] == ["free"] + ["coupled"] * lock.PHASES
    assert set(coupled_temperatures(bench)) == {round(figures["t_star_c"], 6)}
    assert figures["pull_ppm"] == pytest.approx(60.0, rel=1e-6)


def test_bowed_ratio_runs_its_phases_beside_the_second_estimate():
    print("checking a bowed free ratio, whose second estimate carries the phases")
    bench = KnownBench(bowed, phase_pull)
    figures = bench.lock(Fraction(4, 3))
    free = [call for call in bench.calls if call[0] == "free"]
    assert len(free) == 2
    assert 100.0 - lock.SPECULATE_PPM < offset_ppm(bowed, free[0][1]) < 80.0
    assert abs(figures["offset_ppm"] - 100.0) <= 20.0
    assert coupled_temperatures(bench) == [free[1][1]] * lock.PHASES
    # the phases started beside the second estimate, timed from the first
    assert coupled_delays(bench) == pytest.approx(delays_from(free[0][1]), rel=1e-12)
    assert delays_from(free[0][1])[1] != pytest.approx(delays_from(free[1][1])[1], rel=1e-6)
    assert figures["t_star_c"] == pytest.approx(free[1][1], abs=1e-6)
    assert figures["pull_ppm"] == pytest.approx(60.0, rel=1e-6)


def test_missed_estimate_drops_its_phases():
    print("checking a second estimate that misses, whose phases must not be used")
    pulls = {}

    def pull_by_temperature(temperature, delay):
        # each temperature pulls by its own amount, so runs from a dropped one would show
        amplitude = pulls.setdefault(round(temperature, 6), 10.0 + 20.0 * len(pulls))
        return phase_pull(temperature, delay, amplitude)

    bench = KnownBench(wavy, pull_by_temperature)
    figures = bench.lock(Fraction(4, 3))
    free = [call[1] for call in bench.calls if call[0] == "free"]
    assert len(free) == 3
    assert abs(offset_ppm(wavy, free[1]) - 100.0) > 20.0
    temperatures = coupled_temperatures(bench)
    assert temperatures == [free[1]] * lock.PHASES + [free[2]] * lock.PHASES
    assert coupled_delays(bench) == pytest.approx(sorted(delays_from(free[0]) + delays_from(free[1])), rel=1e-12)
    assert figures["t_star_c"] == pytest.approx(free[2], abs=1e-6)
    assert figures["pull_ppm"] == pytest.approx(2 * pulls[free[2]], rel=1e-6)
    assert pulls[free[1]] != pulls[free[2]]


def test_failed_phase_of_a_dropped_estimate_is_left_out():
    print("checking that a stopped phase fails only at the estimate that is used")
    probe = KnownBench(wavy, phase_pull)
    probe.lock(Fraction(4, 3))
    dropped, used = coupled_temperatures(probe)[0], coupled_temperatures(probe)[-1]
    figures = KnownBench(wavy, phase_pull, failing=(dropped,)).lock(Fraction(4, 3))
    assert figures["t_star_c"] == pytest.approx(used, abs=1e-6)
    with pytest.raises(MeasureError, match="coupled run stopped"):
        KnownBench(wavy, phase_pull, failing=(used,)).lock(Fraction(4, 3))
