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
which part takes the rest back has not been split. The trim bench prints the K that each
sample alone would take (`k_fit_per_c`): -0.59e-3 to -1.03e-3 per °C over the 20 tt
samples of the run of 7b6e9e3, -0.83e-3 on average.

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

Every figure below comes from the whole CI run of commit 7b6e9e3 (`.ci/run` on a clean
clone with an empty HOME, 92 minutes on 8 cores), unless the row says otherwise. Corners
are tt (1.2 V), slow (ss, 1.08 V, resistors and capacitors wcs) and fast (ff, 1.32 V, bcs),
at the temperatures that each row asks for. "Extracted" means the current core extracted
from its layout with the rings and the logic's buffers as schematics, and the logic
co-simulated from its RTL. "Model" means the real-number model with its parameters
fitted to block runs of that same circuit at the same corner. Rows marked unmet stand on
the pending list (`signoff/pending`) with their reasons.

| Figure | Limit | Value | Margin | Source | State |
|---|---|---|---|---|---|
| Code error against the same run's frequencies, tt, 27 °C | at most 2 LSB | 0.46 LSB | 1.54 LSB | extracted | met |
| Code error, every corner at 0 and 100 °C | at most 2 LSB | 0.12 to 0.50 LSB | 1.50 LSB | extracted | met |
| EN rising to DONE | at most 60 µs | 42.97 to 48.50 µs (worst at fast, 0 °C) | 11.5 µs | extracted | met |
| EN rising to DONE, fast transistors with wcs passives, 1.32 V, 0 and 100 °C (crossing runs, `signoff sim` of 76f2676) | at most 60 µs | 57.83 and 57.24 µs | 2.17 µs | extracted | met |
| Code slope, 0 to 100 °C | at least 1 LSB/°C | 1.84 (slow), 2.29 (tt), 2.83 (fast) | 0.84 LSB/°C | extracted | met |
| Wake-up to 1 % of both ring frequencies | at most 20 µs | 3.08 to 6.47 µs | 13.5 µs | extracted | met |
| f_REF over REF counts 112 to 144 against counts 224 to 288, every corner at 0 and 100 °C | within ±0.05 % (own rule) | 0.0016 to 0.033 % | 0.017 % | extracted | met |
| Supply current while converting, tt, 27 °C | at most 20 µA | 19.2 µA (9.63 analog, 9.57 logic from OpenSTA) | 0.8 µA | extracted and Liberty | met |
| Energy per conversion, tt (stretch) | at most 1 nJ | 0.990 nJ | 0.010 nJ | extracted and Liberty | met, gates nothing |
| Analog power-down current, fast, 100 °C, after an abort and a restart | at most 1 µA | 0.257 µA | 0.743 µA | extracted | met |
| Analog current held after DONE and after EN falls (top runs) | | 0.001 to 0.26 µA | | extracted | printed |
| Logic leakage from Liberty | reported | 0.0615 µA (slow view, 1.08 V, 125 °C); 0.0231 µA (fast view, 1.32 V, -40 °C). The kit has no Liberty view at fast and 100 °C, and these figures do not bound the logic's leakage there. | | Liberty | reported |
| Reference loop phase margin | at least 45° | 66.8 to 71.3° | 21.8° | extracted | met |
| PTAT loop phase margin | at least 45° | 70.6 to 75.7° | 25.6° | extracted | met |
| Element and current start-up from zero | at most 50 ms | 0.011 to 9.45 ms (worst at slow, 0 °C) | 40.5 ms | extracted | met |
| Model against the whole circuit, 27 °C | within 2 LSB | 1 (tt), 1 (slow), 0 LSB (fast) | 1 LSB | model and extracted | met |
| Code shift from 1.08 to 1.32 V, 27 °C | at most 1 °C | 11.4 (tt), 1.47 (slow, read 5 to 8.5 µs after EN, before the wake has settled at 1.08 V, so it understates the shift that a conversion sees), 12.9 °C (fast) | | extracted | unmet |
| The model's own code shift, 27 °C | | 11.3 (tt), 3.0 (slow), 12.3 °C (fast) | | model | printed |
| Inaccuracy after the two-point trim, 3 corners, 20 samples, 1.08 to 1.32 V | within ±2.5 °C | 23.6 °C worst (4.57 to 23.6 °C over the samples) | | model | unmet |
| Inaccuracy read at 1.2 V alone | | 1.17 to 4.33 °C | | model | printed |
| Inaccuracy without the noise term | | 3.40 to 22.4 °C | | model | printed |
| Inaccuracy with the linear formula only | | 5.37 to 25.6 °C | | model | printed |
| Noise of each ring's frequency a conversion, from .noise | | 0.085 to 0.116 % rms (REF), 0.073 to 0.105 % rms (PTAT) | | estimate | printed |
| f_PTAT / f_REF at 0 and 100 °C over 20 samples | 1.03 to 1.94 (own rule) | 0.702 to 2.053 (18 of 60 samples outside) | | model | unmet |
| Spread of f_PTAT / f_REF at 50 °C, sigma over mean of 20 samples | at most 0.02 (own rule) | 0.143 (fast), 0.152 (slow), 0.153 (tt) | | model | unmet |
| Lowest f_REF, 0 to 100 °C, 1.08 to 1.32 V, 20 samples | at least 22 MHz (own rule) | 18.81 to 32.94 MHz (8 of 60 samples under 22) | | model | unmet |
| Gain ratio of the two rings (frequency over current) | | 0.607 to 1.144 | | model | printed |
| Logic bench mismatches | 0 | 0 (329 checks) | | RTL with the model | met |
| Unknown outputs after reset | 0 | 0 (RTL and synthesised netlist) | | Icarus | met |
| Setup slack, slow and fast with 5 % derate | at least 0 | 11.95 ns | 11.95 ns | routed logic | met |
| Hold slack, slow and fast with 5 % derate | at least 0 | 0.147 ns | 0.147 ns | routed logic | met |
| Route and antenna violations | 0 | 0 | | routed logic | met |

