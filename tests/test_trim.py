"""Mismatch set figure tests"""

import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trim  # noqa: E402
from trim import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.2
TEMPERATURES = np.arange(0.0, 101.0, 5.0)


def case(name):
    return os.path.join(CASES, name)


def write_sweep(folder, supply, currents):
    master_ref, master_ptat = (trim.CHANNELS[name]["master"] for name in ("ref", "ptat"))
    with open(os.path.join(folder, trim.sweep_file(supply)), "w") as handle:
        handle.write(f"temp-sweep {master_ref} {master_ptat}\n")
        for temperature, ref, ptat in zip(TEMPERATURES, currents["ref"], currents["ptat"]):
            handle.write(f"{temperature:.8e} {ref:.12e} {ptat:.12e}\n")


def write_run(folder, ring, supply, index, currents, frequency, stop=trim.STOP, phase=0.25):
    """A run file whose clock is a sine of the given frequency, first rising `phase` periods after the enable."""
    time = np.arange(0.0, stop + 1e-13, 0.05e-9)
    angle = 2 * math.pi * (frequency * np.clip(time - trim.ENABLE_AT, 0.0, None) - phase)
    clock = 0.5 * VDD * (1 + np.sin(angle))
    clock[time < trim.ENABLE_AT] = 0.0
    master_ref, master_ptat = (trim.CHANNELS[name]["master"] for name in ("ref", "ptat"))
    with open(os.path.join(folder, trim.run_file(ring, supply, index)), "w") as handle:
        handle.write(f"time {trim.CHANNELS[ring]['clock']} {master_ref} {master_ptat}\n")
        for moment, level in zip(time, clock):
            handle.write(f"{moment:.12e} {level:.9e} {currents['ref']:.12e} {currents['ptat']:.12e}\n")


def write_wake(folder, middle, error=0.01, tau=5e-6):
    time = np.arange(0.0, trim.WAKE_STOP + 1e-12, trim.WAKE_STEP)
    enable = np.where(time >= trim.WAKE_AT, VDD, 0.0)
    shape = np.where(time >= trim.WAKE_AT, 1 + error * np.exp(-(time - trim.WAKE_AT) / tau), 0.0)
    master_ref, master_ptat = (trim.CHANNELS[name]["master"] for name in ("ref", "ptat"))
    with open(os.path.join(folder, trim.WAKE_FILE), "w") as handle:
        handle.write(f"time v(analog_en) {master_ref} {master_ptat}\n")
        for moment, level, factor in zip(time, enable, shape):
            handle.write(f"{moment:.12e} {level:.6e} {middle['ref'] * factor:.12e} {middle['ptat'] * factor:.12e}\n")


def write_noise(folder, densities=None):
    """White noise at each bias node, 20 nV/rtHz unless densities[node] says otherwise."""
    frequencies = np.logspace(0, 8, 81)
    for ring in trim.CHANNELS:
        for node in trim.NOISE_NODES:
            density = (densities or {}).get(node, 20e-9)
            with open(os.path.join(folder, trim.noise_file(ring, node)), "w") as handle:
                handle.write("frequency onoise_spectrum\n")
                for frequency in frequencies:
                    handle.write(f"{frequency:.8e} {density:.8e}\n")


def write_bias(folder, name="trim_bias.txt"):
    """A bias file with gm / I of 20 and 10 /V at REF's vh and vl, and 15 and 25 /V at PTAT's."""
    shutil.copy(case(name), os.path.join(folder, trim.BIAS_FILE))


def sweep_currents(ref_ppm=0.0, ptat_ppm=2470.0):
    offset = TEMPERATURES - 50.0
    return {
        "ref": 0.5e-6 * (1 + ref_ppm * 1e-6 * offset),
        "ptat": 0.45e-6 * (1 + ptat_ppm * 1e-6 * offset),
    }


