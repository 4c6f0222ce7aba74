"""Model parameter fit tests"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

TEMPERATURES = np.arange(0.0, 101.0, 5.0)
TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.params")


def typical_parameters():
    parameters = {name: 0.0 for name in model_fit.NAMES}
    parameters.update({
        "ref_i0": 0.5e-6, "ptat_i0": 0.55e-6, "ptat_c1": 2.5e-3, "seed": 1,
        "ref_wake_tau": 1e-6, "ptat_wake_tau": 1e-6, "ref_start_delay": 2e-6, "ptat_start_fraction": 0.5,
    })
    for channel, a in (("ref", 1.6e-14), ("ptat", 1.5e-14)):
        for supply in model_fit.SUPPLIES:
            parameters[f"{channel}_a_{model_fit.supply_tag(supply)}"] = a * supply / 1.2
            parameters[f"{channel}_b_{model_fit.supply_tag(supply)}"] = 8e-9
    return parameters


# currents against temperature and supply

def test_cubic_current_is_recovered():
    print("fitting a known cubic current")
    fit = {"i0": 0.5e-6, "c1": 2.47e-3, "c2": -4e-6, "c3": 3e-8}
    currents = model_fit.current_model(fit, TEMPERATURES)
    found = model_fit.current_fit(TEMPERATURES, currents)
    for name, value in fit.items():
        assert found[name] == pytest.approx(value, rel=1e-6)


def test_current_fit_keeps_sign_of_slope():
    print("fitting a falling and a rising current")
    rising = 0.5e-6 * (1 + 2e-3 * (TEMPERATURES - 50))
    assert model_fit.current_fit(TEMPERATURES, rising)["c1"] == pytest.approx(2e-3, rel=1e-6)
    assert model_fit.current_fit(TEMPERATURES, rising[::-1])["c1"] == pytest.approx(-2e-3, rel=1e-6)


def test_current_fit_refuses_bad_input():
    print("checking short, unequal and negative current sweeps")
    with pytest.raises(FitError):
        model_fit.current_fit(TEMPERATURES[:3], np.ones(3))
    with pytest.raises(FitError):
        model_fit.current_fit(TEMPERATURES, np.ones(TEMPERATURES.size - 1))
    with pytest.raises(FitError):
        model_fit.current_fit(TEMPERATURES, -np.ones(TEMPERATURES.size))


@pytest.mark.parametrize("s1", [0.02, -0.05])
def test_supply_coefficient_is_recovered(s1):
    print(f"fitting a supply coefficient of {s1} /V")
    nominal = 0.5e-6 * (1 + 2e-3 * (TEMPERATURES - 50))
    sweeps = {supply: nominal * (1 + s1 * (supply - 1.2)) for supply in model_fit.SUPPLIES}
    assert model_fit.supply_fit(sweeps) == pytest.approx(s1, rel=1e-9)


def test_supply_fit_needs_the_nominal_sweep():
    print("checking a supply fit without 1.2 V")
    with pytest.raises(FitError):
        model_fit.supply_fit({1.08: np.ones(3), 1.32: np.ones(3)})


# ring period

def test_ring_fit_of_known_period():
    print("fitting T = a / I + b through two and three points")
    a, b = 1.5e-14, 8e-9
    for currents in ([0.4e-6, 0.6e-6], [0.4e-6, 0.5e-6, 0.6e-6]):
        frequencies = [1 / (a / current + b) for current in currents]
        assert model_fit.ring_fit(currents, frequencies) == pytest.approx((a, b), rel=1e-9)


def test_ring_fit_tells_a_from_b():
    print("checking that a ring with no b gives b = 0 and a twice as fast ring half of a")
    currents = [0.4e-6, 0.6e-6]
    slow = model_fit.ring_fit(currents, [current / 3e-14 for current in currents])
    fast = model_fit.ring_fit(currents, [current / 1.5e-14 for current in currents])
    assert slow[0] == pytest.approx(2 * fast[0], rel=1e-9)
    assert abs(slow[1]) < 1e-15


def test_ring_fit_refuses_bad_points():
    print("checking one point, a close pair and a period that rises with current")
    with pytest.raises(FitError):
        model_fit.ring_fit([0.5e-6], [30e6])
    with pytest.raises(FitError):
        model_fit.ring_fit([0.5e-6, 0.501e-6], [30e6, 30.1e6])
    with pytest.raises(FitError):
        model_fit.ring_fit([0.4e-6, 0.6e-6], [30e6, 20e6])


def test_period_follows_supply_parabola():
    print("checking a and b between the three supplies")
    parameters = typical_parameters()
    current = 0.5e-6
    for supply in (1.08, 1.14, 1.2, 1.3):
        assert model_fit.period(parameters, "ref", current, supply) == pytest.approx(
            1.6e-14 * supply / 1.2 / current + 8e-9, rel=1e-12)


def test_ratio_of_known_rings():
    print("checking f_PTAT / f_REF at 50 C, and that it rises with temperature")
    parameters = typical_parameters()
    ref = 1.6e-14 / 0.5e-6 + 8e-9
    ptat = 1.5e-14 / 0.55e-6 + 8e-9
    assert model_fit.frequency_ratio(parameters, 50.0, 1.2) == pytest.approx(ref / ptat, rel=1e-12)
    assert model_fit.frequency_ratio(parameters, 100.0, 1.2) > model_fit.frequency_ratio(parameters, 0.0, 1.2)


# wake

@pytest.mark.parametrize("error", [0.02, -0.01])
def test_wake_of_known_exponential(error):
    print(f"fitting a wake error of {error} with a 4 us time constant")
    time = np.linspace(0, 61e-6, 1221)
    current = 0.5e-6 * (1 + error * np.exp(-(time - 1e-6) / 4e-6))
    found_error, tau = model_fit.wake_fit(time, current, 1e-6)
    assert found_error == pytest.approx(error, rel=1e-2)
    assert tau == pytest.approx(4e-6, rel=1e-2)


def test_steep_rise_is_fitted_from_the_window():
    print("fitting a rise of 1 us time constant that is still 0.4 % low at 6 us")
    time = np.linspace(0, 61e-6, 6101)
    current = 0.5e-6 * (1 - 20.0 * np.exp(-(time - 1e-6) / 1.0e-6))
    error, tau = model_fit.wake_fit(time, current, 1e-6)
    assert error == pytest.approx(-20.0, rel=0.05)
    assert tau == pytest.approx(1.0e-6, rel=0.02)


def test_early_rise_is_left_out():
    print("fitting a wake that rises fast and then settles slowly from above")
    time = np.linspace(0, 61e-6, 6101)
    current = 0.5e-6 * (1 - 10 * np.exp(-(time - 1e-6) / 0.3e-6) + 4e-4 * np.exp(-(time - 1e-6) / 8e-6))
    error, tau = model_fit.wake_fit(time, current, 1e-6)
    assert error == pytest.approx(4e-4, rel=0.1)
    assert tau == pytest.approx(8e-6, rel=0.1)


def test_settled_wake_gives_no_error():
    print("fitting a flat wake")
    time = np.linspace(0, 61e-6, 1221)
    assert model_fit.wake_fit(time, np.full(time.size, 0.5e-6), 1e-6)[0] == 0.0


def test_start_delay_of_known_ramp():
    print("finding the time to half current")
    time = np.linspace(0, 10e-6, 1001)
    current = 0.5e-6 * np.clip((time - 1e-6) / 2e-6, 0, 1)
    assert model_fit.start_delay(time, current, 1e-6) == pytest.approx(1e-6, abs=2e-8)


# noise

def test_white_noise_over_a_window():
    print("integrating white noise from one window to the next")
    frequencies = np.logspace(0, 8, 81)
    density = np.full(frequencies.size, 10e-9)
    window = 40e-6
    assert model_fit.window_noise(frequencies, density, window) == pytest.approx(
        10e-9 * math.sqrt(1 / (2 * window)), rel=2e-2)


def test_flicker_noise_stays_finite():
    print("integrating 1/f noise, whose Allan variance is 2 ln 2 h")
    frequencies = np.logspace(-3, 8, 111)
    density = np.sqrt(1e-12 / frequencies)
    assert model_fit.window_noise(frequencies, density, 40e-6) == pytest.approx(
        math.sqrt(2 * math.log(2) * 1e-12), rel=2e-2)


def test_noise_scales_with_density_and_window():
    print("checking a doubled density and a quadrupled window")
    frequencies = np.logspace(0, 8, 81)
    density = np.full(frequencies.size, 10e-9)
    single = model_fit.window_noise(frequencies, density, 40e-6)
    assert model_fit.window_noise(frequencies, 2 * density, 40e-6) == pytest.approx(2 * single, rel=1e-9)
    assert model_fit.window_noise(frequencies, density, 160e-6) == pytest.approx(single / 2, rel=3e-2)


def test_noise_refuses_bad_spectrum():
    print("checking a falling frequency axis and a negative density")
    with pytest.raises(FitError):
        model_fit.window_noise([3.0, 2.0, 1.0], [1e-9, 1e-9, 1e-9], 40e-6)
    with pytest.raises(FitError):
        model_fit.window_noise([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9], 40e-6)
    with pytest.raises(FitError):
        model_fit.window_noise([1.0, 2.0, 3.0], [1e-9, 0.0, 1e-9], 40e-6)


def test_gm_over_current_of_known_diode():
    print("reading gm / I of 17 uS at 1 uA, and of the same diode at twice the current")
    assert model_fit.gm_over_current(17e-6, 1e-6, 27.0) == pytest.approx(17.0, rel=1e-12)
    assert model_fit.gm_over_current(17e-6, 2e-6, 27.0) == pytest.approx(8.5, rel=1e-12)


@pytest.mark.parametrize("gm, current", [(0.0, 1e-6), (17e-6, 0.0), (-17e-6, 1e-6), (17e-6, -1e-6),
                                         (float("nan"), 1e-6), (17e-6, float("inf"))])
def test_gm_over_current_refuses_bad_point(gm, current):
    print(f"checking gm {gm} S at {current} A")
    with pytest.raises(FitError):
        model_fit.gm_over_current(gm, current, 27.0)


def test_gm_over_current_stays_below_q_over_kt():
    print("checking 40 /V, above q / kT at 27 C and below it at 0 C")
    with pytest.raises(FitError, match="q / kT"):
        model_fit.gm_over_current(40e-6, 1e-6, 27.0)
    assert model_fit.gm_over_current(40e-6, 1e-6, 0.0) == pytest.approx(40.0, rel=1e-12)


def test_period_share_of_known_ring():
    print("checking a / I / T of a ring with a / I = 32 ns and b = 8 ns")
    parameters = typical_parameters()
    assert model_fit.period_share(parameters, "ref", 50.0, 1.2) == pytest.approx(0.8, rel=1e-12)
    # the PTAT channel carries its own current, 10 % above its 50 C value at 90 C
    ptat = 1.5e-14 / (0.55e-6 * 1.1)
    assert model_fit.period_share(parameters, "ptat", 90.0, 1.2) == pytest.approx(ptat / (ptat + 8e-9), rel=1e-12)


def test_period_share_refuses_a_falling_period():
    print("checking a ring whose a is negative")
    parameters = typical_parameters()
    for supply in model_fit.SUPPLIES:
        parameters[f"ref_a_{model_fit.supply_tag(supply)}"] = -1.6e-14
    with pytest.raises(FitError):
        model_fit.period_share(parameters, "ref", 50.0, 1.2)


def test_frequency_noise_of_known_nodes():
    print("converting 1 and 3 uV at gm / I of 20 and 10 /V, with 0.8 of the period following the current")
    voltages = {"vh": 1e-6, "vl": 3e-6}
    gm_over_currents = {"vh": 20.0, "vl": 10.0}
    expected = 0.8 * math.hypot(20e-6, 30e-6)
    assert model_fit.frequency_noise(voltages, gm_over_currents, 0.8) == pytest.approx(expected, rel=1e-12)
    # each node takes its own gm / I, and the share is not its complement
    swapped = {"vh": 10.0, "vl": 20.0}
    assert model_fit.frequency_noise(voltages, swapped, 0.8) == pytest.approx(0.8 * math.hypot(10e-6, 60e-6), rel=1e-12)
    assert model_fit.frequency_noise(voltages, gm_over_currents, 0.2) == pytest.approx(expected / 4, rel=1e-12)


def test_frequency_noise_refuses_unmatched_nodes_or_share():
    print("checking a node without gm / I and a share of zero")
    with pytest.raises(FitError):
        model_fit.frequency_noise({"vh": 1e-6, "vl": 1e-6}, {"vh": 20.0}, 0.8)
    with pytest.raises(FitError):
        model_fit.frequency_noise({"vh": 1e-6}, {"vh": 20.0}, 0.0)


# parameter file and runner output

def test_parameter_file_round_trip(tmp_path):
    print("writing a parameter file and reading its names back")
    path = tmp_path / "model.params"
    model_fit.write_parameters(str(path), typical_parameters(), "test parameters")
    names = [line.split()[0] for line in path.read_text().splitlines() if not line.startswith("#")]
    assert names == list(model_fit.NAMES)


def test_parameter_file_refuses_missing_or_nan(tmp_path):
    print("checking a missing and a non-finite parameter")
    parameters = typical_parameters()
    del parameters["ptat_b_1p32"]
    with pytest.raises(FitError, match="ptat_b_1p32"):
        model_fit.write_parameters(str(tmp_path / "a.params"), parameters, "test")
    parameters = typical_parameters()
    parameters["ref_c2"] = float("nan")
    with pytest.raises(FitError):
        model_fit.write_parameters(str(tmp_path / "b.params"), parameters, "test")


def test_conversion_lines_are_read():
    print("reading two conversion lines")
    text = "conversion 25 1.2 1340 45.1 1339.6\nconversion 85 1.2 1480 44.2 1480.3\nrunner: 2 conversions\n"
    rows = model_fit.parse_conversions(text, 2)
    assert rows[0] == (25.0, 1.2, 1340.0, 45.1, 1339.6)
    assert rows[1][2] == 1480.0


def test_garbled_or_short_runner_output_fails():
    print("checking a garbled line, a missing summary and a short run")
    with pytest.raises(FitError):
        model_fit.parse_conversions("conversion 25 1.2 x 45 1339\nrunner: 1 conversions\n", 1)
    with pytest.raises(FitError):
        model_fit.parse_conversions("conversion 25 1.2 1340 45.1 1339.6\n", 1)
    with pytest.raises(FitError):
        model_fit.parse_conversions("conversion 25 1.2 1340 45.1 1339.6\nrunner: 1 conversions\n", 2)


# noise held over a noise group

def parameter_file(folder, sigma):
    """The typical parameters with both rings' noise sigma set."""
    lines = [line for line in open(TYPICAL).read().splitlines()
             if not line.startswith(("ref_noise_sigma ", "ptat_noise_sigma "))]
    path = os.path.join(folder, f"model_{sigma:g}.params")
    with open(path, "w") as handle:
        handle.write("\n".join(lines + [f"ref_noise_sigma {sigma:g}", f"ptat_noise_sigma {sigma:g}"]) + "\n")
    return path