The inaccuracy is unmet because the rings still run from VDD, so the code moves with the
supply, and because the noise estimate at the rings' local bias is large. Read at 1.2 V
and without noise, the model of the nominal tt circuit errs by 0.37 °C after trim, on the
rings as they stood when K was fitted (design notes, Model and trim). The ring supply of
the architecture (Ring supply) is the fix, and it is not built yet.

The noise figure is an estimate, because ngspice's devices make no noise in a transient.
It comes from a .noise run of each sample's own circuit with the rings stopped, at each
ring's two local bias nodes V_H and V_L, weighted as it is seen from one conversion to the
next. Each node's voltage noise is converted to current with the gm / I of the diode that
sets that node, from the operating point of the same run, and the two nodes are added as
independent. Only the part of the period that scales with 1 / I, a / I / (a / I + b),
follows the current, so the ring's frequency noise is that current noise times this
share. The transmission gates' own noise is not in the figure. The model draws the noise
as a seeded random term once for each insertion and holds it over that insertion's
conversions, since flicker noise does not average away over conversions in a row, and
draws it afresh for each reading.

The noise and inaccuracy rows of the table come from the run of 7b6e9e3, with the
conversion above. The run of b59e3ca converted the noise with the weak-inversion gm / I of
the transmission gates over the whole period, an upper bound, drew it afresh for each
conversion, and gave 0.19 to 0.25 % rms a ring (design notes, Model and trim).

The model takes each ring's period as T = a / I + b. At the corner's supply, a and b come
from two currents; at the other two supplies, b comes from one current and a is scaled in
proportion to the supply. The trim bench takes the two currents at 0.85 and 1.15 of each
channel's current at 50 °C, at reltol 1e-3, since it reads 0 to 100 °C over 60 samples;
the model bench takes them at 0.96 and 1.04 of the current at its own temperature, at
reltol 1e-4, since the period is not quite a / I + b and a ring alone at 1e-3 runs
0.23 % fast (design notes, Model and trim). The rings' own change with temperature at a fixed current is
taken at the corner's temperature only, so the model's curvature over 0 to 100 °C leaves
it out.

## Curves

CODE against temperature at 1.2 V, every corner and sample (model, trim bench of the
whole CI run of 7b6e9e3):

![CODE against temperature](plots/code_vs_temperature.png)

Error after the two-point trim at 25 and 85 °C, read at 1.08, 1.2 and 1.32 V, every
corner and sample, with the full formula and with the linear formula only (model, same
run):

![Error after trim](plots/trim_error.png)

Analog supply current over one conversion at tt and 27 °C, averaged over 100 ns (extracted
core, power bench of the same run):

![Supply current](plots/supply_current.png)

The drawn current core (Magic) and the routed logic (OpenROAD flow):

![Current core layout](plots/current_core_layout.png)
![Routed logic](plots/dahrin_logic_routed.png)

`make plots` remakes the three curves with `doc/plots.py` from the last whole sign-off run
in `build/signoff/dahrin`.