def write_sample(folder, periods, ref_ppm=0.0, ptat_ppm=2470.0, vdd=VDD, supply_step=0.0, plan=trim.TRIM_PLAN):
    """Sweeps, ring runs, wake and noise of a sample whose rings follow periods[ring](current, supply)."""
    currents = sweep_currents(ref_ppm, ptat_ppm)
    for supply in trim.SUPPLIES:
        write_sweep(folder, supply, {name: values * (1 + supply_step * (supply - 1.2))
                                     for name, values in currents.items()})
    reference = {name: float(np.interp(plan[0], TEMPERATURES, values)) for name, values in currents.items()}
    middle = {name: float(values[10]) for name, values in currents.items()}
    for supply in trim.SUPPLIES:
        for index, factor in enumerate(trim.supply_levels(supply, vdd, plan[1])):
            level = {name: factor * reference[name] for name in reference}
            for ring in trim.CHANNELS:
                write_run(folder, ring, supply, index, level, 1 / periods[ring](level[ring], supply))
    write_wake(folder, middle)
    write_noise(folder)
    write_bias(folder)
    return currents


def gain_periods(gains):
    return {ring: (lambda current, supply, gain=gain: 1 / (gain * current)) for ring, gain in gains.items()}


def measure(folder, vdd=VDD):
    return trim.measure(folder, vdd, 27.0, 1)[1]


# first-order coefficient

@pytest.mark.parametrize("coefficient", [0.0, 170.0, -300.0, 2470.0])
def test_first_order_of_known_line(coefficient):
    print(f"fitting a line of {coefficient} ppm/K")
    values = 0.5e-6 * (1 + coefficient * 1e-6 * (TEMPERATURES - 50.0))
    assert trim.first_order_ppm(TEMPERATURES, values) == pytest.approx(coefficient, abs=1e-6)


def test_first_order_keeps_sign_and_ignores_level():
    print("checking sign and level of the fit")
    rising = 0.5e-6 * (1 + 200e-6 * (TEMPERATURES - 50.0))
    assert trim.first_order_ppm(TEMPERATURES, rising) > 199
    assert trim.first_order_ppm(TEMPERATURES, rising[::-1]) < -199
    assert trim.first_order_ppm(TEMPERATURES, 3 * rising) == pytest.approx(200.0, abs=1e-6)


def test_first_order_rejects_bad_input():
    print("checking short, unequal and flat inputs")
    with pytest.raises(MeasureError):
        trim.first_order_ppm([0.0, 100.0], [1.0, 1.1])
    with pytest.raises(MeasureError):
        trim.first_order_ppm(TEMPERATURES, np.ones(TEMPERATURES.size - 1))
    with pytest.raises(MeasureError):
        trim.first_order_ppm(np.full(5, 27.0), np.ones(5))


# frequency from edges

def test_mean_frequency_of_known_edges():
    print("fitting the period of evenly spaced and jittered edges")
    period = 1 / 32e6
    edges = np.arange(20) * period + 0.3e-6
    assert trim.mean_frequency(edges) == pytest.approx(32e6, rel=1e-12)
    jitter = np.where(np.arange(20) % 2, 50e-12, -50e-12)
    assert trim.mean_frequency(edges + jitter) == pytest.approx(32e6, rel=2e-4)


def test_mean_frequency_needs_edges():
    print("checking too few edges")
    with pytest.raises(MeasureError):
        trim.mean_frequency(np.arange(trim.MINIMUM_EDGES - 1) * 30e-9)


def test_window_holds_six_edges_of_a_slow_ring():
    print("measuring an 18 MHz clock over the bench's ring window")
    time = np.arange(0.0, trim.STOP + 1e-13, 0.05e-9)
    phase = 2 * math.pi * 18e6 * np.clip(time - trim.ENABLE_AT, 0.0, None)
    clock = 0.5 * VDD * (1 + np.sin(phase))
    start = trim.ENABLE_AT + trim.SETTLE
    edges = [edge for edge in trim.ringmeter.crossings(list(time), list(clock), 0.5 * VDD) if edge >= start]
    assert len(edges) >= 6
    assert trim.ring_frequency(time, clock, start) == pytest.approx(18e6, rel=1e-4)