@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("runner"))
    print("compiling the model runner")
    return folder, model_fit.compile_runner(folder)


def grouped_conditions():
    """Two insertions of 8 conversions at 25 C, then 8 readings at 25 C in groups of their own."""
    insertions = [(25.0, 1.2, group) for group in (0, 1) for _ in range(8)]
    return insertions + [(25.0, 1.2, group) for group in range(2, 10)]


def test_insertion_holds_one_noise_draw(runner):
    print("converting two insertions of 8 and 8 readings, all at 25 C, with 1 % noise")
    folder, binary = runner
    rows = model_fit.run_model(binary, folder, parameter_file(folder, 1e-2), grouped_conditions())
    first, second, readings = rows[:8], rows[8:16], rows[16:]
    # same code and time to DONE within an insertion
    assert all(row == first[0] for row in first)
    assert all(row == second[0] for row in second)
    # a new draw for every other group
    times = [row[3] for row in [first[0], second[0]] + readings]
    assert len(set(times)) == len(times)
    assert len({row[2] for row in readings}) > 1


def test_ungrouped_conditions_draw_each_conversion(runner):
    print("converting 8 times at 25 C without noise groups, with 1 % noise")
    folder, binary = runner
    rows = model_fit.run_model(binary, folder, parameter_file(folder, 1e-2), [(25.0, 1.2)] * 8)
    assert len({row[3] for row in rows}) == 8


