"""Element sweep fitting tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from element_sweep import first_order_coefficient, read_sweep, zero_crossing  # noqa: E402

TEMPERATURES = np.arange(0.0, 101.0, 5.0)


def curve(first_order_ppm, second_order_ppm=0.0, level=0.42):
    offset = TEMPERATURES - 50.0
    return level * (1 + first_order_ppm * 1e-6 * offset + second_order_ppm * 1e-6 * offset**2)


# fitted coefficient
@pytest.mark.parametrize("coefficient", [170.0, -2300.0, 85.0, 0.0])
def test_known_coefficient(coefficient):
    print(f"fitting a line of {coefficient} ppm/K")
    assert first_order_coefficient(TEMPERATURES, curve(coefficient)) == pytest.approx(coefficient, abs=0.5)


def test_curvature_leaves_first_order():
    print("fitting a bowed curve of +170 ppm/K")
    fitted = first_order_coefficient(TEMPERATURES, curve(170.0, second_order_ppm=0.4))
    assert fitted == pytest.approx(170.0, abs=0.5)


def test_sign_and_scale_are_kept():
    print("checking that +170 and -170 ppm/K are told apart")
    assert first_order_coefficient(TEMPERATURES, curve(-170.0)) < -160.0
    assert first_order_coefficient(TEMPERATURES, curve(340.0)) > 330.0


def test_bad_inputs_raise():
    print("checking short, unequal and non-finite inputs")
    with pytest.raises(ValueError):
        first_order_coefficient([0.0, 100.0], [1.0, 1.1])
    with pytest.raises(ValueError):
        first_order_coefficient(TEMPERATURES, curve(0.0)[:-1])
    values = curve(0.0)
    values[3] = np.nan
    with pytest.raises(ValueError):
        first_order_coefficient(TEMPERATURES, values)


# zero crossing
def test_zero_crossing_both_directions():
    print("interpolating falling and rising crossings")
    assert zero_crossing([1.0, 2.0, 3.0], [100.0, 20.0, -60.0]) == pytest.approx(2.25)
    assert zero_crossing([1.0, 2.0, 3.0], [-100.0, -20.0, 60.0]) == pytest.approx(2.25)
    with pytest.raises(ValueError):
        zero_crossing([1.0, 2.0], [10.0, 5.0])


# ngspice output
def write_rows(path, temperatures, voltages, currents):
    lines = [f" {t:e} {v:e} {t:e} {-i:e}" for t, v, i in zip(temperatures, voltages, currents)]
    path.write_text("\n".join(lines) + "\n")


def test_read_sweep(tmp_path):
    print("reading a four-column wrdata file")
    data = tmp_path / "sweep.txt"
    write_rows(data, TEMPERATURES, curve(170.0), curve(0.0, level=5e-7))
    temperatures, voltages, currents = read_sweep(data)
    assert np.allclose(temperatures, TEMPERATURES)
    assert np.allclose(currents, 5e-7)
    assert first_order_coefficient(temperatures, voltages) == pytest.approx(170.0, abs=0.5)


def test_missing_output_raises(tmp_path):
    print("checking a missing file")
    with pytest.raises(FileNotFoundError):
        read_sweep(tmp_path / "absent.txt")


def test_garbled_output_raises(tmp_path):
    print("checking garbled and truncated files")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 0.42 0.0 -5e-7\n 5.0 nan? 5.0\n")
    with pytest.raises(ValueError):
        read_sweep(garbled)
    words = tmp_path / "words.txt"
    words.write_text(" 0.0 0.42 0.0 -5e-7\n 5.0 abc 5.0 -5e-7\n 10.0 0.42 10.0 -5e-7\n")
    with pytest.raises(ValueError):
        read_sweep(words)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 0.42 0.0 -5e-7\n")
    with pytest.raises(ValueError):
        read_sweep(short)