def test_ring_frequency_skips_the_start():
    print("measuring a clock that changes frequency before the window")
    time = np.arange(0.0, 1.5e-6, 0.05e-9)
    frequency = np.where(time < 0.5e-6, 20e6, 30e6)
    phase = 2 * math.pi * np.cumsum(frequency) * 0.05e-9
    clock = 0.5 * VDD * (1 + np.sin(phase))
    assert trim.ring_frequency(time, clock, 0.55e-6) == pytest.approx(30e6, rel=1e-4)


# whole sample on made-up curves

def test_sample_with_known_answer(tmp_path):
    print("measuring a sample with gains of 64 and 80 MHz/uA")
    gains = {"ref": 64e12, "ptat": 80e12}
    currents = write_sample(str(tmp_path), gain_periods(gains))
    figures = measure(str(tmp_path))
    expected_0c = gains["ptat"] * currents["ptat"][0] / (gains["ref"] * currents["ref"][0])
    expected_100c = gains["ptat"] * currents["ptat"][-1] / (gains["ref"] * currents["ref"][-1])
    assert figures["ratio_0c"] == pytest.approx(expected_0c, rel=2e-4)
    assert figures["ratio_100c"] == pytest.approx(expected_100c, rel=2e-4)
    assert figures["gain_ratio"] == pytest.approx(80 / 64, rel=2e-4)
    assert figures["iref_ppm_per_k"] == pytest.approx(0.0, abs=1e-6)
    assert figures["iptat_ppm_per_k"] == pytest.approx(2470.0, abs=1e-6)
    assert figures["f_ref_mhz"] == pytest.approx(32.0, rel=2e-4)
    assert figures["f_ptat_mhz"] == pytest.approx(36.0, rel=2e-4)


def test_swapped_channels_are_told_apart(tmp_path):
    print("measuring the same sample with the two ring gains exchanged")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    straight = measure(str(tmp_path))
    write_sample(str(tmp_path), gain_periods({"ref": 80e12, "ptat": 64e12}))
    swapped = measure(str(tmp_path))
    assert straight["gain_ratio"] == pytest.approx(1.25, rel=2e-4)
    assert swapped["gain_ratio"] == pytest.approx(0.8, rel=2e-4)
    assert swapped["ratio_0c"] == pytest.approx(straight["ratio_0c"] * 0.64, rel=2e-4)


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_period_with_offset_and_supply_is_fitted(tmp_path, vdd):
    print(f"fitting rings with T = a V / 1.2 / I + b(V) at a corner supply of {vdd} V")

    def period(a, current, supply):
        return a * supply / 1.2 / current + 8e-9 * (1 + 0.5 * (supply - 1.2))

    periods = {"ref": lambda current, supply: period(1.6e-14, current, supply),
               "ptat": lambda current, supply: period(1.5e-14, current, supply)}
    currents = write_sample(str(tmp_path), periods, vdd=vdd, supply_step=0.03)
    result, figures = trim.measure(str(tmp_path), vdd, 27.0, 1)
    for ring, a in (("ref", 1.6e-14), ("ptat", 1.5e-14)):
        for supply in trim.SUPPLIES:
            tag = trim.model_fit.supply_tag(supply)
            assert result[f"{ring}_a_{tag}"] == pytest.approx(a * supply / 1.2, rel=2e-4)
            assert result[f"{ring}_b_{tag}"] == pytest.approx(8e-9 * (1 + 0.5 * (supply - 1.2)), rel=2e-3)
    assert result["ref_s1"] == pytest.approx(0.03, rel=1e-6)
    scale = 1 + 0.03 * (vdd - 1.2)
    ref = period(1.6e-14, currents["ref"][0] * scale, vdd)
    ptat = period(1.5e-14, currents["ptat"][0] * scale, vdd)
    assert figures["ratio_0c"] == pytest.approx(ref / ptat, rel=2e-4)


