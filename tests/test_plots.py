"""Datasheet curve tests"""

import os
import shutil
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402
from plots import PlotError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUNS = {"tt": (1, 2), "slow": (3, 4)}
BASE_CODE = {"tt": 1200, "slow": 900}

# Edges and currents of the short whole-circuit record
EN_RISE, DONE, EN_FALL, STOP = 1e-6, 5e-6, 6e-6, 8e-6
IDLE_A, CONVERSION_A, RIPPLE_A, RIPPLE_HZ = 0.2e-6, 20e-6, 10e-6, 50e6
VDD = 1.2


def case(name):
    return os.path.join(CASES, name)


def expected_code(corner, sample, temperature, supply):
    return int(round(BASE_CODE[corner] + 2.3 * temperature + 100 * (supply - 1.2) + sample))


def error_of(sample, temperature):
    return 0.01 * sample * (temperature - 50) / 50


def write_readings(path, corner, sample, drop=None):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(plots.READINGS_HEADER) + "\n")
        for supply in plots.SUPPLIES:
            for temperature in plots.READINGS_C:
                if (temperature, supply) == drop:
                    continue
                error = error_of(sample, temperature)
                code = expected_code(corner, sample, temperature, supply)
                handle.write(f"{temperature:g} {supply:g} {code} {temperature + error:.4f} {error:.4f} "
                             f"{3 * error - 1:.4f}\n")


def top_record(sign=-1.0):
    """Uneven steps of 0.3 and 0.7 ns, a square ripple on the conversion current, and ramped edges."""
    steps = np.tile([0.3e-9, 0.7e-9], int(STOP / 1e-9) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= STOP]
    enable = np.interp(time, [0, EN_RISE - 1e-9, EN_RISE + 1e-9, EN_FALL - 1e-9, EN_FALL + 1e-9, STOP],
                       [0, 0, VDD, VDD, 0, 0])
    done = np.interp(time, [0, DONE - 1e-9, DONE + 1e-9, STOP], [0, 0, VDD, VDD])
    ripple = RIPPLE_A * np.sign(np.sin(2 * np.pi * RIPPLE_HZ * time))
    current = np.where((time >= EN_RISE) & (time < DONE), CONVERSION_A + ripple, IDLE_A)
    return time, enable, done, sign * current


def write_top(path, sign=-1.0):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    time, enable, done, current = top_record(sign)
    zeros = np.zeros((time.size, len(plots.TOP_HEADER) - 7))
    table = np.column_stack([time, enable, done, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time),
                             current, zeros])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(plots.TOP_HEADER), comments=" ")


def fake_run(folder):
    """Trim readings at two corners with two samples each, and the power and top benches at tt."""
    for corner, samples in RUNS.items():
        for sample in samples:
            write_readings(os.path.join(folder, "spec", "trim", f"{corner}_sample_{sample}", plots.READINGS_FILE),
                           corner, sample)
    write_top(os.path.join(folder, "spec", "power", "tt", plots.TOP_FILE))
    write_top(os.path.join(folder, "spec", "top", "tt", plots.TOP_FILE), sign=1.0)
    return folder


# Corner and sample from the path

def test_corner_and_sample_from_path():
    print("reading the corner and sample from run paths")
    assert plots.run_point("spec/trim/slow_sample_12/trim_readings.txt") == ("slow", 12)
    assert plots.run_point("spec/trim/fast_sample_3/trim_readings.txt") == ("fast", 3)
    assert plots.run_point("spec/power/tt/top.txt") == ("tt", 0)
    assert plots.run_point("spec/trim/tt_temp_27_sample_7/trim_readings.txt") == ("tt", 7)


@pytest.mark.parametrize("path", ["spec/trim/typical_sample_1/trim_readings.txt",
                                  "tt/spec/trim/slow_sample_1/trim_readings.txt",
                                  "spec/trim/tt_sample_x/trim_readings.txt"])
def test_unclear_path_fails(path):
    print(f"refusing {path}")
    with pytest.raises(PlotError):
        plots.run_point(path)


# Trim readings

def test_readings_by_corner_and_sample(tmp_path):
    print("reading four runs at two corners")
    folder = fake_run(str(tmp_path))
    write_readings(os.path.join(folder, "faults", "some_fault", "spec", "trim", "tt_sample_1", plots.READINGS_FILE),
                   "tt", 9)
    readings = plots.load_readings(folder, corners=("tt", "slow"))
    assert sorted(readings) == [("slow", 3), ("slow", 4), ("tt", 1), ("tt", 2)]

    # check the curves at 1.2 V
    curves = plots.code_curves(readings)
    assert sorted(curves) == ["slow", "tt"]
    for corner, runs in curves.items():
        assert [sample for sample, _, _ in runs] == list(RUNS[corner])
        for sample, temperatures, codes in runs:
            assert list(temperatures) == list(plots.READINGS_C)
            assert list(codes) == [expected_code(corner, sample, temperature, 1.2) for temperature in temperatures]
    assert curves["tt"][0][2][0] == 1201 and curves["slow"][1][2][-1] == 1134

    # check the errors
    table = readings["slow", 4]
    hot = table[(table[:, 0] == 100) & (table[:, 1] == 1.32)][0]
    assert hot[4] == pytest.approx(0.04, abs=1e-4)
    assert hot[5] == pytest.approx(-0.88, abs=1e-4)


def test_missing_readings_fail(tmp_path):
    print("refusing a run folder without trim readings")
    with pytest.raises(PlotError, match="no trim_readings.txt"):
        plots.load_readings(str(tmp_path), corners=("tt",))
    with pytest.raises(PlotError, match="no such run folder"):
        plots.load_readings(str(tmp_path / "absent"))


