# Crossing runs

`make crossings` runs the shortest bench of each analog block at the corners where the
specification's ranges cross: slow transistors at low supply at both temperature ends,
fast transistors at low supply and hot, fast transistors at high supply and cold, and the
resistor and capacitor corners against the transistor ones. It also runs one whole
conversion at fast transistors with wcs passives, where the reference current is lowest
on the rings that the supply slows most. The corners are those of
`crossings/crossings.toml`, which CI does not run. The configuration takes the macro's own
views, the current core extracted from its layout and the rings as schematics. Each
figure below is one `signoff sim` of that configuration on the circuit of commit 76f2676.

| Corner | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| ss_low_cold | ss | 1.08 | 0 | wcs |
| ss_low_hot | ss | 1.08 | 100 | wcs |
| ff_low_hot | ff | 1.08 | 100 | bcs |
| ff_high_cold | ff | 1.32 | 0 | bcs |
| ss_bcs | ss | 1.08 | 0 | bcs |
| ff_wcs | ff | 1.32 | 100 | wcs |

## Conversion time

The top bench runs the whole circuit at ff_wcs, at 0 and 100 °C, with the co-simulated
logic. The configuration holds its conversion_time row, EN rising to DONE within the
specification's 60 µs, at that corner alone, and the row is met.

| Temperature (°C) | EN to DONE (µs) | f_REF (MHz) | f_PTAT (MHz) | CODE | Code error (LSB) | CPU (s) |
|---|---|---|---|---|---|---|
| 0 | 57.83 | 20.76 | 22.66 | 1118 | 0.27 | 1661 |
| 100 | 57.24 | 20.88 | 27.74 | 1361 | 0.45 | 1774 |

## Converter loops

The loop bench gives the phase margin of each converter loop. It holds at every crossing,
against the specification's 45 degrees.

| Corner | Reference loop (°) | PTAT loop (°) |
|---|---|---|
| ss_low_cold | 69.2 | 73.2 |
| ss_low_hot | 69.8 | 74.8 |
| ff_low_hot | 72.0 | 76.5 |
| ff_high_cold | 66.8 | 70.6 |
| ss_bcs | 68.2 | 72.5 |
| ff_wcs | 73.2 | 77.2 |

## Start-up of the core

The startup bench ramps the supply from zero with every node discharged, with rshunt at
1e13 (design notes, Supply impedance and rshunt). The run at ss_bcs fails: it stopped with "timestep
too small" 3.08 µs into the ramp, naming vdd, and gives no figure. It has not been
mended and stands on the pending list (`signoff/pending`).

| Corner | Elements (ms) | Currents (ms) |
|---|---|---|
| ss_low_cold | 9.45 | 9.45 |
| ss_low_hot | 0.088 | 0.089 |
| ff_low_hot | 0.012 | 0.012 |
| ff_high_cold | 0.40 | 0.40 |
| ss_bcs | stopped | stopped |
| ff_wcs | 0.013 | 0.013 |

Every figure is far inside the 50 ms limit.

## Ring linearity

The ring_linearity bench runs one ring at 0.51, 0.525 and 0.99 µA at 1.08 and 1.32 V. The
ring misses both of the project's ring rows at every crossing (b under 1 % of the period,
ratio change under 0.05 %), as it does at the CI corners, because it still runs from VDD.
The design notes give the cause and the attempts.

| Corner | b / T (%) | Ratio change at r = 1.03 (%) | At r = 1.94 (%) | f at 1.08 and 1.32 V (MHz) |
|---|---|---|---|---|
| ss_low_cold | 30.4 | 0.053 | 0.94 | 27.8, 30.3 |
| ss_low_hot | 32.3 | 0.17 | 2.75 | 28.8, 29.7 |
| ff_low_hot | 18.8 | 0.095 | 2.92 | 26.0, 22.5 |
| ff_high_cold | 17.9 | 0.15 | 4.05 | 25.4, 22.4 |
| ss_bcs | 30.4 | 0.057 | 0.94 | 27.8, 30.3 |
| ff_wcs | 18.8 | 0.097 | 2.92 | 26.1, 22.5 |