@pytest.mark.parametrize("temperature", [27.0, 85.0])
def test_close_levels_about_one_temperature(tmp_path, temperature):
    print(f"fitting rings run at 0.96 and 1.04 of their current at {temperature} C")
    plan = (temperature, (0.96, 1.04))
    periods = {"ref": lambda current, supply: 1.6e-14 / current + 8e-9,
               "ptat": lambda current, supply: 1.5e-14 / current + 6e-9}
    write_sample(str(tmp_path), periods, plan=plan)
    result = trim.parameters(str(tmp_path), VDD, 27.0, 1, trim.RECORD, plan)
    assert result["ref_a_1p20"] == pytest.approx(1.6e-14, rel=5e-3)
    assert result["ptat_b_1p20"] == pytest.approx(6e-9, rel=5e-2)
    # the same runs read against the trim's plan miss their levels
    with pytest.raises(MeasureError, match="injection"):
        trim.parameters(str(tmp_path), VDD, 27.0, 1)


def test_reference_current_between_sweep_points():
    print("reading a sweep between its points, at its ends and outside it")
    currents = 1e-6 * (1 + 0.01 * TEMPERATURES)
    assert trim.current_at(TEMPERATURES, currents, 27.0) == pytest.approx(1.27e-6, rel=1e-12)
    assert trim.current_at(TEMPERATURES, currents, 0.0) == pytest.approx(1e-6, rel=1e-12)
    assert trim.current_at(TEMPERATURES, currents[::-1], 27.0) == pytest.approx(1.73e-6, rel=1e-12)
    with pytest.raises(MeasureError):
        trim.current_at(TEMPERATURES, currents, 101.0)
    with pytest.raises(MeasureError):
        trim.current_at(TEMPERATURES[::-1], currents, 27.0)


def test_wake_noise_and_start_are_fitted(tmp_path):
    print("fitting the wake, the noise and the PTAT ring's first edge")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    result, _ = trim.measure(str(tmp_path), VDD, 27.0, 1)
    assert result["ref_wake_error"] == pytest.approx(0.01, rel=2e-2)
    assert result["ptat_wake_tau"] == pytest.approx(5e-6, rel=2e-2)
    assert result["ptat_start_fraction"] == pytest.approx(0.25, abs=5e-3)
    # rings with no b, so the whole period follows the current
    window = 1024 / 32e6
    voltage = 20e-9 * math.sqrt(1 / (2 * window))
    assert result["ref_noise_sigma"] == pytest.approx(math.hypot(20 * voltage, 10 * voltage), rel=5e-2)


def test_noise_takes_each_node_gm_over_current_and_the_period_share(tmp_path):
    print("converting 20 and 40 nV/rtHz at vh and vl, with a / I of 32 ns against b of 8 ns for REF")
    periods = {"ref": lambda current, supply: 1.6e-14 / current + 8e-9,
               "ptat": lambda current, supply: 1.5e-14 / current + 6e-9}
    write_sample(str(tmp_path), periods)
    write_noise(str(tmp_path), {"vh": 20e-9, "vl": 40e-9})
    result, figures = trim.measure(str(tmp_path), VDD, 27.0, 1)

    # both nodes seen over one window at 1 / 40 ns
    frequencies = np.logspace(0, 8, 81)
    window = 1024 * 40e-9
    vh, vl = (trim.model_fit.window_noise(frequencies, np.full(81, density), window) for density in (20e-9, 40e-9))

    # REF carries a flat 0.5 uA, PTAT 0.45 uA at 2470 ppm/K from 50 C, both read at the bench's 27 C
    ref_share = 32e-9 / 40e-9
    ptat_fast = 1.5e-14 / (0.45e-6 * (1 + 2470e-6 * (27.0 - 50.0)))
    ptat_share = ptat_fast / (ptat_fast + 6e-9)
    assert result["ref_noise_sigma"] == pytest.approx(ref_share * math.hypot(20 * vh, 10 * vl), rel=2e-3)
    assert result["ptat_noise_sigma"] == pytest.approx(ptat_share * math.hypot(15 * vh, 25 * vl), rel=2e-3)
    assert figures["ref_noise_ppm"] == pytest.approx(result["ref_noise_sigma"] * 1e6, rel=1e-12)
    assert figures["ptat_noise_ppm"] == pytest.approx(result["ptat_noise_sigma"] * 1e6, rel=1e-12)


