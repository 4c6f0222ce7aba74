# Dahrin

Dahrin is a trimmed on-die temperature sensor macro for power-management chips on IHP
SG13G2. It runs from one 1.08 to 1.32 V supply on sg13_lv core devices. When EN rises,
it wakes, converts the die temperature into a 12-bit code and powers itself down again,
so that a thermal derating loop can poll it at a low duty cycle. CODE and DONE then hold
with no clock running until EN falls.

The sensor is a current-ratio converter. Two identical 2T elements, each an sg13_lv
NMOS over a diode-connected sg13_hv NMOS, give a voltage V_E from the two devices'
threshold difference. One element is forced across an rppd array and gives a flat
current I_REF, since the lv length of the element is chosen so that V_E has the
temperature coefficient of rppd. The other is forced across an rhigh array and gives
I_PTAT. Each current biases a ring oscillator, and the logic counts PTAT periods over
1024 REF periods, after a settle of 128 REF periods, so

    CODE = 1024 f_PTAT / f_REF

V_E cancels from the ratio. The plan puts f_REF near 26 MHz at typical and f_PTAT / f_REF
near 1.37 at 50 °C, so that the rings stay clear of 1:1 and 2:1 lock; the extracted core
with schematic rings runs at 24.5 MHz and 1.23 at tt and 27 °C. A two-point trim at 25 and
85 °C maps CODE to temperature with the Python package `dahrin_trim`. A real-number
SystemVerilog model (`model/`) takes its parameters from block simulations and carries
the logic's RTL. The user guide, with the trim procedure, the tester file and every
figure, is the datasheet (`doc/datasheet.md`).

## Block diagram

```
            always on                 woken by ANALOG_EN
 sense_element ─► opamp ─► converter_mirror ─► rppd_array   ring_oscillator (REF) ─ CLK_REF ─►
                              │ VH_REF, VL_REF ───────────────►  enable: ANALOG_EN                dahrin_logic ─► DONE
 sense_element ─► opamp ─► converter_mirror ─► rhigh_array  ring_oscillator (PTAT) ─ CLK_PTAT ─►             ─► CODE[11:0]
                              │ VH_PTAT, VL_PTAT ─────────────►  enable: WINDOW
 bias_startup: enables, one op-amp bias line a channel, start-up kicks   ◄── ANALOG_EN, WINDOW ── dahrin_logic ◄── EN
```

The current core is drawn in Magic by one script, `layout/current_core.tcl`, from the kit's
devices (136.4 by 164.9 µm). In the whole CI run of 2648543, signoff's figures for it are
22,504 µm² of area and 834.9 fF of extracted wiring. The two elements share interleaved
rows with one centroid, the op-amps' input pairs and loads and the converter mirrors are
drawn in common centroid with dummies, and both arrays are parallel strips with a dummy at
each side. Every bench of the macro simulates the extracted core; the rings stay
schematic. The wire loads in `spice/dahrin_analog.spice` stay, because they stand for the
routes between the core and the rings, which are not drawn yet.

![Current core layout](doc/plots/current_core_layout.png)

The two elements stay biased in power-down, at a few nA each, because they cannot be
woken within the wake-up time. EN wakes only the converter loops, the mirrors and the
rings. The macro carries about 10 pF of MIM decoupling, and every bench feeds it through
10 ohm.

## Results

Each figure comes from the whole CI run (`.ci/run` on a clean clone, empty HOME) of
commit 2648543, which took 88 minutes on 8 cores and ended SIGNOFF PASS for current_core
and SIGNOFF OPEN for dahrin. Every row of the macro is judged with the core extracted
from its layout and the rings as schematics ("extracted" below). Corners are those of the
specification: tt (1.2 V), slow (ss, 1.08 V, resistors and capacitors wcs) and fast
(ff, 1.32 V, bcs), at the temperatures that each row asks for. Rows that are unmet stand
on the pending list (`signoff/pending`) with their reasons.

