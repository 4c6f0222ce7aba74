# Dahrin temperature sensor datasheet

Dahrin converts the die temperature of a power-management chip into a 12-bit code. It
runs from one 1.08 to 1.32 V supply on IHP SG13G2 sg13_lv core devices. When you raise
EN, the macro wakes, runs one conversion and powers itself down again, so that a thermal
derating loop can poll it at a low duty cycle. CODE and DONE then hold, with no clock
running, until you drop EN. A two-point production trim at 25 and 85 °C maps CODE to
temperature.

## How it works

Two identical 2T elements, each an sg13_lv NMOS with its gate on its source above a
diode-connected sg13_hv NMOS, give a voltage V_E from the two threshold voltages. A
two-stage Miller op-amp forces one element across an rppd array, whose current I_REF is
flat over temperature, and the other across an rhigh array, whose current I_PTAT rises by
about 0.25 %/°C. Each current biases a three-stage, NAND-gated ring oscillator with
transmission-gate loads. The logic counts PTAT periods over 1024 REF periods, after a
settle of 128 REF periods, so

    CODE = 1024 f_PTAT / f_REF

V_E cancels from the ratio. The two elements stay biased in power-down at a few nA each,
because they cannot be woken within the wake-up time. EN wakes only the converter loops,
the mirrors and the rings.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high starts one conversion; low powers down and clears DONE and CODE |
| DONE | output | high once CODE is valid, until EN falls |
| CODE[11:0] | output | PTAT periods over the window, 1024 f_PTAT / f_REF |

## Timing

| Step | What happens |
|---|---|
| EN low | logic in reset, loops and rings off, no clock, elements biased |
| EN rises | ANALOG_EN rises, the loops and the REF ring wake |
| settle | 128 REF periods from the first REF edge |
| window | 1024 REF periods, during which WINDOW runs the PTAT ring and its counter counts |
| finish | WINDOW falls, DONE rises two REF periods later, and ANALOG_EN stops both rings |
| hold | CODE and DONE hold with no clock until EN falls |

You must hold EN low from power-up until the supply is within range. One EN low of at
least 1 µs brings the logic to its idle state from any state, since EN low is its only
reset. After power-up the elements start on their own current, which takes up to about
10 ms at slow and 0 °C, and the first conversion is valid once they have. You can drop EN
at any time to abort a conversion and raise it again to start a new one.

## Conversion formula and trim

The code is converted to temperature with a fitted gain G and offset O, and one fixed
second-order term K that is the same for every part:

    T1 = G CODE + O
    T  = T1 + K (T1 - 25)(T1 - 85),   K = -0.86e-3 per °C

K removes most of the bow that a straight line through the two insertions leaves. It was
fitted once to the typical model: the trim bench's block runs of the nominal tt circuit
(extracted core, schematic rings) at 27 °C, the model without noise read at 1.2 V from 0
to 100 °C in 5 °C steps, and a least-squares fit of the residual of T1. The kit's
resistors alone would give -1.66e-3 per °C (architecture, Transfer and trim). The whole
channel, elements, mirrors and rings together, bends the code about half as much, and
which part takes the rest back has not been split. The trim bench prints the K that each sample alone would take
(`k_fit_per_c`).

The trim procedure is the Python package `dahrin_trim`. Give it a tester file with the
part's conversions at the two insertions and it writes a trim file:

    python3 -m dahrin_trim fit TESTER_FILE -o TRIM_FILE
    python3 -m dahrin_trim convert TRIM_FILE CODE [CODE ...]

The second command prints T1 and T for each code.

| Tester file | Rule |
|---|---|
| Line | one conversion, `temperature_c code`, separated by spaces |
| Comment | anything after `#`; blank lines are ignored |
| Temperature | insertion temperature in °C, -55 to 150; lines with the same value form one insertion |
| Code | integer from 0 to 4095 |
| Insertions | exactly two temperatures at least 10 °C apart, in any order (25 and 85 °C in production); the codes of each insertion are averaged |
| Errors | a missing, empty or garbled file, one temperature, a third temperature, or a mean code that does not rise with temperature; the message names the file and line |

Production takes the mean of 8 conversions at each insertion, at 1.2 V.

| Trim file | Format | Range |
|---|---|---|
| `gain N` | unsigned 16 bits, 2^-16 °C/LSB | 2^-16 to 0.99998 °C/LSB (slopes above 1 LSB/°C) |
| `offset N` | signed 20 bits, 2^-8 °C | -2048 to +2047.996 °C |

The offset is fitted through the middle of the two insertions with the rounded gain, so
the rounding error of T1 is at most 2^-17 |CODE - C_mid| + 2^-9 °C, where C_mid is the mean
of the two insertion codes. That is under 0.006 °C for codes from 1100 to 1900. A gain or
offset that does not fit its format stops the fit with an error. Lines of the trim file
that start with `#` record the insertions behind it.

## Characteristics

RESULTS

## Curves

CURVES