def test_bias_file_gives_each_diode_gm_over_current():
    print("reading gm / I of four diodes from an operating point file")
    bias = trim.read_bias(case("trim_bias.txt"), 27.0)
    assert bias == {"ref": {"vh": pytest.approx(20.0), "vl": pytest.approx(10.0)},
                    "ptat": {"vh": pytest.approx(15.0), "vl": pytest.approx(25.0)}}


@pytest.mark.parametrize("name", ["trim_bias_garbled.txt", "trim_bias_cut.txt", "trim_bias_missing.txt",
                                  "trim_bias_negative.txt", "trim_bias_steep.txt", "trim_sweep_cut.txt",
                                  "absent.txt"])
def test_bad_bias_file_fails(name):
    print(f"reading {name} as an operating point file")
    with pytest.raises(MeasureError):
        trim.read_bias(case(name), 27.0)


def test_steep_diode_is_read_where_q_over_kt_allows():
    print("reading 40 /V at 0 C, which lies above q / kT only at 27 C")
    assert trim.read_bias(case("trim_bias_steep.txt"), 0.0)["ref"]["vl"] == pytest.approx(40.0)


@pytest.mark.parametrize("name", ["trim_bias_missing.txt", "trim_bias_garbled.txt"])
def test_sample_without_gm_over_current_fails(tmp_path, name):
    print(f"fitting a sample whose operating point file is {name}")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    write_bias(str(tmp_path), name)
    with pytest.raises(MeasureError, match="trim_bias"):
        measure(str(tmp_path))


# figures of a fitted model

def known_model(ref_c1=-1e-3, ref_s1=0.1):
    """Rings of T = a V / 1.2 / I + b on currents i0 (1 + c1 (T - 50)) (1 + s1 (V - 1.2))."""
    result = {"ref_noise_sigma": 2e-3, "ptat_noise_sigma": 3e-3}
    for ring, i0, c1, s1, a, b in (("ref", 0.5e-6, ref_c1, ref_s1, 1.6e-14, 8e-9),
                                   ("ptat", 0.55e-6, 2.5e-3, 0.0, 1.5e-14, 6e-9)):
        result.update({f"{ring}_i0": i0, f"{ring}_c1": c1, f"{ring}_c2": 0.0, f"{ring}_c3": 0.0, f"{ring}_s1": s1})
        for supply in trim.SUPPLIES:
            result[f"{ring}_a_{trim.model_fit.supply_tag(supply)}"] = a * supply / 1.2
            result[f"{ring}_b_{trim.model_fit.supply_tag(supply)}"] = b
    return result


def model_figures(tmp_path, result, vdd=VDD):
    write_sweep(str(tmp_path), min(trim.SUPPLIES, key=lambda supply: abs(supply - vdd)), sweep_currents())
    return trim.figures(str(tmp_path), result, vdd)


@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_ratio_at_50c_of_known_model(tmp_path, vdd):
    print(f"reading f_PTAT / f_REF at 50 C and {vdd} V")
    figures = model_figures(tmp_path, known_model(), vdd)
    ref = 1.6e-14 * vdd / 1.2 / (0.5e-6 * (1 + 0.1 * (vdd - 1.2))) + 8e-9
    ptat = 1.5e-14 * vdd / 1.2 / 0.55e-6 + 6e-9
    assert figures["ratio_50c"] == pytest.approx(ref / ptat, rel=1e-9)
    assert figures["ratio_50c"] > 1.1
    assert figures["gain_ratio"] > 0


