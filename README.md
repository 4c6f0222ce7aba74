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
with schematic rings runs at 28.5 MHz and 1.23 at tt and 27 °C. A two-point trim at 25 and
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
devices (136.4 by 164.9 µm). In the whole CI run of 7b6e9e3, signoff's figures for it are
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
commit 7b6e9e3, which took 92 minutes on 8 cores and ended SIGNOFF PASS for
current_core and SIGNOFF OPEN for dahrin, with 18 of 27 items met. Every row of the macro is judged
with the core extracted from its layout and the rings as schematics ("extracted" below),
or on the real-number model fitted to block runs of that circuit ("model"). Corners are
those of the specification: tt (1.2 V), slow (ss, 1.08 V, resistors and capacitors wcs)
and fast (ff, 1.32 V, bcs), at the temperatures that each row asks for. The datasheet
(`doc/datasheet.md`) has every figure with its margin, and the curves.

| Row | Limit | Result | Source | State |
|---|---|---|---|---|
| function_typical, function | at most 2 LSB | 0.46 LSB at tt; 0.12 to 0.50 LSB at every corner at 0 and 100 °C | extracted | met |
| conversion_time | at most 60 µs | 42.97 to 48.50 µs (worst at fast, 0 °C); 57.24 and 57.83 µs at fast transistors with wcs passives (crossing runs, `signoff sim` of 76f2676) | extracted | met |
| code_slope | at least 1 LSB/°C | 1.84 (slow), 2.29 (tt), 2.83 (fast) | extracted | met |
| wakeup | at most 20 µs | 3.08 to 6.47 µs | extracted | met |
| wakeup_settle_error (own) | within ±0.05 % | 0.0016 to 0.033 % (worst at tt, 100 °C); margin 0.017 % | extracted | met |
| supply_current | at most 20 µA | 19.2 µA | extracted and Liberty | met |
| energy (stretch) | at most 1 nJ | 0.990 nJ | extracted and Liberty | met, gates nothing |
| powerdown_current | at most 1 µA | 0.257 µA after an abort and a restart | extracted | met |
| logic_leakage (reported) | none | 0.0615 µA (slow Liberty, 125 °C); 0.0231 µA (fast Liberty, -40 °C). The kit has no Liberty view at fast and 100 °C, and these figures do not bound the logic's leakage there. | Liberty | reported |
| loop phase margins | at least 45° | 66.8 to 75.7° | extracted | met |
| startup_elements, startup_currents | at most 50 ms | 0.011 to 9.45 ms | extracted | met |
| logic_bench, logic_reset | 0 | 0 and 0 | RTL, netlist | met |
| logic setup and hold slack, route violations | at least 0, 0 | 11.95 ns, 0.147 ns, 0 | routed logic | met |
| model_agreement | within 2 LSB | 1 (tt), 1 (slow), 0 LSB (fast) | model and extracted | met |
| supply_shift | at most 1 °C | 11.4 (tt), 1.47 (slow, read 5 to 8.5 µs after EN, before the wake has settled at 1.08 V, so it understates the shift that a conversion sees), 12.9 °C (fast); the model's own 11.3, 3.0, 12.3 °C | extracted, model | unmet |
| inaccuracy | within ±2.5 °C | 23.6 °C worst; 1.17 to 4.33 °C read at 1.2 V alone; 3.40 to 22.4 °C without noise | model | unmet |
| ring_b_share, ring_ratio_change (own) | within ±1 %, ±0.05 % | 17.8 to 32.3 %, 0.94 to 4.7 % | schematic ring | unmet |
| ring_ratio_low, ring_ratio_high (own, 20 samples) | 1.03 to 1.94 | 0.702 to 2.053; 15 samples low, 3 high | model | unmet |
| ring_ratio_spread (own, 20 samples) | sigma/mean at most 0.02 | 0.143 (fast) to 0.153 (tt) | model | unmet |
| ring_ref_frequency (own, 20 samples) | at least 22 MHz | 18.81 to 32.94 MHz; 8 of 60 samples under 22 | model | unmet |
| lock_pull (own) | at most 20 % | 92.6 % (tt), 10.6 % (slow), 29.3 % (fast) | extracted | unmet |
| current_core DRC, LVS and start-up (own configuration) | clean, match, 50 ms | no violation, 97 devices match, 0.012 to 9.45 ms | layout, extracted | met |

