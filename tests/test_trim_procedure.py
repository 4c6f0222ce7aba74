"""Trim procedure tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import dahrin_trim  # noqa: E402
from dahrin_trim import TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Synthetic part
# Codes 1351 at 25 C and 1489 at 85 C give G = 60/138 C/LSB exactly.
PART_GAIN = 60 / 138
PART_OFFSET = 25 - PART_GAIN * 1351

BAD_TESTERS = [
    "tester_empty.txt",
    "tester_garbled.txt",
    "tester_one_field.txt",
    "tester_fraction.txt",
    "tester_code_range.txt",
    "tester_one_temperature.txt",
    "tester_three_temperatures.txt",
    "tester_falling.txt",
    "tester_narrow.txt",
    "tester_gain_overflow.txt",
    "tester_offset_overflow.txt",
]


def part_code(temperature_c, gain=PART_GAIN, offset=PART_OFFSET):
    """Return the exact code that a part of this gain and offset gives at a temperature."""
    return (dahrin_trim.linear_target(temperature_c) - offset) / gain


def write_tester(path, insertions):
    """Write a tester file from (temperature, codes) pairs in the given order."""
    lines = ["# temperature_c code"]
    for temperature, codes in insertions:
        lines += [f"{temperature:g} {code}" for code in codes]
    path.write_text("\n".join(lines) + "\n")
    return path


def dithered_codes(code, count=8):
    """Return integer codes whose mean is the code to within half a count over the conversions."""
    low = int(np.floor(code))
    high_count = int(round((code - low) * count))
    return [low + 1] * high_count + [low] * (count - high_count)


def rounding_bound(codes, middle_code):
    """Return the stated bound of the fixed-point T1 error."""
    return dahrin_trim.GAIN_LSB / 2 * np.abs(codes - middle_code) + dahrin_trim.OFFSET_LSB / 2


def test_correction_has_its_sign_and_zeros():
    print("correction at 25, 55 and 85 C")
    corrected = dahrin_trim.correct([25.0, 55.0, 85.0])
    assert corrected[0] == pytest.approx(25.0, abs=1e-12)
    assert corrected[2] == pytest.approx(85.0, abs=1e-12)
    assert corrected[1] == pytest.approx(55.0 + 0.86e-3 * 900, abs=1e-9)


def test_linear_target_inverts_the_correction():
    print("inverse of the correction from -40 to 125 C")
    temperatures = np.linspace(-40, 125, 34)
    assert dahrin_trim.correct(dahrin_trim.linear_target(temperatures)) == pytest.approx(temperatures, abs=1e-9)


def test_exact_insertions_give_the_part(tmp_path):
    print("part with codes 1351 at 25 C and 1489 at 85 C")
    tester = write_tester(tmp_path / "tester.txt", [(25, [1351] * 4), (85, [1489] * 4)])
    trim = dahrin_trim.fit(tester)
    assert abs(trim.gain - PART_GAIN) <= dahrin_trim.GAIN_LSB / 2
    assert trim.gain_code == round(PART_GAIN * 2**16)
    bound = rounding_bound(np.array([1351.0, 1489.0]), 1420.0)
    linear = dahrin_trim.to_temperature_linear(trim, [1351, 1489])
    assert np.all(np.abs(linear - [25, 85]) <= bound)
    assert np.all(np.abs(dahrin_trim.to_temperature(trim, [1351, 1489]) - [25, 85]) < 0.01)


@pytest.mark.parametrize("gain, code_at_0c", [(1 / 1.86, 1100), (1 / 2.33, 1260), (1 / 2.9, 1650)])
def test_trim_reads_the_range_back(tmp_path, gain, code_at_0c):
    print(f"part of {1 / gain:.2f} LSB/C with code {code_at_0c} at 0 C")
    offset = dahrin_trim.linear_target(0.0) - gain * code_at_0c
    insertions = [(temperature, dithered_codes(part_code(temperature, gain, offset), 64)) for temperature in (25, 85)]
    trim = dahrin_trim.fit(write_tester(tmp_path / "tester.txt", insertions))

    # Read exact codes back over 0 to 100 C
    # The insertions' dither leaves up to 1/128 count at each, about 0.01 C at 0 C.
    temperatures = np.linspace(0, 100, 11)
    codes = part_code(temperatures, gain, offset)
    assert dahrin_trim.to_temperature(trim, codes) == pytest.approx(temperatures, abs=0.02)
    linear_error = dahrin_trim.to_temperature_linear(trim, codes) - temperatures
    assert np.max(np.abs(linear_error)) > 1.0


def test_insertions_in_both_orders_agree(tmp_path):
    print("insertions at 25 then 85 C, and at 85 then 25 C")
    cold = (25, dithered_codes(part_code(25.0)))
    hot = (85, dithered_codes(part_code(85.0)))
    forward = dahrin_trim.fit(write_tester(tmp_path / "forward.txt", [cold, hot]))
    backward = dahrin_trim.fit(write_tester(tmp_path / "backward.txt", [hot, cold]))
    assert forward == backward

    # Interleave the conversions
    mixed = [(temperature, [code]) for pair in zip(zip([25] * 8, cold[1]), zip([85] * 8, hot[1]))
             for temperature, code in pair]
    assert dahrin_trim.fit(write_tester(tmp_path / "mixed.txt", mixed)) == forward


def test_insertions_are_averaged(tmp_path):
    print("insertion of codes 1350 and 1352 against one of 1351")
    spread = dahrin_trim.fit(write_tester(tmp_path / "spread.txt", [(25, [1350, 1352]), (85, [1489])]))
    single = dahrin_trim.fit(write_tester(tmp_path / "single.txt", [(25, [1351]), (85, [1489])]))
    assert spread == single


def test_insertion_temperatures_set_the_reading(tmp_path):
    print("part read with a trim fitted at other insertion temperatures")
    trim = dahrin_trim.fit(write_tester(tmp_path / "tester.txt", [(25, [1351]), (85, [1489])]))
    wrong = dahrin_trim.fit(write_tester(tmp_path / "wrong.txt", [(25, [1351]), (55, [1489])]))
    assert dahrin_trim.to_temperature(trim, 1489) == pytest.approx(85, abs=0.01)
    assert dahrin_trim.to_temperature(wrong, 1489) == pytest.approx(55, abs=0.01)


@pytest.mark.parametrize("name", BAD_TESTERS)
def test_bad_tester_file_raises(name):
    print(f"tester file {name}")
    path = CASES / name
    with pytest.raises(TrimError, match=rf"{re.escape(str(path))}:\d+: "):
        dahrin_trim.fit(path)


def test_missing_tester_file_raises(tmp_path):
    print("missing tester file")
    path = tmp_path / "none.txt"
    with pytest.raises(TrimError, match=re.escape(str(path))):
        dahrin_trim.fit(path)


@pytest.mark.parametrize("message, name", [
    ("every conversion is at 25 C", "tester_one_temperature.txt"),
    ("third temperature, 55 C", "tester_three_temperatures.txt"),
    ("does not rise", "tester_falling.txt"),
    ("13S2", "tester_garbled.txt"),
    ("gain 1.2 C/LSB", "tester_gain_overflow.txt"),
    ("offset -2925", "tester_offset_overflow.txt"),
])
def test_bad_tester_names_its_fault(message, name):
    print(f"message of {name}")
    with pytest.raises(TrimError, match=re.escape(message)):
        dahrin_trim.fit(CASES / name)


def test_fixed_point_rounding_stays_within_its_bound():
    print("200 random parts, codes 1000 to 2000")
    generator = np.random.default_rng(7)
    codes = np.arange(1000, 2001)
    worst = 0.0
    for _ in range(200):
        cold_code = generator.uniform(1100, 1500)
        hot_code = cold_code + generator.uniform(110, 175)
        cold = dahrin_trim.Insertion(25.0, [cold_code], 1)
        hot = dahrin_trim.Insertion(85.0, [hot_code], 2)
        trim = dahrin_trim.fit_insertions(cold, hot)
        gain = 60 / (hot_code - cold_code)
        exact = 25 + gain * (codes - cold_code)
        error = np.abs(dahrin_trim.to_temperature_linear(trim, codes) - exact)
        bound = rounding_bound(codes, (cold_code + hot_code) / 2)
        assert np.all(error <= bound * (1 + 1e-9))
        worst = max(worst, float(np.max(error / bound)))
    assert worst > 0.5


@pytest.mark.parametrize("gain, offset", [(1.0, -500.0), (0.0, -500.0), (-0.43, 500.0), (0.43, -2048.01),
                                          (0.43, 2048.0)])
def test_quantise_out_of_format_raises(gain, offset):
    print(f"gain {gain} C/LSB, offset {offset} C")
    with pytest.raises(TrimError):
        dahrin_trim.quantise(gain, offset)


def test_quantise_at_the_edges_of_the_format():
    print("largest gain and both ends of the offset")
    assert dahrin_trim.quantise(65535 / 65536, -2048.0) == dahrin_trim.Trim(65535, -(2**19))
    assert dahrin_trim.quantise(2**-16, 2048 - 2**-8) == dahrin_trim.Trim(1, 2**19 - 1)


def test_trim_file_round_trip(tmp_path):
    print("trim file written and read back")
    trim = dahrin_trim.Trim(28494, -144028)
    path = tmp_path / "part.trim"
    dahrin_trim.write_trim(path, trim)
    assert dahrin_trim.read_trim(path) == trim


@pytest.mark.parametrize("text", [
    "",
    "gain 28494\n",
    "offset -144028\n",
    "gain 28494\noffset -144028\ngain 28494\n",
    "gain 28494.5\noffset -144028\n",
    "gain 28494\noffset -144028\nslope 2\n",
    "gain 0\noffset -144028\n",
    "gain 28494\noffset 524288\n",
    "gain 28494 offset -144028\n",
])
def test_bad_trim_file_raises(tmp_path, text):
    print(f"trim file {text!r}")
    path = tmp_path / "bad.trim"
    path.write_text(text)
    with pytest.raises(TrimError, match=re.escape(str(path))):
        dahrin_trim.read_trim(path)


def test_missing_trim_file_raises(tmp_path):
    print("missing trim file")
    with pytest.raises(TrimError):
        dahrin_trim.read_trim(tmp_path / "none.trim")


@pytest.mark.parametrize("codes", [[-1], [4096], [float("nan")]])
def test_code_outside_twelve_bits_raises(codes):
    print(f"conversion of {codes}")
    with pytest.raises(TrimError):
        dahrin_trim.to_temperature(dahrin_trim.Trim(28494, -144028), codes)


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "dahrin_trim", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_fits_and_converts(tmp_path):
    print("command line fit and convert")
    trim_file = tmp_path / "part.trim"
    fitted = run_command("fit", CASES / "tester_hot_first.txt", "-o", trim_file)
    assert fitted.returncode == 0, fitted.stderr
    assert "insertion at 25 C, mean code 1351.5000 over 4 conversions" in fitted.stdout
    assert "insertion at 85 C, mean code 1489.5000 over 4 conversions" in fitted.stdout
    trim = dahrin_trim.read_trim(trim_file)
    assert trim.gain_code == round(60 / 138 * 2**16)

    converted = run_command("convert", trim_file, 1351, 1420, 1489)
    assert converted.returncode == 0, converted.stderr
    rows = [line.split() for line in converted.stdout.splitlines()[1:]]
    assert [row[0] for row in rows] == ["1351", "1420", "1489"]
    linear = [float(row[1]) for row in rows]
    full = [float(row[2]) for row in rows]
    assert linear[1] == pytest.approx(54.78, abs=0.01)
    assert full[1] == pytest.approx(linear[1] + 0.86e-3 * (linear[1] - 25) * (85 - linear[1]), abs=0.002)
    assert full[0] == pytest.approx(24.773, abs=0.002) and full[2] == pytest.approx(84.795, abs=0.002)


@pytest.mark.parametrize("name", ["tester_garbled.txt", "tester_falling.txt", "missing.txt"])
def test_command_fails_on_a_bad_tester(tmp_path, name):
    print(f"command line fit of {name}")
    result = run_command("fit", CASES / name, "-o", tmp_path / "part.trim")
    assert result.returncode != 0
    assert name in result.stderr
    assert not (tmp_path / "part.trim").exists()


@pytest.mark.parametrize("code", ["13S2", "4096"])
def test_command_fails_on_a_bad_code(tmp_path, code):
    print(f"command line conversion of {code}")
    trim_file = tmp_path / "part.trim"
    dahrin_trim.write_trim(trim_file, dahrin_trim.Trim(28494, -144028))
    result = run_command("convert", trim_file, code)
    assert result.returncode != 0 and "code" in result.stderr