def test_missing_corner_fails(tmp_path):
    print("refusing a run folder without the fast corner")
    with pytest.raises(PlotError, match="at fast"):
        plots.load_readings(fake_run(str(tmp_path)))


@pytest.mark.parametrize("name, message", [("plots_readings_garbled.txt", "integer code"),
                                           ("plots_readings_swapped.txt", "first line")])
def test_garbled_readings_fail(tmp_path, name, message):
    print(f"refusing {name}")
    folder = fake_run(str(tmp_path))
    shutil.copy(case(name), os.path.join(folder, "spec", "trim", "slow_sample_4", plots.READINGS_FILE))
    with pytest.raises(PlotError, match=message):
        plots.load_readings(folder, corners=("tt", "slow"))


def test_missing_row_fails(tmp_path):
    print("refusing readings without 1.32 V at 45 C")
    path = str(tmp_path / plots.READINGS_FILE)
    write_readings(path, "tt", 1, drop=(45.0, 1.32))
    with pytest.raises(PlotError, match="1 missing"):
        plots.read_readings(path)


def test_inconsistent_error_fails(tmp_path):
    print("refusing an error that does not match the read temperature")
    path = str(tmp_path / plots.READINGS_FILE)
    write_readings(path, "tt", 1)
    with open(path) as handle:
        lines = handle.read().splitlines()
    fields = lines[5].split()
    fields[4] = f"{float(fields[4]) + 0.5:.4f}"
    lines[5] = " ".join(fields)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match=":6: error_c"):
        plots.read_readings(path)


# Supply current

def test_bin_average_weights_time():
    print("averaging uneven steps over 100 ns bins")
    time = np.array([0.0, 10e-9, 100e-9, 200e-9])
    current = np.array([0.0, 2.0, 2.0, 2.0])
    centres, averages = plots.bin_average(time, current)
    assert centres == pytest.approx([50e-9, 150e-9])
    assert averages == pytest.approx([1.9, 2.0])


def test_conversion_current(tmp_path):
    print("reading the power bench's record at tt")
    folder = fake_run(str(tmp_path))
    path = plots.find_top(folder)
    assert os.path.relpath(path, folder) == os.path.join("spec", "power", "tt", "top.txt")
    current = plots.conversion_current(plots.read_top(path))

    # check the edges and the mean
    assert current["en_rise"] == pytest.approx(EN_RISE, abs=1e-10)
    assert current["done"] == pytest.approx(DONE, abs=1e-10)
    assert current["en_fall"] == pytest.approx(EN_FALL, abs=1e-10)
    assert current["mean"] == pytest.approx(CONVERSION_A, rel=0.01)

    # check whole bins inside and outside the conversion
    time, averages = current["time"], current["current"]
    assert time.size == 80
    inside = (time > EN_RISE + 1e-7) & (time < DONE - 1e-7)
    assert averages[inside] == pytest.approx(CONVERSION_A, rel=0.01)
    assert averages[time < EN_RISE - 1e-7] == pytest.approx(IDLE_A, rel=0.01)
    assert averages[time > DONE + 1e-7] == pytest.approx(IDLE_A, rel=0.01)


def test_current_of_wrong_sign_fails(tmp_path):
    print("refusing a record whose i(vanalog) is positive")
    path = str(tmp_path / plots.TOP_FILE)
    write_top(path, sign=1.0)
    with pytest.raises(PlotError, match="wrong sign"):
        plots.conversion_current(plots.read_top(path))


@pytest.mark.parametrize("name, message", [("plots_top_swapped.txt", "header"),
                                           ("plots_top_garbled.txt", "nan")])
def test_garbled_top_fails(name, message):
    print(f"refusing {name}")
    with pytest.raises(PlotError, match=message):
        plots.read_top(case(name))


def test_top_without_power_down_fails(tmp_path):
    print("refusing a record that ends before EN falls")
    path = str(tmp_path / plots.TOP_FILE)
    write_top(path)
    with open(path) as handle:
        lines = handle.readlines()
    keep = [line for line in lines if line.startswith(" time") or float(line.split()[0]) < 5.5e-6]
    with open(path, "w") as handle:
        handle.writelines(keep)
    with pytest.raises(PlotError, match="EN never falls"):
        plots.conversion_current(plots.read_top(path))


def test_missing_power_run_fails(tmp_path):
    print("refusing a run folder with the top bench's record alone")
    folder = fake_run(str(tmp_path))
    shutil.rmtree(os.path.join(folder, "spec", "power"))
    with pytest.raises(PlotError, match="0 top.txt files"):
        plots.find_top(folder)


# Pictures

def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_pictures_written(tmp_path):
    pytest.importorskip("matplotlib")
    print("drawing the three curves from a fake run")
    folder = fake_run(str(tmp_path / "run"))
    out = str(tmp_path / "plots")
    assert plots.main([folder, "--out", out, "--corners", "tt,slow"]) == 0
    for name in ("code_vs_temperature.png", "trim_error.png", "supply_current.png"):
        path = os.path.join(out, name)
        assert png_size(path) == (500, 320)
        assert 5_000 < os.path.getsize(path) < plots.MAX_BYTES


def test_no_picture_from_bad_input(tmp_path):
    pytest.importorskip("matplotlib")
    print("drawing nothing when the power run is missing")
    folder = fake_run(str(tmp_path / "run"))
    os.remove(os.path.join(folder, "spec", "power", "tt", plots.TOP_FILE))
    out = tmp_path / "plots"
    assert plots.main([folder, "--out", str(out), "--corners", "tt,slow"]) == 1
    assert not out.exists()
