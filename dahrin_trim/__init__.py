"""Dahrin two-point trim"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Conversion formula
# T1 = G CODE + O and T = T1 + K (T1 - 25)(T1 - 85), with K fixed for the product.
K = -0.86e-3
CORRECTION_ZEROS_C = (25.0, 85.0)

# Fixed-point formats
GAIN_FRACTION_BITS = 16
GAIN_BITS = 16
OFFSET_FRACTION_BITS = 8
OFFSET_BITS = 20
GAIN_MAX = 2**GAIN_BITS - 1
OFFSET_MIN = -(2 ** (OFFSET_BITS - 1))
OFFSET_MAX = 2 ** (OFFSET_BITS - 1) - 1
GAIN_LSB = 2.0**-GAIN_FRACTION_BITS
OFFSET_LSB = 2.0**-OFFSET_FRACTION_BITS

# Tester limits
CODE_MAX = 4095
TEMPERATURE_RANGE_C = (-55.0, 150.0)
MIN_SPAN_C = 10.0


class TrimError(ValueError):
    """A tester or trim file that cannot give a trim."""


@dataclass
class Insertion:
    temperature_c: float
    codes: list = field(default_factory=list)
    first_line: int = 0

    @property
    def mean_code(self):
        return float(np.mean(self.codes))


@dataclass(frozen=True)
class Trim:
    gain_code: int
    offset_code: int

    @property
    def gain(self):
        return self.gain_code * GAIN_LSB

    @property
    def offset(self):
        return self.offset_code * OFFSET_LSB


def _number(text, where, kind):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{where}: {kind} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: {kind} '{text}' is not finite")
    return value


def read_tester(path):
    """Return the two insertions of a tester file, coldest first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: tester file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read the tester file ({error})") from None

    # Group the conversions by temperature
    insertions = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimError(f"{where}: expected 'temperature_c code', got '{line.strip()}'")
        temperature = _number(fields[0], where, "temperature")
        low, high = TEMPERATURE_RANGE_C
        if not low <= temperature <= high:
            raise TrimError(f"{where}: temperature {temperature:g} C is outside {low:g} to {high:g} C")
        try:
            code = int(fields[1])
        except ValueError:
            raise TrimError(f"{where}: code '{fields[1]}' is not an integer") from None
        if not 0 <= code <= CODE_MAX:
            raise TrimError(f"{where}: code {code} is outside 0 to {CODE_MAX}")
        if temperature not in insertions:
            if len(insertions) == 2:
                known = " and ".join(f"{value:g} C" for value in insertions)
                raise TrimError(f"{where}: a third temperature, {temperature:g} C, after {known}")
            insertions[temperature] = Insertion(temperature, [], number)
        insertions[temperature].codes.append(code)

    # Check the two insertions
    if not insertions:
        raise TrimError(f"{path}:{max(len(lines), 1)}: no conversions in the tester file")
    if len(insertions) == 1:
        (only,) = insertions.values()
        raise TrimError(f"{path}:{only.first_line}: every conversion is at {only.temperature_c:g} C, "
                        "and the trim needs two temperatures")
    cold, hot = sorted(insertions.values(), key=lambda insertion: insertion.temperature_c)
    if hot.temperature_c - cold.temperature_c < MIN_SPAN_C:
        raise TrimError(f"{path}:{hot.first_line}: insertions at {cold.temperature_c:g} and {hot.temperature_c:g} C "
                        f"are less than {MIN_SPAN_C:g} C apart")
    if hot.mean_code <= cold.mean_code:
        raise TrimError(f"{path}:{hot.first_line}: mean code {hot.mean_code:g} at {hot.temperature_c:g} C does not "
                        f"rise above {cold.mean_code:g} at {cold.temperature_c:g} C (line {cold.first_line})")
    return cold, hot


def correct(linear_c):
    """Return T from the linear temperature T1."""
    linear_c = np.asarray(linear_c, dtype=float)
    low, high = CORRECTION_ZEROS_C
    return linear_c + K * (linear_c - low) * (linear_c - high)


def linear_target(temperature_c):
    """Return the T1 that the correction maps to a temperature."""
    # Solve K T1^2 + b T1 + c = 0 for the root near T, in the form that stays exact as K goes to 0
    temperature_c = np.asarray(temperature_c, dtype=float)
    low, high = CORRECTION_ZEROS_C
    b = 1 - K * (low + high)
    c = K * low * high - temperature_c
    discriminant = b * b - 4 * K * c
    if np.any(discriminant < 0):
        raise TrimError(f"temperature {temperature_c} C is beyond the reach of the correction")
    return -2 * c / (b + np.sqrt(discriminant))


