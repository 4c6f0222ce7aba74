Design review
=============

Each finding below is a failing case that was worked through the plan before design
work started, or through the plan and the first design since. Severity is what the case
would cost if left alone. The last column names the bench or row that covers the case
and whether that bench runs in CI today. The state of every row is in the CI log, and
whatever is not met stands in the pending list (``signoff/pending``).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A switched 2T element settles with tau = C m V_T / I, 20 to 100 us at 27 °C and
       several hundred us at 0 °C whatever its width, so a precharged wake needs about
       2.1 tau to reach 1 % and misses the 20 us wake-up limit.
     - blocks wakeup
     - The elements are never switched and run at about 2 nA each. EN wakes only the
       loops, mirrors and rings. The op-amp enable may move an element by at most 2 mV.
     - ``wakeup`` row at every corner, 0 and 100 °C, in CI. The wakeup bench also prints
       each element's largest disturbance at wake. ``powerdown`` row with the elements on.
   * - 2
     - Start-up from a discharged supply takes 6 to 11 tau on the element's own
       current, milliseconds at slow and 0 °C, so a 50 us start-up bound cannot hold.
     - blocks start-up
     - The start-up rows bound the power-on start at 50 ms. The first conversion after
       power-up is valid once the elements have started.
     - ``startup_elements`` and ``startup_currents`` at every corner, 0 and 100 °C, in CI.
   * - 3
     - Switched elements opened the window at about 1.1 tau at slow and 0 °C, and an
       11 to 15 % tau mismatch between the two elements left 0.4 to 0.5 % on the ratio.
     - risks inaccuracy
     - Removed with finding 1. The remaining wake disturbance, alike in both channels,
       has a 0.2 °C line in the inaccuracy budget.
     - ``inaccuracy`` row of the ``trim`` bench, in CI. The model takes each channel's
       current over the window from a wake-up run of that sample's own core.
   * - 4
     - EN high while the supply ramps leaves the logic in a random state. With DONE
       powered up high, ANALOG_EN stays low, no clock runs and the macro locks up.
     - risks function
     - EN must be low from power-up until the supply is in range. One EN low of at least
       1 us brings the logic to idle from any state, because EN low is its only reset.
     - ``logic_bench`` from six random power-up states, each followed by one EN low of
       1 us and a checked conversion, in CI. ``logic_reset`` counts the outputs still
       unknown after EN low, on the RTL and the synthesised netlist, in CI.
   * - 5
     - A ring whose NAND input falls together with its bias freezes an edge between the
       rails, draws 1 to 10 uA after DONE and gives a stray edge after a quick restart.
     - risks function and power-down
     - Every transmission-gate-loaded stage node has a small device that forces its
       stopped level while the ring is disabled.
     - ``powerdown`` bench after an abort and a restart, and the ``top`` bench after a
       finished conversion and EN low, in CI. ``logic_bench`` aborts in the settle and in
       the window, each with a restart 10 us later, in CI.
   * - 6
     - Quantisation was undercounted. At 2.3 LSB/°C, one count in the reading and in
       both insertions gives 0.8 to 0.9 °C with the resistor bow, so the linear sum
       reached 2.5 to 2.7 °C.
     - risks inaccuracy
     - The budget carries 0.9 °C for bow and quantisation and 0.3 °C for the corner
       change of the oscillator and mirror ratio. The model's figure decides.
     - ``inaccuracy`` row of the ``trim`` bench over 3 corners and 20 samples, and the
       trim procedure's tests (``tests/test_trim_procedure.py``), in CI.
   * - 7
     - The bench caps of the plan summed to 180 to 210 CPU minutes against 150.
     - risks the 30 minute aim
     - The trim bench uses one .dc sweep and short single-ring transients, top is capped
       at 4 CPU minutes, faults aim at short rows, and each bench has a CPU cap.
     - CI time, and the top bench prints its own CPU time, in CI.
   * - 8
     - EN to DONE was budgeted as wake plus 1280 periods, 63 us at 24 MHz.
     - risks conversion time
     - The divider counts from the first REF edge, so the wake lies inside the settle.
       EN to DONE is ring start plus 1282 periods, 55 us at 24 MHz.
     - ``conversion_time`` row at every corner, 0 and 100 °C, in CI.
   * - 9
     - Logic energy of 110 fJ a count was low. The Liberty gives about 180 fJ with
       dfrbp_1 and 120 fJ with dfrbpq_1 and an inverter.
     - cosmetic
     - The first counter stages use dfrbpq_1 with an inverter, and the logic is
       budgeted at 7 uA.
     - ``supply_current`` row and the energy stretch row, in CI.
   * - 10
     - 3200 squares of rppd with 620 of rhigh give equal currents near 32 °C, not 50 °C.
     - cosmetic
     - The rhigh array has 650 squares.
     - ``code_slope`` row, in CI. The top bench prints CODE.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The two rings run at equal frequency near 50 °C on one supply. A 5 mV threshold
       kick once a period moves an edge by 0.14 %, so rings that close can lock and CODE
       sticks near 1024 over about ±0.5 °C. The function rows compare CODE with the
       frequencies of the same run and cannot see it.
     - risks inaccuracy
     - The case holds. The rings run 18 ppm apart at 49 °C (tt), and in the slope
       bench at slow and 100 °C they lock on an ideal supply, with the PTAT phase held
       at 0.86 to 0.87 of a cycle and the code at 1024.0. The kit's resistor corners move
       the ratio by +20 % and -12 %, so a ratio clear of 1 everywhere costs either code
       slope or supply current, and at ss a ring's frequency does not follow its current
       alone, so rings at unequal currents lose the supply cancellation. The fix is
       open.
     - Pending row ``ring_lock``. The slope bench at slow shows it, in CI, and no row
       fails on it, since the function rows use the same run's frequencies.
   * - 12
     - A part is trimmed once at the tester's supply and read anywhere from 1.08 to
       1.32 V, while the trim bench trims and reads each part at one supply, so supply
       error cancels there.
     - risks inaccuracy
     - The trim bench must take both insertions at 1.2 V and read at 1.08, 1.2 and
       1.32 V for every corner and sample, and the budget gains a supply line.
     - ``inaccuracy`` row of the ``trim`` bench, in CI. Each sample is trimmed at 25 and
       85 °C at 1.2 V and read from 0 to 100 °C at 1.08, 1.2 and 1.32 V, and the figure
       read at 1.2 V alone is printed beside the worst.
   * - 13
     - The drawn core is held to only one of its two extracted rows, so a routing slip
       that slows the wake-up would pass.
     - risks wakeup
     - The drawn core's configuration must run both the slope and the wakeup benches on
       the extracted core, at every corner, at 0 and 100 °C.
     - ``code_slope`` and ``wakeup`` rows. The macro's configuration simulates the
       extracted core in every bench, and CI runs the slope bench at every corner and the
       wakeup bench at every corner at 0 and 100 °C on it. The core's own configuration
       runs its start-up row on the extracted core as well.
   * - 14
     - Random noise of the rings, mirrors and op-amps is missing from the inaccuracy
       budget, and transient devices are silent.
     - risks inaccuracy
     - The model's inaccuracy figure must include a noise estimate from .noise, and each
       trim insertion averages several conversions.
     - ``inaccuracy`` row of the ``trim`` bench, in CI. The noise at each ring's local
       bias is taken from .noise of the sample's own circuit, and enters the model as a
       seeded random term a conversion. Each insertion is the mean of 8 conversions,
       and the figure without noise is printed beside it.
   * - 15
     - The trim bench never disturbs the elements, so a 2 mV kick on one element only,
       which the 2 mV rule allows, leaves about 0.5 °C at 0 °C after trim.
     - risks inaccuracy
     - The model must take both channels' currents over the window from wake-up runs,
       and the two elements' disturbances must differ by at most 0.2 mV.
     - The wakeup bench prints each element's disturbance and their difference, in CI.
       The ``trim`` and ``model`` benches fit each channel's wake from a wake-up run of
       the core, in CI.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - At slow and 27 °C the code moved 6.1 °C from 1.08 to 1.32 V. At ss and 1.08 V a
       ring's period fits T = a / I + b with b about a fifth of T, and b changes with the
       supply, so rings at unequal currents do not cancel it.
     - blocks supply shift
     - The ring was redesigned with MOS node capacitors and gates at twice the channel
       current, which halves its ratio change over the supply at slow. Eleven attempts
       are recorded in the design notes. b is still a fifth of the period.
     - ``supply_shift`` row at every corner and the ``ring_linearity`` rows, in CI. All
       are unmet and pending: 11.2 °C at tt and 13.0 °C at fast, and b is 19 to 33 % of
       the period.
   * - 17
     - The rings locked 1:1 at slow and 100 °C (CODE 1024.02), since they ran at equal
       frequency near 49 °C and both op-amps shared one bias line.
     - blocks accuracy
     - f_PTAT / f_REF is 1.37 at 50 °C, from a shorter rhigh array. Each op-amp has its
       own bias line, and each ring decouples its local bias with 2 pF MOS capacitors.
     - ``lock`` bench at every corner and the ratio-band rows of the ``trim`` bench over
       20 samples, in CI. Both are unmet and pending: the pull toward 4:3 is 87 % at tt,
       and 13 of 60 samples fall outside 1.03 to 1.94.
   * - 18
     - Every bench fed VDD from an ideal source, and the slow wakeup and supply runs
       stopped with "timestep too small".
     - blocks wake-up and supply shift
     - Every bench feeds VDD through 10 ohm, the macro carries 10 pF of MIM decoupling,
       and rshunt = 1e12 is set. The stops were traced to the gate current of the kit's
       MOS model on high-impedance bias nodes.
     - Every bench in CI. The rshunt comparison runs are in the design notes. The
       wakeup run at slow and 0 °C still stops, so the wakeup row is pending.
   * - 19
     - A whole-circuit transient took 18 to 21 CPU minutes, and CI took 51 to 60 minutes
       before the model, mismatch set or drawn core.
     - risks CI's time limit
     - Benches are capped at 40 CPU minutes a run, and the mismatch set runs short
       block simulations.
     - CI's own time. The whole run of 4ecd2f9 took 87 minutes on 8 cores, the top runs
       23.6 to 31.6 CPU minutes each and the model runs 24 to 30, so the time limit stands
       on the pending list.
   * - 20
     - The leaf schematics were grids of devices joined by labels, so no topology could be
       read from them.
     - risks review and LVS debug
     - Every leaf cell is drawn with wires, signal flow from left to right and supplies
       at top and bottom.
     - Reading the schematics. Each redrawn cell netlists byte-identical to the netlist
       that the benches simulated before.
   * - 21
     - The first REF period after a wake is about five times long, and the divider counts
       it as one period of the settle.
     - risks accuracy
     - The settle is 128 REF periods, so the window opens well after the bias has
       recovered.
     - ``top`` and ``wakeup`` benches, in CI.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A ratio band of 1.08 to 1.85 left no room for mismatch at slow, 0 °C and at fast,
       100 °C.
     - blocks the ratio band
     - The band is 1.03 to 1.94, 3 % clear of 1:1 and 2:1.
     - Ratio-band rows of the ``trim`` bench over 20 samples at every corner, in CI.
   * - 23
     - The ratio crosses 5:4, 4:3, 3:2, 5:3 and 7:4, so the closest approach to a simple
       ratio is zero and cannot show a lock.
     - risks inaccuracy
     - Each lock range must stay under 100 ppm. The free ratio is set 100 ppm off the
       lowest-order crossing, and the pull toward it is bounded.
     - ``lock`` bench at every corner, in CI. ``make lock-crossings`` steps through every
       crossing, outside CI.
   * - 24
     - A supply rule tested at r = 1.37 lets the error grow toward the band's ends.
     - risks inaccuracy
     - The ratio change over the supply is held at r = 1.03 and 1.94, with b under 1 % of
       the period.
     - ``ring_linearity`` rows at every corner, 0 and 100 °C, in CI. Unmet and pending.
   * - 25
     - The inaccuracy table did not add up, and a 0.2 mV difference of the wake
       disturbances is 0.21 °C.
     - risks inaccuracy
     - Systematic terms add linearly and random ones as a root-sum-square, and the two
       wake disturbances may differ by at most 0.05 mV.
     - The ``inaccuracy`` row of the ``trim`` bench and the wakeup bench's kick
       difference, in CI.
   * - 26
     - A stage of 5 fF at 26 MHz is parasitic-dominated, and at 10 fF the node charging
       alone is 2.2 µA.
     - risks supply current
     - The op-amps run at about 0.28 µA each and the V_L diodes on quarter copies. The
       ring current is taken from the power bench.
     - ``supply_current`` row and the energy stretch row, in CI.