@pytest.mark.parametrize("ref_c1, ref_s1, temperature, supply", [(-1e-3, 0.1, 100.0, 1.32), (1e-3, 2.0, 0.0, 1.08)])
def test_lowest_reference_frequency_of_known_model(tmp_path, ref_c1, ref_s1, temperature, supply):
    print(f"finding the lowest f_REF, which lies at {temperature:g} C and {supply} V")
    figures = model_figures(tmp_path, known_model(ref_c1, ref_s1))
    current = 0.5e-6 * (1 + ref_c1 * (temperature - 50.0)) * (1 + ref_s1 * (supply - 1.2))
    expected = 1e-6 / (1.6e-14 * supply / 1.2 / current + 8e-9)
    assert figures["f_ref_min_mhz"] == pytest.approx(expected, rel=1e-9)
    # the PTAT ring's lowest frequency lies elsewhere, and the corner's f_REF above
    ptat_lowest = 1e-6 / (1.5e-14 * 1.32 / 1.2 / (0.55e-6 * 0.875) + 6e-9)
    assert figures["f_ref_min_mhz"] != pytest.approx(ptat_lowest, rel=1e-2)
    assert figures["f_ref_min_mhz"] < figures["f_ref_mhz"]


def test_figures_print_as_signoff_reads_them(tmp_path, capsys):
    print("printing a known model's figures")
    figures = model_figures(tmp_path, known_model())
    assert trim.ringmeter.report("trim", figures) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["ratio_50c"]) == pytest.approx(figures["ratio_50c"], rel=1e-5)
    assert float(lines["f_ref_min_mhz"]) == pytest.approx(figures["f_ref_min_mhz"], rel=1e-5)
    assert "gain_ratio" in lines


# conditions of the trim

def test_insertions_share_a_noise_group_and_readings_do_not():
    print("checking the noise groups of the trim's conditions")
    conditions = trim.trim_conditions()
    count = len(trim.INSERTIONS_C) * trim.INSERTION_CONVERSIONS
    insertions, readings = conditions[:count], conditions[count:]
    for index, temperature in enumerate(trim.INSERTIONS_C):
        block = insertions[index * trim.INSERTION_CONVERSIONS:(index + 1) * trim.INSERTION_CONVERSIONS]
        assert {condition[:2] for condition in block} == {(temperature, trim.TRIM_SUPPLY)}
        assert {condition[2] for condition in block} == {index}
    groups = [condition[2] for condition in readings]
    assert groups == list(range(len(trim.INSERTIONS_C), len(trim.INSERTIONS_C) + len(readings)))
    assert len(readings) == len(trim.READINGS_C) * len(trim.SUPPLIES)


def test_model_holds_noise_over_each_insertion(tmp_path):
    print("running a model with 1 % noise through the trim's conditions")
    lines = [line for line in open(case("model_typical.params")).read().splitlines()
             if not line.startswith(("ref_noise_sigma ", "ptat_noise_sigma "))]
    parameters = tmp_path / "noisy.params"
    parameters.write_text("\n".join(lines + ["ref_noise_sigma 1e-2", "ptat_noise_sigma 1e-2"]) + "\n")
    binary = trim.model_fit.compile_runner(str(tmp_path))
    rows = trim.model_fit.run_model(binary, str(tmp_path), str(parameters), trim.trim_conditions(), 17)
    count = trim.INSERTION_CONVERSIONS
    cold, hot = rows[:count], rows[count:2 * count]
    assert all(row == cold[0] for row in cold) and all(row == hot[0] for row in hot)
    readings = rows[2 * count:]
    assert len({row[3] for row in readings}) == len(readings)


# deck

def test_deck_reads_each_diode_before_the_noise(tmp_path):
    print("writing the deck for a ring with its local bias diodes")
    deck = trim.write_deck(str(tmp_path), "/run/header.spice", case("trim_ring_diodes.spice"), VDD, 27.0)
    with open(deck) as handle:
        text = handle.read()
    lines = text.splitlines()
    assert "let gm_ref_vh = @n.xdut.xring_ref.xm_diode_p.nsg13_lv_pmos[gm]" in lines
    assert "let ids_ptat_vl = @n.xdut.xring_ptat.xm_diode_n.nsg13_lv_nmos[ids]" in lines
    written = next(line for line in lines if line.startswith(f"wrdata {trim.BIAS_FILE} "))
    assert written.split()[2:] == [name for ring in trim.CHANNELS for node in trim.NOISE_NODES
                                   for name in trim.bias_vectors(ring, node)]
    assert lines.index("save all") < lines.index("op", lines.index("save all")) < lines.index(written) < \
        next(index for index, line in enumerate(lines) if line.startswith("noise "))