def quantise(gain, offset):
    """Return the fixed-point trim of a real gain in C/LSB and offset in C."""
    gain_code = round(gain / GAIN_LSB)
    offset_code = round(offset / OFFSET_LSB)
    if not 1 <= gain_code <= GAIN_MAX:
        raise TrimError(f"gain {gain:.6g} C/LSB is outside {GAIN_LSB:.3g} to {GAIN_MAX * GAIN_LSB:.6f} C/LSB "
                        f"({GAIN_BITS} bits of 2^-{GAIN_FRACTION_BITS} C/LSB)")
    if not OFFSET_MIN <= offset_code <= OFFSET_MAX:
        raise TrimError(f"offset {offset:.6g} C is outside {OFFSET_MIN * OFFSET_LSB:g} to "
                        f"{OFFSET_MAX * OFFSET_LSB:g} C ({OFFSET_BITS} signed bits of 2^-{OFFSET_FRACTION_BITS} C)")
    return Trim(gain_code, offset_code)


def fit_insertions(cold, hot):
    """Return the fixed-point trim that maps two insertions to their temperatures."""
    targets = linear_target([cold.temperature_c, hot.temperature_c])
    codes = np.array([cold.mean_code, hot.mean_code])
    gain = (targets[1] - targets[0]) / (codes[1] - codes[0])
    gain_code = quantise(gain, 0.0).gain_code

    # Take the offset through the middle of the insertions
    # The rounded gain then tilts the line about their mean code, which halves its
    # error at each insertion against an offset fitted through one of them.
    offset = float(np.mean(targets - gain_code * GAIN_LSB * codes))
    return quantise(gain_code * GAIN_LSB, offset)


def fit_tester(path):
    """Return the fixed-point trim of one part and its two insertions from its tester file."""
    cold, hot = read_tester(path)
    try:
        return fit_insertions(cold, hot), (cold, hot)
    except TrimError as error:
        raise TrimError(f"{path}:{hot.first_line}: {error}") from None


def fit(path):
    """Return the fixed-point trim of one part from its tester file."""
    return fit_tester(path)[0]


def _codes(codes):
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)) or np.any(codes < 0) or np.any(codes > CODE_MAX):
        raise TrimError(f"codes must lie within 0 to {CODE_MAX}")
    return codes


def to_temperature_linear(trim, codes):
    """Return T1 in C for one code or an array of codes."""
    # Sum in units of 2^-16 C, which is exact in a double
    scale = 2 ** (GAIN_FRACTION_BITS - OFFSET_FRACTION_BITS)
    codes = _codes(codes)
    return (trim.gain_code * codes + trim.offset_code * scale) * GAIN_LSB


def to_temperature(trim, codes):
    """Return T in C for one code or an array of codes."""
    return correct(to_temperature_linear(trim, codes))


def write_trim(path, trim, insertions=()):
    """Write a trim file, with the insertions behind it as comments."""
    lines = ["# Dahrin trim, written by dahrin_trim",
             f"# gain in 2^-{GAIN_FRACTION_BITS} C/LSB, offset in 2^-{OFFSET_FRACTION_BITS} C"]
    for insertion in insertions:
        lines.append(f"# insertion at {insertion.temperature_c:g} C: mean code {insertion.mean_code:.4f} "
                     f"over {len(insertion.codes)} conversions")
    lines += [f"gain {trim.gain_code}", f"offset {trim.offset_code}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_trim(path):
    """Return the trim held in a trim file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TrimError(f"{path}: trim file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: cannot read the trim file ({error})") from None

    values = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in ("gain", "offset"):
            raise TrimError(f"{where}: expected 'gain N' or 'offset N', got '{line.strip()}'")
        if fields[0] in values:
            raise TrimError(f"{where}: {fields[0]} is given twice")
        try:
            values[fields[0]] = int(fields[1])
        except ValueError:
            raise TrimError(f"{where}: {fields[0]} '{fields[1]}' is not an integer") from None

    missing = [name for name in ("gain", "offset") if name not in values]
    if missing:
        raise TrimError(f"{path}:{max(len(lines), 1)}: no {' or '.join(missing)} in the trim file")
    trim = Trim(values["gain"], values["offset"])
    if not 1 <= trim.gain_code <= GAIN_MAX or not OFFSET_MIN <= trim.offset_code <= OFFSET_MAX:
        raise TrimError(f"{path}: gain {trim.gain_code} or offset {trim.offset_code} is outside its format")
    return trim