Review of the corners work and the drawn core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - With the rings 1.2 to 1.6 apart the code moves 11.4 °C (tt), 1.9 °C (slow) and
       12.1 °C (fast) from 1.08 to 1.32 V, and eleven attempts left b at 17 to 32 % of
       the period.
     - blocks supply shift
     - Each ring runs from its own V_RING, fed by a cascoded copy of its channel current
       and held by a shunt, with a level shifter to VDD.
     - ``supply_shift`` row and the ``ring_linearity`` rows, in CI, unmet and pending.
       The ring supply is not built yet. The model bench prints the model's own shift
       beside it.
   * - 28
     - The rings' gains differ by up to 17 % over the mismatch set, because their local
       bias diodes are 0.25 µm² in weak inversion, and the ratio runs 0.70 to 2.06.
     - blocks the ratio band
     - Local bias devices in moderate to strong inversion.
     - Ratio-band rows of the ``trim`` bench, which prints the gain ratio per sample, in
       CI, unmet and pending. Not built yet.
   * - 29
     - A shunt-fed ring hung four times the gate area on the core's V_H and V_L lines,
       where the kit's gate current stops the simulator.
     - blocks the ring supply
     - The feed takes its gate from a local bias that the ring builds from one small
       copy of each incoming line.
     - Whole-circuit runs at every corner. Not built yet.
   * - 30
     - CI took 88 minutes against 75, and the power-down bench ran a whole conversion
       to measure a current that an EN low after an abort already shows.
     - risks CI's time limit
     - The power-down bench measures after an abort and a restart, with under 25 µs of
       transient. The top bench runs 2 µs past DONE, drops EN, and prints the current
       held after DONE and after EN falls. The model bench runs its blocks beside its
       whole circuit, and the lock bench runs its coupled phases side by side, with its
       row before the ring linearity rows so that it starts before them.
     - ``powerdown``, ``top``, ``model`` and ``lock`` benches, in CI. The CPU time of
       each bench and the whole run's time are in the README.
   * - 31
     - The plan said every simulation runs at reltol 1e-4, while the whole-circuit
       benches ran at 1e-3.
     - cosmetic
     - The whole-circuit benches (top, power, power-down and the model bench's whole
       circuit) run at 1e-3, and every other bench at 1e-4.
     - The decks' option lines, in CI.
   * - 32
     - The REF ring's NAND and both feeds woke together, so the window could open on a
       moving f_REF.
     - blocks accuracy
     - V_RING is pulled to VSS in power-down and brought up quickly at wake, and the REF
       ring enables once it is up. Not built yet: the rings still run on VDD.
     - The ``wakeup_settle_error`` row, in CI at every corner at 0 and 100 °C: the error
       of f_REF over REF counts 112 to 144 against its value over counts 224 to 288.
       It measures the rings on VDD, and it does not see a drift after count 288.
   * - 33
     - A 1 % spread of the rings' gain ratio cannot come from the local bias alone,
       since the converter mirror's V_L diode, the copies and the transmission gates
       add to it.
     - blocks the ratio band
     - Every device group from a channel's current to its ring's frequency is sized for
       at most 2 % (one sigma) of spread in f_PTAT / f_REF together.
     - Ratio-band rows and the gain ratio of the ``trim`` bench, in CI, unmet. Not
       built yet.
   * - 34
     - The plan's local bias for the feed, a small copy into a diode with a MOS
       capacitor, is the kind of node where the kit's gate current stops the simulator.
     - blocks every whole-circuit run
     - The local diode runs at no less than the channel current, carries no more gate
       area than the master, and takes MIM capacitance.
     - Whole-circuit runs ending at every corner. Not built yet.
   * - 35
     - When the PTAT ring starts at WINDOW, the shunt current falls about 4:1 and
       V_RING steps by about 0.13 V.
     - risks supply shift at slow and inaccuracy
     - A switched load takes the ring's running draw from V_RING while the ring is
       stopped and its feed is on.
     - ``supply_shift`` row at slow and the top bench's code error. Not built yet.
   * - 36
     - The budgets assumed a small b, while b compresses the ratio's temperature change
       to 0.6 to 0.77 of the current ratio's, so the inaccuracy comes to 2.42 °C.
     - risks inaccuracy
     - The budget is taken at the lowest measured slope, and the levers are named: a
       smaller b, then a longer window at a higher f_REF.
     - ``inaccuracy`` row of the ``trim`` bench, with its linear-only, 1.2 V and
       noiseless figures, and the ``code_slope`` row, in CI.