| Row | Limit | Result | Source | Margin | State |
|---|---|---|---|---|---|
| function_typical | at most 2 LSB | 0.021 LSB, tt, 27 °C | extracted | 1.98 LSB | met |
| function | at most 2 LSB | 0.034 to 0.74 LSB, every corner at 0 and 100 °C | extracted | 1.26 LSB | met |
| conversion_time | at most 60 µs | 49.6 to 56.9 µs (worst at fast, 100 °C) | extracted | 3.1 µs | met |
| code_slope | at least 1 LSB/°C | 1.86 (slow), 2.33 (tt), 2.86 (fast) | extracted | 0.86 LSB/°C | met |
| supply_shift | at most 1 °C | 11.4 (tt), 1.89 (slow), 12.1 °C (fast) | extracted | | unmet |
| wakeup | at most 20 µs | 3.18 to 6.55 µs, every corner at 0 and 100 °C | extracted | 13.5 µs | met |
| supply_current | at most 20 µA | 17.79 µA, tt, 27 °C | extracted | 2.21 µA | met |
| energy (stretch) | at most 1 nJ | 1.059 nJ, tt, 27 °C | extracted | | missed, gates nothing |
| powerdown_current | at most 1 µA | 0.259 µA, fast, 100 °C | extracted | 0.741 µA | met |
| logic_leakage (reported) | none | 0.0231 µA (fast Liberty at 1.32 V and −40 °C, the one the kit gives) | Liberty | | reported |
| loop_ref_phase_margin | at least 45° | 66.8 to 71.3° | extracted | 21.8° | met |
| loop_ptat_phase_margin | at least 45° | 70.6 to 75.7° | extracted | 25.6° | met |
| startup_elements, startup_currents | at most 50 ms | 0.011 to 9.45 ms (worst at slow, 0 °C) | extracted | 40.5 ms | met |
| ring_b_share (own) | within ±1 % | 17.2 to 31.9 %, every corner at 0 and 100 °C | schematic ring | | unmet |
| ring_ratio_change (own) | within ±0.05 % | 1.0 to 4.7 %, every corner at 0 and 100 °C | schematic ring | | unmet |
| ring_ratio_low, ring_ratio_high (own, 20 samples) | 1.03 to 1.94 | 0.701 to 2.058; 15 samples low, 3 high | extracted | | unmet |
| lock_pull (own) | at most 20 % | 80.5 % (tt), 14.2 % (slow), 25.1 % (fast) | extracted | | unmet |
| current_core DRC, LVS (own configuration) | clean, match | no violation; 97 devices and 7 ports match | layout | | met |
| startup_currents (core's own configuration) | at most 50 ms | 0.012 to 9.45 ms (worst at slow, 0 °C) | extracted | 40.5 ms | met |
| inaccuracy, model_agreement | 2.5 °C, 2 LSB | not built (trim, model) | | | pending |
| logic rows | | not built (logic bench, reset test, flow) | | | pending |

Before this run the element and the mirrors were drawn as fingers in their schematics
too: the first extracted core ran 8.5 % below its schematic, and a conversion at tt took
55.4 µs (design notes, Element length sweep and Current core). The whole-circuit runs
(top, power and power-down) take reltol 1e-3, which made a top run 1.6 times cheaper
(design notes, CPU time of the whole-circuit run). In this run the top runs took 1497 to
1988 CPU seconds each, under the 40 CPU minutes planned, but the whole CI took 88 minutes
against the 75 planned. The planted circuit fault, the op-amp's Miller capacitor drawn at
a quarter of its side in layout and schematic alike, is caught by the reference loop's
phase margin row on the extracted core, and the planted layout fault, one quarter-copy
finger of a converter mirror strapped to the bias copy's track, by LVS in the core's own
configuration.

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE, xschem, Magic, Netgen, KLayout, Verilator, Yosys, Icarus Verilog, OpenSTA (`sta`),
OpenROAD with its flow scripts in `FLOW_HOME`, Python 3 with numpy, pytest and
matplotlib, and the sign-off command `signoff`. signoff is a tool that this project needs
and does not contain. It judges every row of the specification at the corners of the
limits file, and only its last line SIGNOFF PASS means signed off. CI installs the Python
packages into a virtual environment under `build/venv`, and the Makefile uses it when it
is there:

    python3 -m venv build/venv
    build/venv/bin/python3 -m pip install numpy pytest klayout matplotlib

Run one conversion at typical (tt, 1.2 V, 27 °C), which prints CODE, f_REF, f_PTAT and
the time from EN to DONE (`t_done_us`):

    make sim

Build everything from source, run the tests, and sign off:

    make check

`make check` signs off two configurations: `signoff/current_core.toml`, the drawn core
alone (DRC, LVS, extraction, its start-up row and a planted layout fault), and
`signoff/dahrin.toml`, the whole macro. It ends with the pending list, `signoff/pending`, which names every row that is
not met and every part that is not built yet, with its reason. Three targets are not part
of CI: `make sweep` runs the element length sweep, `make crossings` runs the shortest
bench of each block at the crossing corners of `crossings/crossings.toml` (results in
`doc/crossings.md`), and `make lock-crossings` steps the lock bench through every simple
ratio that each corner crosses.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | high starts one conversion; low powers down and clears DONE and CODE; low from power-up until the supply is in range |
| DONE | output | high once CODE is valid, until EN falls |
| CODE[11:0] | output | PTAT periods over the window, 1024 f_PTAT / f_REF |

One EN low of at least 1 µs brings the logic to idle from any state. After power-up the
elements start on their own current, and the first conversion is valid once they have.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sense_element, opamp, rppd_array, rhigh_array, converter_mirror, bias_startup, ring_oscillator |
| `layout/` | the Magic script of the current core, and the script that draws its picture (`make doc/plots/current_core_layout.png`) |
| `spice/` | current_core, dahrin_analog (with estimated wire loads) and the co-simulated dahrin_logic |
| `rtl/` | reference_divider, ptat_counter, conversion_control, dahrin_logic and its d_cosim wrapper |
| `syn/` | Yosys synthesis onto sg13g2_stdcell |
| `flow/` | the OpenROAD flow of dahrin_logic: its configuration, constraints and picture script |
| `model/` | the real-number model and the runner that the benches drive |
| `dahrin_trim/` | the trim procedure: tester file, fixed-point gain and offset, conversion to temperature |
| `benches/` | ngspice decks, one a row, the measurement scripts, the model fit, and the logic bench and reset test |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet, design notes, the design review table, the crossing runs, and the plot script |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `tests/` | tests of the measurement scripts, and planted faults |
