# Crossing runs

`make crossings` runs the shortest bench of each analog block at the corners where the
specification's ranges cross: slow transistors at low supply at both temperature ends,
fast transistors at low supply and hot, fast transistors at high supply and cold, and the
resistor and capacitor corners against the transistor ones. The corners are those of
`crossings/crossings.toml`, which CI does not run. Every figure below is from the
schematic, and each run is one `signoff sim` of that configuration on the commit that
added this page. The logic has no crossing run, because its bench is not built yet.

| Corner | Process | VDD (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| ss_low_cold | ss | 1.08 | 0 | wcs |
| ss_low_hot | ss | 1.08 | 100 | wcs |
| ff_low_hot | ff | 1.08 | 100 | bcs |
| ff_high_cold | ff | 1.32 | 0 | bcs |
| ss_bcs | ss | 1.08 | 0 | bcs |
| ff_wcs | ff | 1.32 | 100 | wcs |

## Converter loops

The loop bench gives the phase margin of each converter loop. It holds at every crossing,
against the specification's 45 degrees.

| Corner | Reference loop (°) | PTAT loop (°) |
|---|---|---|
| ss_low_cold | 73.3 | 76.8 |
| ss_low_hot | 73.2 | 77.7 |
| ff_low_hot | 74.6 | 78.8 |
| ff_high_cold | 71.3 | 74.8 |
| ss_bcs | 73.0 | 76.9 |
| ff_wcs | 75.2 | 79.0 |

## Start-up of the core

The startup bench ramps the supply from zero with every node discharged. At ss_low_cold
the first run stopped with "timestep too small" at 6.3 µs with the project's rshunt of
1e12. The ramp now runs with rshunt at 1e13 (design notes, "Start-up ramp"), and the
table gives that run. The other corners ran with 1e12, before that change.

| Corner | Elements (ms) | Currents (ms) |
|---|---|---|
| ss_low_cold | 3.66 | 3.67 |
| ss_low_hot | 0.046 | 0.047 |
| ff_low_hot | 0.0093 | 0.0096 |
| ff_high_cold | 0.18 | 0.18 |
| ss_bcs | 3.06 | 3.06 |
| ff_wcs | 0.0095 | 0.011 |

All are far inside the 50 ms limit.

## Ring linearity

The ring_linearity bench runs one ring at 0.51, 0.525 and 0.99 µA at 1.08 and 1.32 V.
The ring misses both of the project's ring rows at every crossing (b under 1 % of the
period, ratio change under 0.05 %), as it does at the CI corners. The design notes give
the cause and the attempts. The fast corners first failed the bench's own check, with 99
periods in a record against 100 needed, because the ring runs at 21 MHz there. The
records were lengthened and the runs repeated.

| Corner | b / T (%) | Ratio change at r = 1.03 (%) | At r = 1.94 (%) | f at 1.08 and 1.32 V (MHz) |
|---|---|---|---|---|
| ss_low_cold | 31.2 | 0.039 | 0.83 | 26.0, 28.2 |
| ss_low_hot | 32.8 | 0.16 | 2.77 | 26.5, 27.1 |
| ff_low_hot | 19.3 | 0.098 | 2.90 | 24.1, 20.7 |
| ff_high_cold | 19.2 | 0.16 | 4.07 | 24.1, 21.2 |
| ss_bcs | 31.2 | 0.058 | 0.85 | 26.0, 28.2 |
| ff_wcs | 19.3 | 0.099 | 2.92 | 24.1, 20.7 |

The three ss runs used the records before they were lengthened.