def test_noise_draws_repeat_run_to_run(runner):
    print("converting the same groups twice, and once with another seed")
    folder, binary = runner
    parameters = parameter_file(folder, 1e-2)
    once = model_fit.run_model(binary, folder, parameters, grouped_conditions())
    again = model_fit.run_model(binary, folder, parameters, grouped_conditions())
    other = model_fit.run_model(binary, folder, parameters, grouped_conditions(), seed=18)
    assert once == again
    assert once != other


def test_quiet_model_ignores_groups(runner):
    print("converting with zero noise, with and without noise groups")
    folder, binary = runner
    parameters = parameter_file(folder, 0.0)
    grouped = model_fit.run_model(binary, folder, parameters, grouped_conditions())
    ungrouped = model_fit.run_model(binary, folder, parameters, [condition[:2] for condition in grouped_conditions()])
    assert grouped == ungrouped
    assert all(row == grouped[0] for row in grouped)
    assert abs(grouped[0][2] - grouped[0][4]) <= 1.0


@pytest.mark.parametrize("text", ["25 1.2 1\n25 1.2 0\n", "25 1.2 0\n25 1.2 1\n25 1.2\n25 1.2 1\n",
                                  "25 1.2 x\n", "25 1.2 -1\n", "25 1.2 2.5\n", "25 1.2 0 1\n"])
def test_bad_noise_group_fails(runner, text):
    print(f"converting at {text.strip()!r}")
    folder, binary = runner
    path = os.path.join(folder, "bad_conditions.txt")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["vvp", "-n", binary, f"+parameters={TYPICAL}", f"+conditions={path}"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode != 0
    assert "runner:" in result.stdout + result.stderr


@pytest.mark.parametrize("condition", [(25.0, 1.2, -1), (25.0, 1.2, 0.5), (25.0,), (25.0, 1.2, 0, 1)])
def test_bad_condition_is_refused_before_the_run(runner, condition):
    print(f"writing the condition {condition}")
    folder, binary = runner
    with pytest.raises(FitError):
        model_fit.run_model(binary, folder, TYPICAL, [condition])
