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

V_E cancels from the ratio. f_REF is about 26 MHz at typical, and f_PTAT / f_REF is about
1.37 at 50 °C, so the rings stay clear of 1:1 and 2:1 lock at every corner. A two-point
trim at 25 and 85 °C maps CODE to temperature.

## Block diagram

```
            always on                 woken by ANALOG_EN
 sense_element ─► opamp ─► converter_mirror ─► rppd_array   ring_oscillator (REF) ─ CLK_REF ─►
                              │ VH_REF, VL_REF ───────────────►  enable: ANALOG_EN                dahrin_logic ─► DONE
 sense_element ─► opamp ─► converter_mirror ─► rhigh_array  ring_oscillator (PTAT) ─ CLK_PTAT ─►             ─► CODE[11:0]
                              │ VH_PTAT, VL_PTAT ─────────────►  enable: WINDOW
 bias_startup: enables, one op-amp bias line a channel, start-up kicks   ◄── ANALOG_EN, WINDOW ── dahrin_logic ◄── EN
```

The two elements stay biased in power-down, at a few nA each, because they cannot be
woken within the wake-up time. EN wakes only the converter loops, the mirrors and the
rings. The macro carries about 10 pF of MIM decoupling, and every bench feeds it through
10 ohm.

## Results

Every figure below comes from the whole CI run (`make check` on a clean clone) of the
commit that added this table. All are schematic figures, since no layout is drawn yet.
Corners are those of the specification: tt (1.2 V), slow (ss, 1.08 V, resistors and capacitors wcs)
and fast (ff, 1.32 V, bcs), at the temperatures that each row asks for. Rows marked
unmet or not built stand on the pending list (`signoff/pending`) with their reasons.

| Row | Limit | Result | Where | State |
|---|---|---|---|---|
| function_typical | at most 2 LSB | 0.31 LSB (CODE 975 against 974.69) | tt, 27 °C | met |
| function | at most 2 LSB | 0.009 to 0.72 LSB | every corner, 0 and 100 °C | met |
| conversion_time | at most 60 µs | 36.4 to 50.8 µs (worst at slow, 0 °C) | every corner, 0 and 100 °C | met |
| code_slope | at least 1 LSB/°C | 1.91 (slow), 2.26 (tt), 2.55 (fast) | every corner | met |
| supply_shift | at most 1 °C | 0.51 °C (tt), 0.005 °C (fast); the slow run stops with "timestep too small" (6.0 °C there in an earlier CI run, with the rings at 40 MHz) | every corner, 27 °C | unmet |
| wakeup | at most 20 µs | 1.48 to 2.93 µs; the run at slow, 0 °C stops with "timestep too small" | every corner, 0 and 100 °C | unmet |
| supply_current | at most 20 µA | 17.77 µA (8.06 analog, 9.71 logic) | tt, 27 °C | met |
| energy (stretch) | at most 1 nJ | 0.849 nJ | tt, 27 °C | met |
| powerdown_current | at most 1 µA | 0.316 µA after EN falls (0.315 after a finished conversion, 0.316 after an abort) | fast, 100 °C | met |
| logic_leakage (reported) | none | 0.0215 µA (fast Liberty at 1.32 V and −40 °C, the one the kit gives) | fast Liberty | reported |
| loop_ref_phase_margin | at least 45° | 70.2 to 73.2° | every corner, 0 and 100 °C | met |
| loop_ptat_phase_margin | at least 45° | 75.0 to 77.0° | every corner, 0 and 100 °C | met |
| startup_elements | at most 50 ms | 0.009 to 3.70 ms (worst at slow, 0 °C) | every corner, 0 and 100 °C | met |
| startup_currents | at most 50 ms | 0.009 to 3.70 ms (worst at slow, 0 °C) | every corner, 0 and 100 °C | met |
| inaccuracy, model_agreement | 2.5 °C, 2 LSB | not built (trim, model) | | pending |
| logic rows | | not built (logic bench, reset test, flow) | | pending |

One conversion at tt and 27 °C runs at f_REF = 32.92 MHz and f_PTAT = 31.33 MHz and
takes 39.8 µs from EN to DONE. The top bench took 1096 to 1289 CPU seconds a point.
CODE rises from 918 at 0 °C to 1145 at 100 °C at tt. The planted fault, the op-amp's
Miller capacitor drawn at a tenth of its side, is caught by the reference loop's
phase margin row.

## Commands

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE, xschem, Verilator, Yosys, Icarus Verilog, OpenSTA (`sta`), Python 3 with numpy
and pytest, and the sign-off command `signoff`. signoff is a tool that this project needs
and does not contain. It judges every row of the specification at the corners of the
limits file, and only its last line SIGNOFF PASS means signed off.

Run one conversion at typical (tt, 1.2 V, 27 °C), which prints CODE, f_REF, f_PTAT and
the time from EN to DONE (`t_done_us`):

    make sim

Build everything from source, run the tests, and sign off:

    make check

`make check` ends with the pending list, `signoff/pending`, which names every row that is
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
| `spice/` | current_core, dahrin_analog (with estimated wire loads) and the co-simulated dahrin_logic |
| `rtl/` | reference_divider, ptat_counter, conversion_control, dahrin_logic and its d_cosim wrapper |
| `syn/` | Yosys synthesis onto sg13g2_stdcell |
| `benches/` | ngspice decks, one a row, and the measurement scripts |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design notes, the design review table and the crossing runs |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `tests/` | tests of the measurement scripts, and planted faults |