Review of the whole CI run before the model
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - At a skewed process corner within the specification's ranges (sf, 1.2 V, 27 °C),
       the top bench stopped with "timestep too small" 6.1 µs after EN rose, before DONE.
     - risks a corner that the limits file does not run
     - None in the circuit. The stop came on the extracted core only, as a rare
       numerical event in an edge of the reference ring; every run at reltol 1e-4
       ended, and whole top runs at reltol 1e-3 reached DONE at sf and at sf, 1.08 V,
       0 °C. The device that refuses the step is not found yet (design notes, Stop at
       the skewed corners).
     - The crossing configuration's sf, fs, sf_low_cold and fs_high_hot corners and its
       top_piece bench, run by hand; not in CI.

Review of the model work and of the plan for the rings' supply, noise and matching
----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The rings' local bias diodes, 0.25 µm² in weak inversion, put 0.19 to 0.25 % rms
       of flicker noise on each ring's frequency a conversion. With it the trimmed part
       read at 1.2 V alone errs by 5.9 °C, against 0.37 °C for the typical part without
       noise.
     - blocks inaccuracy
     - Each ring may carry at most 0.01 % rms a conversion. The path from the channel's
       master to the ring is split by device with .noise and sized in moderate to strong
       inversion, with tens of µm² of gate area. Not built yet. The local diodes are
       still 0.5 by 0.5 µm.
     - The ``trim`` bench's noise figure of each ring and its inaccuracy figures with
       and without noise, in CI. The noise figure now takes each local bias node's
       noise through the gm / I of its own diode at the operating point (design notes,
       Model and trim). The split by device is not run yet.
   * - 39
     - The transmission gates set every edge with the same gm / I, so their own flicker
       noise at 1 µm² each gives about 0.02 % a ring however quiet the local bias. Made
       large, they load the stage node and slow the ring below 22 MHz.
     - blocks inaccuracy, or conversion time and supply current
     - The gates take their own line in the noise split. Their area is chosen against
       the capacitance that they add to the stage node, which follows the width more
       than the length. Not built yet.
     - ``code_slope`` and ``conversion_time`` rows, in CI. The ``ring_ref_frequency``
       row on the trim bench's lowest f_REF, at least 22 MHz over 20 samples, in CI at
       every corner, unmet and pending. The ``trim`` bench's
       noise figure holds only the noise at the local bias nodes, not the gates' own,
       and the noise split is not run yet.
   * - 40
     - Flicker noise, taken as the difference of two windows in a row, does not fall
       when an insertion averages 8 conversions, so the budget's insertion noise line is
       0.42 °C, not 0.19 °C. A model that draws the noise afresh for each conversion
       hides this.
     - blocks inaccuracy on paper
     - The budget takes no averaging credit for noise, and the measured residual with an
       allowance for corners replaces the curvature lines, for 2.21 °C in all. The model
       draws an insertion's noise once and holds it over that insertion's 8
       conversions.
     - ``inaccuracy`` row of the ``trim`` bench, in CI, unmet and pending. The bench
       gives each insertion one noise draw and each reading its own.
   * - 41
     - A shunt's V_RING follows the logarithm of its current, which scales with the
       channel current, so the PTAT ring's V_RING moves against the REF ring's with
       temperature. The shunt moves the slope by about s V0 / V_RING, with s = d ln f /
       d ln V_RING, adds curvature, and weighs the feed's mismatch and flicker noise by
       the size of that term. The sign of s depends on the ring. In the shunt-fed ring of
       the design notes (Ring supply) s is about +1.7, the slope at tt rose to 2.42
       LSB/°C from 1.79 on an ideal V_RING, and the weight is 0.3 to 0.4.
     - risks inaccuracy and the ratio's spread
     - The slope, the curvature and the feed's weight are taken on the rings as built.
       V0 is chosen between slope and that weight, judged by the noise split and the
       spread row.
     - ``code_slope`` and ``inaccuracy`` rows, in CI, but on rings that still run on
       VDD, since the ring supply is being built. The ``ring_ratio_spread`` row on the
       trim bench's f_PTAT / f_REF at 50 °C, sigma over mean at most 0.02, in CI at
       every corner, unmet and pending. The noise split is not run yet.
   * - 42
     - The feed was sized at twice the stages' draw, while V_RING also carries the local
       PMOS diode at the whole channel current, the first buffer and the switched load.
       With b at 17 to 32 % of the period the shunt gets nothing, and f follows VDD
       through the feed's output resistance.
     - blocks supply shift
     - The draw is everything on V_RING, and the feed exceeds its largest value by 30 %
       at every corner, temperature and sample. The supply current table rests on a
       measured shunt-fed ring.
     - ``supply_shift`` row at every corner and ``supply_current`` row, in CI. Both
       still measure rings on VDD, and the supply shift row is unmet and pending. Not
       built yet.
   * - 43
     - The model bench's run costs 24 to 39 CPU minutes against a cap of 25, and the
       circuit fault that must move a model figure reruns three whole-circuit
       conversions, 78 CPU minutes after every other bench, so it runs with
       ``--release`` only and stands pending.
     - risks CI's time limit, and leaves a planted fault out of CI
     - The model fault is aimed at a model figure whose rerun is short, such as a row on
       the model's own supply shift from block runs alone, and the CI table carries the
       measured cost of each bench. Not done yet.
     - The faults in CI and CI's own time per bench. The model fault still runs with
       ``--release`` only, and it and the CPU caps stand pending.
   * - 44
     - The model agrees with the whole circuit within 2 LSB at tt and fast, but the
       whole circuit's own code moves 4 LSB at fast between reltol 1e-3 and 1e-4, so the
       row passes or fails on the simulator's tolerance.
     - risks model agreement
     - The whole circuit's numerical error is measured against a tight reference and held
       well under the row's 2 LSB by the cheapest setting that does so.
     - A tolerance study of the whole circuit, after the ring supply. It is not done, and
       nothing in CI covers the case. The ``model_agreement`` row runs in CI and is met
       with no margin at tt and fast.

Crossing runs
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - At ff with wcs passives and 1.32 V, EN to DONE took 67.8 us.
     - blocks conversion time
     - Ring node capacitors of 0.62 um: 57.8 us.
     - ``conversion_time`` row at ff_wcs, 0 and 100 °C, in the crossing configuration,
       outside CI.

Results tables
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - The slow supply shift is read before the wake settles; the Liberty leakage
       was said to bound a hot part.
     - misleads a user
     - Both rows state their limits.
     - Documents only.