@pytest.mark.parametrize("change", ["missing", "wrong gate", "wrong model"])
def test_deck_for_ring_without_its_diodes_fails(tmp_path, change):
    print(f"writing the deck for a ring with its PMOS diode {change}")
    with open(case("trim_ring_diodes.spice")) as handle:
        text = handle.read()
    line = next(line for line in text.splitlines() if line.startswith("XM_DIODE_P "))
    changed = {"missing": "", "wrong gate": line.replace("VH_RING VH_RING VDD", "VH_RING VL_RING VDD"),
               "wrong model": line.replace("sg13_lv_pmos", "sg13_hv_pmos")}[change]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace(line, changed))
    with pytest.raises(MeasureError, match="XM_DIODE_P"):
        trim.write_deck(str(tmp_path), "/run/header.spice", str(netlist), VDD, 27.0)


@pytest.mark.parametrize("ptat_ppm", [2470.0, -1500.0])
def test_min_and_max_in_both_orders(tmp_path, ptat_ppm):
    print(f"checking the ratio band with I_PTAT at {ptat_ppm} ppm/K")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}), ptat_ppm=ptat_ppm)
    figures = measure(str(tmp_path))
    assert figures["ratio_0c"] != pytest.approx(figures["ratio_100c"], rel=1e-2)
    assert figures["ratio_min"] == min(figures["ratio_0c"], figures["ratio_100c"])
    assert figures["ratio_max"] == max(figures["ratio_0c"], figures["ratio_100c"])
    cold_is_low = ptat_ppm > 0
    assert bool(figures["ratio_min"] == figures["ratio_0c"]) is cold_is_low


def test_level_missed_by_the_injection_fails(tmp_path):
    print("checking a run whose master current did not move")
    currents = write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    middle = {name: float(values[10]) for name, values in currents.items()}
    write_run(str(tmp_path), "ptat", VDD, 0, middle, 36e6)
    with pytest.raises(MeasureError, match="injection"):
        measure(str(tmp_path))


# missing and garbled ngspice output

@pytest.mark.parametrize("name", ["run", "wake", "noise", "bias"])
def test_missing_file_fails(tmp_path, name):
    print(f"checking a sample with its {name} file missing")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    removed = {"run": trim.run_file("ref", 1.32, 0), "wake": trim.WAKE_FILE,
               "noise": trim.noise_file("ptat", "vl"), "bias": trim.BIAS_FILE}[name]
    os.remove(os.path.join(str(tmp_path), removed))
    with pytest.raises(MeasureError, match="no such file"):
        measure(str(tmp_path))


def test_short_run_fails(tmp_path):
    print("checking a ring run that ended early")
    currents = write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    level = {name: 1.15 * float(values[10]) for name, values in currents.items()}
    write_run(str(tmp_path), "ref", VDD, 1, level, 36.8e6, stop=0.8 * trim.STOP)
    with pytest.raises(MeasureError, match="ended"):
        measure(str(tmp_path))


def test_garbled_noise_fails(tmp_path):
    print("checking a noise file with a word in place of a number")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    with open(os.path.join(str(tmp_path), trim.noise_file("ref", "vh")), "a") as handle:
        handle.write("2e8 loud\n")
    with pytest.raises(MeasureError):
        measure(str(tmp_path))


@pytest.mark.parametrize("name", ["trim_sweep_garbled.txt", "trim_sweep_cut.txt", "trim_sweep_nan.txt"])
def test_garbled_sweep_fails(name):
    print(f"reading {name}")
    with pytest.raises(MeasureError):
        trim.load_table(case(name), "temp-sweep")


def test_sweep_with_wrong_range_fails(tmp_path):
    print("checking a sweep that stops short of 100 C")
    write_sample(str(tmp_path), gain_periods({"ref": 64e12, "ptat": 80e12}))
    path = os.path.join(str(tmp_path), trim.sweep_file(1.08))
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[:-1])
    with pytest.raises(MeasureError, match="sweep"):
        measure(str(tmp_path))