The supply shift, the ring rows and the inaccuracy share one cause: the rings still run
from VDD, and their period keeps a part b that does not scale with 1/I. The ring supply
of the architecture is the fix and is not built yet. The planted faults are the op-amp's
Miller capacitor drawn at a quarter of its side (caught by the reference loop's phase
margin), one quarter-copy finger of a converter mirror on the wrong track (caught by LVS
in the core's own configuration), and the window closed one REF count late (caught by the
logic bench). The WINDOW output buffer fed from ANALOG_EN, which moves the model bench's
agreement figure, runs with `--release` only, because its rerun costs three more
whole-circuit conversions (94 CPU minutes) at the end of CI; run by hand on a patched
copy of an earlier circuit, it missed by 169 LSB at tt, 152 at slow and 199 at fast.

The model agreement of 1 LSB (0.08 % of the ratio) lies inside the simulator's own
spread: on earlier rings, the whole circuit at fast read 1510 at reltol 1e-3 and 1514
at 1e-4 (design notes, Model and trim).

### CPU time

The CPU time of each bench in the whole CI run of 7b6e9e3, and in that of d2a3308 for
comparison, from the CPU time that each run prints where it prints one, and from its
files' times otherwise (marked ~). Both ran on a clean clone on 8 cores. Since the
run of d2a3308 the whole-circuit decks (top, power, model, powerdown) run at reltol 5e-4
instead of 1e-3, the rings run about 18 % faster, and the lock bench at slow and fast
needs 17 ngspice runs where it needed ten. In the run of d2a3308 the decks that start
together, eight processes on 8 cores (top, model, power), took up to twice their CPU time
of an earlier run on unchanged decks.

| Bench | Runs | 7b6e9e3: CPU minutes a run | Total | d2a3308: CPU minutes a run | Total |
|---|---|---|---|---|---|
| top | 7 | 24.8 to 33.7 | 202 | 34.5 to 48.5 | 292 |
| model | 3 | 26.8 to 36.9 | 94 | 40.7 to 49.2 | 136 |
| trim | 60 | 1.05 to 1.43 | 71 | 1.38 to 2.29 | 115 |
| lock | 3 | 36.9 to 56.2 | 144 | 32.9 to 35.5 | 103 |
| power | 1 | 28.8 | 29 | 42.7 | 43 |
| supply | 3 | ~12.9 to 22.2 | ~53 | ~14.4 to 21.8 | ~56 |
| wakeup | 6 | 8.3 to 9.3 | 52 | 7.7 to 10.9 | 56 |
| slope | 3 | ~5.9 to 8.9 | ~23 | ~7.3 to 11.3 | ~29 |
| ring_linearity | 6 | 3.5 to 4.7 | 25 | 2.5 to 3.8 | 20 |
| powerdown | 1 | 3.5 | 3.5 | 4.0 | 4.0 |
| flow | 1 | 1.1 | 1.1 | 1.2 | 1.2 |
| loop, startup, logic | 13 | under 0.1 | under 1 | under 0.1 | under 1 |

The run of 7b6e9e3 took 92 minutes (about 698 CPU minutes) and that of d2a3308 111
minutes (855 CPU minutes), against the 75 planned and CI's limit of 120; the plan's caps
a run are on the pending list (bench_cpu_caps).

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
of CI. `make sweep` runs the element length sweep. `make crossings` runs the shortest
bench of each block at the crossing corners of `crossings/crossings.toml`, and a whole
conversion at fast transistors with wcs passives (results in `doc/crossings.md`).
`make lock-crossings` steps the lock bench through every simple ratio that each corner
crosses.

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