def test_wrong_scale_fails(tmp_path):
    print("checking a sweep file read as a transient")
    with pytest.raises(MeasureError, match="header"):
        trim.load_table(case("trim_sweep_cut.txt"), "time")


def test_log_with_stopped_run_fails():
    print("checking the ngspice logs")
    with pytest.raises(MeasureError, match="Timestep too small"):
        trim.check_log(case("trim_timestep.log"))
    trim.check_log(case("trim_clean.log"))


# split of the analog top

def test_reference_ring_enable_is_brought_out():
    print("splitting the reference ring's enable from ANALOG_EN")
    with open(case("trim_analog.spice")) as handle:
        analog = handle.read()
    with open(case("trim_cells.spice")) as handle:
        cells = handle.read()
    ports, text = trim.split_analog(analog, cells)
    assert ports == ["VDD", "VSS", "ANALOG_EN", "WINDOW", "CLK_REF", "CLK_PTAT", "REF_ENABLE"]
    lines = text.splitlines()
    assert "xring_ref VDD VSS REF_ENABLE VH_REF VL_REF CLK_REF ring_oscillator" in lines
    assert "xring_ptat VDD VSS WINDOW VH_PTAT VL_PTAT CLK_PTAT ring_oscillator" in lines
    assert lines[0].startswith(".subckt dahrin_analog_split ")
    assert lines[-1] == ".ends dahrin_analog_split"


def test_split_without_reference_ring_fails():
    print("checking an analog top whose rings drive no CLK_REF")
    with open(case("trim_analog.spice")) as handle:
        analog = handle.read().replace("CLK_REF", "CLOCK_A")
    with open(case("trim_cells.spice")) as handle:
        cells = handle.read()
    with pytest.raises(MeasureError):
        trim.split_analog(analog, cells)


def test_run_outside_signoff_fails(monkeypatch):
    print("checking a run with no signoff environment")
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1


# master current of a hierarchical or an extracted core

def test_hierarchical_core_is_included_and_probed_by_name(tmp_path):
    print("checking the masters of a netlist without current_core")
    with open(case("trim_cells.spice")) as handle:
        cells = handle.read()
    own = tmp_path / "current_core.spice"
    own.write_text(".subckt current_core VDD VSS\n.ends current_core\n")
    include, expressions = trim.master_expressions(cells, str(own))
    assert include == f".include {own}"
    assert expressions["ref"][0] == "@n.xdut.xcore.xref_mirror.xmmaster.nsg13_lv_pmos[ids]"
    assert expressions["ptat"][0] == "@n.xdut.xcore.xptat_mirror.xmmaster.nsg13_lv_pmos[ids]"


def test_extracted_master_is_the_sum_of_its_fingers(tmp_path):
    print("checking the masters of an extracted core, each channel on its own fingers")
    with open(case("extracted_core.spice")) as handle:
        cells = handle.read()
    own = tmp_path / "current_core.spice"
    own.write_text(".subckt current_core VDD VSS\n.ends current_core\n")
    include, expressions = trim.master_expressions(cells, str(own))
    assert include.startswith("*")
    ref, ref_probes = expressions["ref"]
    ptat, ptat_probes = expressions["ptat"]
    assert ref_probes == [f"@n.xdut.xcore.{name}.nsg13_lv_pmos[ids]" for name in ("x3", "x10", "x20", "x22")]
    assert ptat_probes == [f"@n.xdut.xcore.{name}.nsg13_lv_pmos[ids]" for name in ("x0", "x17", "x19")]
    assert ref == "(" + " + ".join(ref_probes) + ")"


def test_extracted_core_without_master_fails(tmp_path):
    print("checking an extracted core whose reference master is missing")
    with open(case("extracted_core.spice")) as handle:
        cells = handle.read().replace("VH_REF VH_REF VDD", "VH_REF VH_REF VSS")
    own = tmp_path / "current_core.spice"
    own.write_text(".subckt current_core VDD VSS\n.ends current_core\n")
    with pytest.raises(MeasureError):
        trim.master_expressions(cells, str(own))
