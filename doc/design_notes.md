# Design notes

Each entry is a failure met while designing, with its cause and fix. Figures come from
schematic simulations at the corner named, unless the entry says otherwise.

## Element length sweep

`make sweep` runs a .dc temperature sweep of the element and the rppd converter at tt
from 0 to 100 °C and fits the first-order coefficient at 50 °C. The element is swept as
it is drawn: the lv device as four fingers of 4 µm, the hv diode as two fingers of 2/1 µm,
over the rppd array of 16 strips of 0.5 by 92.1 µm (`make sweep`, schematic).

| lv length (µm) | V_E (V) | V_E (ppm/K) | I_REF (ppm/K) | I_REF (µA) |
|---|---|---|---|---|
| 1.0 | 0.3905 | 315.5 | 131.3 | 0.5182 |
| 1.5 | 0.3874 | 222.1 | 37.9 | 0.5141 |
| 1.6 | 0.3868 | 206.2 | 22.0 | 0.5132 |
| 1.7 | 0.3861 | 191.0 | 6.8 | 0.5123 |
| 1.8 | 0.3854 | 176.5 | -7.6 | 0.5114 |
| 1.9 | 0.3847 | 162.6 | -21.5 | 0.5105 |
| 2.0 | 0.3841 | 149.3 | -34.8 | 0.5097 |
| 2.1 | 0.3834 | 136.5 | -47.6 | 0.5088 |
| 2.5 | 0.3810 | 89.7 | -94.3 | 0.5056 |
| 3.0 | 0.3782 | 39.2 | -144.8 | 0.5019 |

I_REF is flat at 1.75 µm, and the grid's nearest length, 1.7 µm, was chosen. V_E then has
+191 ppm/K rather than the +170 ppm/K of rppd's sheet, because the array's head
resistance has a coefficient of its own and the flat point is set by the whole array.

**The first sweep took the element as one 16 µm device, and the drawn element sat
35 mV lower.** That sweep put the flat point at 2.1 µm, with V_E at 0.419 V. Drawn as
four 4 µm fingers with hv fingers of 2 µm, the element gave 0.385 V at 2.1 µm and
+137 ppm/K: the model's narrow-width terms move the zero-V_GS current of the lv device.
The whole extracted core then ran 8.5 % below its schematic, f_REF at tt fell from 26.5 to
22.1 MHz, and a conversion at tt took 55.4 µs against the 60 µs limit (`signoff sim` of
the top bench on the extracted core). The schematic now draws each device as the fingers
of the layout, the length comes from this sweep of the fingered element, and both arrays
are shortened by the same 7.9 % (rppd strips 100 to 92.1 µm, rhigh strips 18.6 to
17.12 µm), which brings I_REF back to 0.512 µA and keeps I_PTAT / I_REF.

## Current core

**The rings' V_H copy read 10 % low against the drawn master.** The converter master is
drawn as eight fingers of 2/1 µm, and the ring's copy was one 8/1 µm device. Alone at
0.5 µA, that copy gives 0.457 of the master's current against 0.555 with the 16/1 µm
master of the first schematic (ngspice .op at tt): the narrow fingers sit at another
threshold. The copy is now four fingers of 2/1 µm, which gives 0.507, and the converter
mirror's schematic names every device as the fingers of its layout. With the element
and arrays above, the extracted core's masters carry 511 nA (REF) and 728 nA (PTAT) at
50 °C, and f_REF at 50 °C is 24.4 MHz against 22.0 MHz before both changes (trim bench at
tt, no mismatch, extracted core).

**Op-amp bias copy came out 3.6 to 1 instead of 2 to 1.** The bias diode sat at 0.2 V
and the sink at 0.7 V, and drain-induced barrier lowering skewed the copy even at 2 µm
in weak inversion. Narrower and longer devices (0.5/4 and 1/4 µm) bring it to 2.26 to 1.

**The rhigh array matched rppd near 90 °C instead of 50 °C.** The kit's rhigh
subcircuit takes 0.04 µm off the drawn width and its r3_cmc model takes another
0.04 µm, so a 0.5 µm line is 0.42 µm wide electrically. Units of 26.5 µm gave equal
currents at 49 °C (tt), before the frequency plan below shortened them.

**The op-amp enable kicked each element by 9.2 mV at tt and 13.8 mV at slow.** The
charge of a 2/1 µm input pair landed on a bare element node, against the 2 mV rule.
A 1/1 µm pair and a 2 pF MIM capacitor on each element output bring the kick to
0.23 mV. The capacitor slows the element's start from zero to 3.7 ms at slow and 0 °C,
inside the 50 ms limit.

**The element output follows the supply.** Through the capacitance of its lv device it
takes about a quarter of a supply ramp, which is why the start from zero is fast. A
supply step couples into V_E in the same way, and the supply bench shows what is left
of it in the code.

## Ring oscillator

**Transmission gates biased straight from V_H and V_L could not pass 10 MHz at
0.5 µA.** A gate's drain capacitance is 0.7 to 0.8 fF per µm of width at any length,
while the master (16/1 µm) allows only 31 nA per µm in the PMOS and 125 nA per µm in
the NMOS. That caps the ring near 15 MHz, and short-channel copies carry far too little
current. Each ring now makes its own gate voltages in a local bias: copies of the master
and of the V_L diode at a quarter of the current feed dense diodes, which set the
transmission gates.

**The first edge after a restart came too early.** With the enable switch of a bias
branch on the drain side, the switch node charged to VDD while the ring stood and
dumped that charge into the gate line at enable. The first edge came after 1.4 ns, and
at 100 °C an early edge was followed by a period 1.9 times too long, which the counter
would take as a stray count. The switches moved to the copies' sources, where they
store no charge.

**The whole circuit stopped with "timestep too small" at 2 ns maximum step.** With the
rings removed the core runs cleanly. The node that ngspice named was a bystander. The
local bias nodes were the cause: each diode carries a quarter of the channel current
into about 6 fF of transmission-gate gate, so every edge kicked them by about 70 mV and
Newton failed there. About 200 fF of MIM capacitance on each bias node holds the kick to
a few mV (100 fF still failed at fast and 100 °C). The copies' series enable switches
were removed at the same time, because the node between two off devices floated in
power-down and made the operating point singular. The copies now sit on the rails and
are off in power-down, since the core takes V_H to VDD and V_L to VSS.

**The rings make every transistor bench slow.** A 4 µs run of the core and both rings
takes 73 to 117 CPU s at 2 ns maximum step, with 5.5 Newton iterations a point and 29 %
of points rejected at the sharp inverter outputs. A whole conversion therefore takes
far longer than the 4 CPU minutes planned for the top bench. Looser tolerances
(reltol of 1e-3, trtol of 20, a 5 ns step, more iterations a point) all stopped with
"timestep too small" again, so the benches kept reltol at 1e-4 and a 2 ns step (since
rshunt, the whole-circuit runs take 1e-3; see CPU time of the whole-circuit run). The
cause is open. Current-starved stages with smooth ramps are the likely cure, but they
depart from the transmission-gate-loaded ring of the specification.

**The kit's MIM capacitor stalled the ring transients.** With the ring alone on a
stand-in bias and a 20 ohm supply, the run stopped with "timestep too small" within a
few µs. It ran to the end with ideal capacitors on the local bias nodes, and with the
copies replaced by ideal current sources, but not with the kit's cap_cmim, whose model
puts a 55 mohm resistor in series with the plate. The local bias nodes now carry
8/8 µm MOS gate capacitors (about 0.4 pF each near threshold), and the whole analog
circuit runs at 2 ns maximum step at tt 0 and 100 °C, slow and fast. The MIM
capacitors on the element outputs and the Miller capacitors stay, because a thin-oxide
gate would leak into a 2 nA element node.

**The PTAT ring started 330 ns after WINDOW, so CODE came out 19 counts low.** In the
first whole-circuit run at tt and 0 °C, CODE was 899 against 918 from the measured
frequencies. The ring's enable also clamped its local bias nodes to the rails, so the
bias capacitors had to charge from a quarter of the channel current at every WINDOW
rise. The clamps were removed. The copies are off in power-down, because the core
takes V_H to VDD and V_L to VSS, and with the bias alive a stopped ring is still held by
its stop devices, which agree with the levels that the stages drive.

**The rings still stop with "timestep too small" on a supply with source impedance.**
With core and rings on one supply through 20 ohm and 100 pF, the run stops after a few
µs, even with the MOS capacitors. A step as small as 2.5e-21 s still fails Newton,
which points at a charge or current that jumps within a device model rather than at a
stiff node. A gmin of 1e-11 or 1e-10 S, more Newton iterations a point, backward Euler
and looser tolerances only moved the failure. The benches therefore feed the macro
from an ideal supply, and the shared-impedance case stays open.

**The supply current came out at 20.06 µA against the 20 µA limit at tt.** In the
first whole CI run the rings ran at 40.0 and 38.1 MHz at 27 °C instead of the 32 MHz
of the plan, since the live local bias and the MOS capacitors had made them faster,
and the logic drew 11.73 µA at those clocks. The dense diodes went from 0.3 to 0.38 µm,
so the transmission gates carry 1.3 times the quarter copy instead of 5/3. A ring alone
on ideal bias at tt then runs at 32.5 MHz on 0.51 µA instead of 39.5 MHz, and the
power bench at tt reads 17.77 µA (8.06 µA analog, 9.71 µA logic).

**The wakeup run at slow and 0 °C stopped with "timestep too small" at 5.04 µs** in
the same CI run, with ngspice naming the EN buffer's inner node. With the retuned ring
the same run went to the end and settled in 2.92 µs, but the run at fast and 0 °C then
stopped in the same way at 6.19 µs, again at the EN buffer's inner node. With EN driven
straight from a source, it stopped at 7.96 µs at the core's enable_b instead. Both are
static nodes at a rail, where Newton must meet the default node tolerance of 1 µV, so
the wakeup deck sets vntol to 10 µV, well under the 0.2 mV kicks that it measures. The
run at fast and 0 °C then settled in 1.48 µs. The other benches keep the default.
In the next whole CI run, though, the wakeup run at slow and 0 °C stopped at 6.67 µs
and the supply run at slow at 4.11 µs, both at the EN node, which sits at VDD behind
1 kohm. The looser tolerance only moved the failure, as gmin, more iterations and
backward Euler had before, and the kit's MOS models remain the suspect. Both rows stay
on the pending list with the runs that stop.

## Ring lock near 50 °C

Both rings were run at tt with the core, at 45 and 49 °C, once on separate ideal
supplies and once on one supply through 20 ohm with 100 pF, with the ring as it was
before the MOS bias capacitors. On separate supplies f_PTAT / f_REF was 0.99100 at
45 °C and 0.99998 at 49 °C. On the shared supply it was 0.99101 at 45 °C, and at 49 °C
0.99991 over the 2 µs of record before the run stopped with "timestep too small". The
rings did not pull together within that record, but so short a record cannot rule out
lock, and the ratio still crosses 1 near 49 °C.

The rings do lock in the schematic. In the slope bench at slow and 100 °C, on an
ideal supply, the PTAT ring's phase at the REF edges moved from 0.78 to 0.87 of a cycle
over the first 2 µs and then stayed between 0.86 and 0.87 for the rest of the 9 µs run.
The code there reads 1024.0, while the 0 °C end and the local slope put the free ratio
near 1 as well, so the width of the lock range is not known. The rings retuned to
32 MHz (below) lock there too, with the phase held at 0.02 to 0.04 of a cycle and the
code at 1024.02. With no supply impedance
the coupling runs through the core. At fast and 0 °C the period of each ring varies
with the other ring's phase by only 0.06 %, which bounds the coupling there.

No mirror ratio alone keeps f_PTAT / f_REF clear of 1 at every resistor corner without
a cost elsewhere. The ratio follows R_rppd / R_rhigh, and the kit's sheet resistances
(rppd 234, 260 and 286 ohm, rhigh 1020, 1360 and 1700 ohm at bcs, typical and wcs) move
that quotient by +20 % at bcs and -12 % at wcs. At tt the ratio runs from 0.897 at 0 °C
to about 1.11 at 100 °C, so it spans about 0.79 to 0.98 at wcs and 1.08 to 1.33 at bcs.
Keeping it under 0.95 everywhere takes a PTAT copy of 0.71 times the present one, which
brings the code slope at wcs down to about 1.3 LSB/°C and makes one count worth 1.7
times as much in the trim. Keeping it over 1.05 everywhere takes 1.33 times the present
copy, which runs the PTAT ring and counter at up to 1.77 f_REF and adds about 2 µA at
typical, where the power bench reads 17.8 µA of the 20 µA limit. The choice
waits for the model's inaccuracy figure, which weighs quantisation against power.

**The rings are pulled toward 4:3 at tt.** With f_PTAT / f_REF from 1.17 to 1.40 over
0 to 100 °C at tt, the lowest-order simple ratio crossed is 4:3, at 73.8 °C. With the
free ratio 82 ppm above it, the coupled ratio moved 71 ppm toward it at the worst of six
start phases (9, 71, 19, 14, 62 and -3 ppm), 87 % of the offset against the 20 % of the
project's row, so a lock range near 100 ppm is likely. The pull repeats twice per turn of
3 theta_PTAT - 4 theta_REF, and a fixed 29 to 42 ppm appears at every phase, part of it
probably the second ring's current through the 10 ohm source. The lock bench measures at
a 0.1 ns maximum step, because at 2 ns a ring's frequency read 1.1 % low. The row stays
pending. The local bias MIM capacitors and a separate supply path for each ring are the
next things to try.

**Neither the supply nor the bias lines carry most of the pull.** Two more runs of the lock
bench at tt, each on a private copy of the project, changed one path at a time. With each
ring on an ideal supply of its own, so that only the core and the enables join them, the
pull was 86.4 % (74 ppm of 86 ppm). With a 200 kohm rhigh resistor and a 0.5 pF MIM
capacitor between each incoming bias line (V_H, V_L) and the ring's copy, about 24 dB at
26 MHz, it was 80.5 % (70 ppm of 87 ppm). The pull therefore runs through a path that
neither run cut, such as the core's own supply and enables, or it is partly the
simulator's, since two rings on one time grid already ran 26 ppm apart from one ring
alone (the reason the bench runs its free rings as two copies in one deck). The next run
should give each ring a copy of the core of its own in the coupled deck as well.

## Ring linearity

The supply shift at slow comes from the ring, whose period fits T = a / I + b with b
about a fifth of T at ss and 1.08 V. For two rings at currents r apart, the frequency
ratio moves by (r - 1) times the change of b / T with the supply, so b must stay small
and, above all, must not change with the supply.

Each attempt below ran one ring alone at ss and 27 °C (0 °C where marked), on an ideal
channel current into a 16/1 µm master and a V_L diode at the same density, at 0.5, 0.515
and 0.97 µA and at 1.08 and 1.32 V. The fit takes b from the three currents at each
supply, and the last column is the change of f(0.97 µA) / f(0.5 µA) from 1.08 to
1.32 V. These runs used a private copy of the kit's MOS models with the gate current
switched off (see "Gate current stops the simulator" below), since with it most of them
stopped before the end. Gate current is a few pA at these nodes and does not set a period.

| Attempt | f at 1.08 V (MHz) | b / T at 1.08 V | Ratio change at r = 1.94 |
|---|---|---|---|
| first cut (0.5/0.5 µm gates, no node capacitor) | 27.1 | 14 % | -4.0 % |
| 10 fF ideal node capacitors, gates at twice the channel current | 18.5 | 26 % | -2.1 % |
| three inverters a stage, small one first | 25.1 | 20 % | -2.4 % |
| gates and their diodes at L = 1 µm and 2 µm | 22.2 and 18.7 | 20 and 23 % | -2.3 and -2.1 % |
| first inverter 0.5/1.0 µm and 1.5/3.0 µm | 20.6 and 15.9 | 18 and 15 % | -2.1 and -1.1 % |
| 1 and 2 fF from the second inverter back to the stage input | 21.2 and 20.1 | 21 % | -2.5 and -1.8 % |
| gates in weak inversion (8/1 and 16/1 µm), no node capacitor | 14.9 | 30 % | -4.5 % |
| every mirror device at L = 2 µm | 21.8 | 35 % | -4.5 % |
| local bias capacitors 16/16 µm instead of 8/8 µm | 21.9 | 24 % | -2.3 % (-2.8 % at 8/8) |
| 4 and 8 fF of feedback with 16/16 µm bias capacitors | 18.4 and 15.9 | 20 and 23 % | +0.6 and +2.1 %, with -1 to -10 % at tt |
| chosen: 0.6/0.6 µm MOS capacitors from each node to both rails, 2/0.5 µm gates, 16/16 µm bias capacitors | 23.1 (0 °C) | 26 % | -1.3 % (0 °C), -2.4 % (tt), -3.0 % (ff, 100 °C) |

The stronger first inverters helped only at a cost that the supply current cannot carry
(8.7 and 21.8 µA a ring at tt, mostly crowbar current through the slow ramp). Strong
feedback made the stage hysteretic, and the period then jumped between modes.

Two causes were found in the waveforms of the 0.5/1.0 µm inverter run. Over a period,
the ramps from a rail to the switching point took 41.4 ns at 0.5 µA and 23.8 ns at
0.97 µA, 11 % more charge per ramp at the higher current. The inverter delays after the
ramps took 7.1 and 5.5 ns. Fitted alone, the ramps give about 4.9 ns of b and the delays
about 3.8 ns. The ramp part comes from the gate currents, which do not follow the
channel current. In a DC run of the bias chain the PMOS gate carried 1.93 times the
channel current at 0.5 µA and 1.81 times at 0.97 µA, and the NMOS gate 3.83 and 3.44
times (twice its design ratio, from its drain voltage against its diode's). While the ring
runs, the PMOS gate carried only 1.46 times, because the edges kick the local bias node
and its diode rectifies the kicks into a 22 mV shift. The delay part is the first
inverter, which at ss and 1.08 V sits near threshold when the slow ramp crosses and so
lags it by an amount that grows with the logarithm of the ramp rate.

Neither part was removed at 26 MHz within the supply-current budget. The ring rows of
the project's own configuration (b under 1 % of the period, ratio change under 0.05 %)
stay unmet and pending with the figures of the ring_linearity bench.

**The whole circuit moves 11 to 13 °C over the supply at tt and fast.** In the first whole
CI run with the new ring, the supply bench read 11.2 °C at tt and 13.0 °C at fast, and the
slow run stopped with "timestep too small" at 7.4 µs. At tt f_PTAT / f_REF is 1.2171 at
1.08 V and 1.2408 at 1.32 V, settled to 0.0003 from 4.5 µs on, so the shift is not a
settling tail. The ring alone (ring_linearity) predicts about 0.6 % at this ratio, a
third of what the whole circuit shows, so the bias path from the converter mirror to the
ring's local copies adds to it. The first cut read 0.51 °C at tt because its rings ran
within 5 % of 1:1 there. The new frequency plan keeps them 1.2 to 1.6 apart, and the
error grows with that distance. This row stays pending.

## Ring supply

**A ring on its own regulated supply follows the supply by a fraction of what it does on
VDD.** These runs split the ring into two domains. The stages, the NAND, the dense PMOS
diode and its capacitor, and the node capacitors sit on V_RING, while the copies and the
enable inverter stay on VDD. Each ring ran alone as in the linearity runs above, but with
the kit's models, for 3 µs after 1.2 µs, at I0 = 0.51 µA and 1.94 I0, and at 1.08 and
1.32 V. The last column is the change of the period ratio from 1.08 to 1.32 V.

| Attempt | V_RING | ss, 0 °C | tt, 27 °C | ff, 100 °C |
|---|---|---|---|---|
| ideal source | 0.80 V | +0.165 % | +0.125 % | +0.16 % |
| ideal source | 0.95 V | +0.27 % | | |
| ideal source, copy to the PMOS diode and the core's quarter copy cascoded (gate at VDD - 0.75 V) | 0.85 V | +0.128 % | +0.086 % | +0.083 % |
| as above, with the NAND's enable input driven from V_RING | 0.85 V | +0.001 % | -0.015 % | -0.022 % |
| shunt: four copies of the 16/1 master feed V_RING, clamped by a PMOS and an NMOS diode of 1/1 µm, copies not cascoded | 0.82 to 0.90 V | +0.66 % | | |
| shunt with cascoded copies, enable from V_RING, diodes 0.5/2 µm | 0.88 to 0.99 V | +1.09 % | +0.29 % | +0.006 % |
| as above, diodes 1/1 µm | | +0.30 % | +0.056 % | +0.012 % |
| as above, diodes 4/1 µm | 0.74 to 0.80, 0.62 to 0.69, 0.45 to 0.53 V | +0.064 % | +0.065 % | +0.049 % |

The NAND's enable device was the main path left. Its gate sat at VDD while its source
and drain sat in the ring, so its on-resistance in the first stage's pull-down followed
the supply. In the shunt runs V_RING moved by the feed copies' channel-length modulation
until they were cascoded, and with the taller diodes the cascodes had no headroom at
1.08 V and ss. With the 4/1 µm diodes V_RING held within 0.1 mV over the supply range at
every corner. The ring then runs at 22 MHz at tt on I0, and the run draws 3.1 µA from
VDD at I0 and 6.0 µA at 1.94 I0, master branch included, against 4.5 µA for a ring on
VDD today.

The whole analog circuit was run the same way at tt, both rings on one ideal V_RING of
0.85 V, with the supply bench's temperatures and supplies. Measured from 5 µs on, the
code moves by 0.48 °C from 1.08 to 1.32 V with only the supply split, and by 0.00 °C
with the cascode and the enable from V_RING as well (local slope 1.79 and 1.76 LSB/°C,
f_REF 29.0 and 28.5 MHz), against 11.2 °C on VDD. Measured from 3 µs the same runs read
-2.6 and -3.1 °C, because the wake-up tail differs between the two supplies, so a
record for this figure must start after the wake.

**The shunt-fed ring stops the whole-circuit run.** A complete ring was then written with
the shunt, the enable from V_RING, a level shifter to VDD behind two inverters on
V_RING (the first shifter, driven straight from the ring's buffer, kicked the stage back
and left a 0.13 to 0.17 % ratio change), a reset of the shifter in power-down and node
capacitors of 0.5/0.5 µm. Alone it ran at 24.5, 25.5 and 27.4 MHz on I0 at ss 0 °C, tt
27 °C and ff 100 °C, with a ratio change of +0.070, +0.090 and +0.039 %, and +0.046,
+0.072 and +0.036 % with the core's quarter copy cascoded as well. In the whole circuit
at tt, four runs of the supply bench's temperatures and supplies, it stopped with
"timestep too small" in most variants:

| Variant | Runs that ended | Settled by |
|---|---|---|
| four 16/1 µm feeds with 16/0.5 µm cascodes, cascode bias from a 0.5/4 µm diode at a quarter of the channel current, no capacitor there | 3 of 4 | after 7 µs |
| cascodes 4/0.5 µm and a 36 µm MIM on the cascode bias | 4 of 4 | after 7 µs (the MIM charges from 0.13 µA) |
| the same with a 10 µm MIM | 1 of 4 | |
| bias at the full channel current (4/1 µm sink, 0.5/3 µm diode), 20 µm MIM | 2 of 4 | |
| the same with a 36 µm MIM | 3 of 4 | 5 µs |
| two 16/0.5 µm feeds with 8/0.5 µm cascodes | 1 of 4 | |
| the same with 36 µm MIMs on the incoming V_H and V_L | 4 of 4 | after 9 µs |
| the same with a 20 µm MIM on V_H only | 1 of 4 | |
| feeds not cascoded | 1 of 4 | |

In the one variant whose four runs ended and settled, the code moved by 0.05 °C from
1.08 to 1.32 V, measured from 7 µs, at 2.42 LSB/°C. The feeds put up to four times the gate area of the ring's own copies on
the core's V_H and V_L, the nodes where the gate-current stop was found, and only MIM
capacitors on those lines made every run end, at the price of a wake that no longer
settles inside the 128 REF periods of the plan. Without cascodes the ring alone changes
its ratio by +0.50, +0.38 and +0.03 %, and three of four whole-circuit runs stopped. With
a private copy of the kit's models that has no gate current, used for the feeds alone,
three of four still stopped, and used for every device of both rings, one of four, so
these stops are not only the gate-current stop found before.

None of this is in the macro yet. The shunt-fed ring needs a level shifter from V_RING
to VDD at its output, the frequency plan taken again (the frequency ratio of two rings
1.94 apart is 1.62 with the shunt, against 1.42 on an ideal V_RING), and the node
capacitors retuned for f_REF near 26 MHz. Since the feed is a current source, a ring's
edges should no longer reach VDD, which is the path suspected in the lock pull.

**A ring with its own local bias on V_RING runs too slowly at ss.** A ring was written
after the rules of the architecture (Ring supply), as a development netlist run alone
and not yet in the macro. It takes one copy of each incoming line: eight 2/1 µm PMOS
copies of V_H, as many as the master has, cascoded into stacked NMOS diodes of 4/1 over
2/5 µm that set its own V_L and a cascode line, and a 1/4 µm NMOS copy of V_L into a
0.5/16 µm PMOS diode for the PMOS cascodes' gate. A 2/5 µm copy of the local V_L sets a
4/2 µm PMOS diode, whose 16/2 µm copy, about four channel currents, feeds V_RING through
an 8/2 µm cascode and a series switch that opens in power-down. A PMOS diode of 8/2 µm
over an NMOS diode of 8/2 µm is the shunt, with a 20 µm MIM on V_RING; V_RING is pulled
to VSS in power-down. The PMOS diode of the gates' V_H (2/2 µm), the enable inverters,
the NAND, three minimum inverters with gates of 1/0.5 µm (PMOS) and 0.5/1 µm (NMOS), node
capacitors of 0.3/0.3 µm and two buffer inverters sit on V_RING; a 1.5/4 µm load on the
local V_L takes the ring's draw while it is stopped; a cross-coupled level shifter, reset
in power-down, brings the clock to VDD. Runs of the ring alone at I0 = 0.51 µA and
1.94 I0, at 1.08 and 1.32 V, after the ideal channel of the linearity bench, by hand on
2026-12-25 (145 to 453 CPU s a corner, one ngspice thread each, 38 runs in all):

| Attempt | Corner | f at I0, 1.08 / 1.32 V | V_RING at I0, 1.94 I0 | Ratio change, 1.08 to 1.32 V |
|---|---|---|---|---|
| PMOS on V_RING with their n-well on VDD | tt, 27 °C | 32.35 / 33.84 MHz | 0.645 / 0.671 V at I0 over the supply | not run (f +4.6 %) |
| n-well on V_RING | tt, 27 °C | 27.20 / 27.25 MHz | 0.585, 0.647 V | +0.038 % |
| the same | ss, 0 °C | 16.97 / 17.04 MHz | 0.715, 0.772 V | +0.037 % |
| the same | ff, 100 °C | 36.99 / 37.24 MHz | 0.400, 0.473 V | -0.15 % |
| gates of 2/0.5 and 1/1 µm | tt, 27 °C | 26.02 / 26.15 MHz | 0.573, 0.631 V | -0.003 % |
| the same | ss, 0 °C | stopped at 1.08 V ("timestep too small" at 3.67 µs, node vdd); 20.16 MHz at 1.32 V | 0.699, 0.753 V at 1.32 V | not measured |
| minimum inverters and NAND PMOS twice as wide | tt, 27 °C | under 24.8 MHz at 1.08 V (fewer than 100 edges in 4 µs); stopped at 1.32 V | 0.585, 0.646 V | not measured |
| the same | ss, 0 °C | under 19.8 MHz (fewer than 100 edges in 5 µs) | 0.714, 0.771 V | not measured |
| gates of 2/0.5 and 1/1 µm and inverters twice as wide | tt, 27 °C | 24.93 / 25.05 MHz | 0.571, 0.629 V | -0.074 % |
| the same | ss, 0 °C | under 19.8 MHz at 1.08 V; 19.91 MHz at 1.32 V, and stopped at 1.32 V and 1.94 I0 | 0.696, 0.748 V | not measured |
| no node capacitors | tt, 27 °C | 39.81 / 39.88 MHz | 0.577, 0.636 V | +0.30 % |
| the same | ss, 0 °C | 26.26 / 26.36 MHz | 0.708, 0.762 V | +0.21 % |
| shunt diodes of 4/4 µm | tt, 27 °C | 30.92 / 31.01 MHz | 0.704, 0.788 V | +0.22 % |
| the same | ss, 0 °C | under 19.8 MHz; stopped at 1.08 V and 1.94 I0 | 0.839, 0.924 V at 1.32 V | not measured |
| level shifter's input NMOS cascoded by NMOS with their gate on V_RING | tt, 27 °C | 27.35 / 27.48 MHz | 0.587, 0.649 V | +0.19 % |
| the same | ss, 0 °C | stopped in three of four runs; 35.18 MHz at 1.08 V and 1.94 I0 | 0.773 V at 1.94 I0 | not measured |
| the same | ff, 100 °C | fewer than 100 output edges in 4 µs on I0; 64.04 / 64.64 MHz at 1.94 I0 | 0.403, 0.475 V | not measured |
| the same without node capacitors | tt, 27 °C | 40.26 MHz at 1.08 V; stopped at 1.32 V on I0 | 0.580, 0.639 V | not measured (+0.55 % at 1.94 I0 alone) |
| the same | ss, 0 °C | stopped at I0 at both supplies; 53.88 / 54.17 MHz at 1.94 I0 | 0.764 V at 1.94 I0 | not measured |
| gates of 2/0.5 and 1/1 µm, no node capacitors | tt, 27 °C | 32.21 / 32.32 MHz | 0.568, 0.625 V | +0.034 % |
| the same | tt, 0 °C | 32.86 / 32.96 MHz | 0.598, 0.651 V | +0.142 % (+0.156 % from 6 µs) |
| the same | tt, 100 °C | 27.64 / 27.83 MHz | 0.482, 0.552 V | -0.050 % (-0.047 % from 6 µs) |
| the same | ss, 0 °C | 25.75 / 25.85 MHz | 0.693, 0.745 V | +0.035 % |
| the same | ss, 100 °C | 22.12 / 22.27 MHz | 0.573, 0.642 V | -0.055 % |
| the same | ff, 0 °C | 41.30 / 41.48 MHz | 0.502, 0.556 V | -0.004 % |
| the same | ff, 100 °C | 35.13 / 35.40 MHz | 0.393, 0.462 V | -0.021 % |
| gates of 4/0.5 and 2/1 µm, no node capacitors | tt, 27 °C | under 24.8 MHz on I0; 37.18 / 37.39 MHz at 1.94 I0 | 0.560, 0.616 V | not measured |
| gates of 2/0.5 and 1/1 µm, no node capacitors, cascode bias diode 0.5/32 µm | tt, 27 °C | 33.00 / 33.04 MHz | 0.571, 0.630 V | +0.025 % |
| the same | tt, 0 °C | 33.58 / 33.64 MHz | 0.602, 0.656 V | +0.141 % |
| the same | ss, 0 °C | 26.24 / 26.34 MHz | 0.696, 0.749 V | +0.372 % |
| the same | ss, 100 °C | 22.75 / 22.83 MHz | 0.576, 0.647 V | +0.118 % |
| the same | ff, 100 °C | 36.54 / 36.58 MHz | 0.398, 0.468 V | +0.053 % |

In the first attempt the shunt's PMOS and the ring's PMOS sat in an n-well on VDD, so
their threshold rose with VDD by the body effect and V_RING rose by 26 mV over the
supply while the feed's current moved by 1 %. With the n-well on V_RING, V_RING moves by
0.7 to 1.2 mV over the supply, and V0 is about 92 mV per e-fold of the channel current
(0.585 to 0.647 V from I0 to 1.94 I0 at tt). The ratio change meets the 0.05 % at tt and
ss but not at ff and 100 °C, where V_RING is only 0.40 V. The ring runs at 27 MHz at tt
but at 17 MHz at ss and 0 °C, against the 22 MHz of the frequency plan: V_RING follows
the shunt's two thresholds, from 0.40 V (ff, 100 °C) to 0.72 V (ss, 0 °C), so the swing
that each stage charges grows at ss while the inverters run near their thresholds. The
frequency ratio of I0 and 1.94 I0 is 2.07 at ss, more than the current ratio, because
V_RING rises with the current. Gates of twice the width cost 4 % at tt (26.0 against
27.2 MHz), where their capacitance outweighs their current, but gained 18 % at ss and
0 °C (20.2 against 17.0 MHz at 1.32 V), so the gates' drive sets the ring's speed at ss;
that run stopped at 1.08 V. Wider inverters slowed the ring at both corners. Without
the node capacitors the ring runs 1.5 times faster at both corners, so the spread from tt
to ss stays, and its ratio change grows to +0.2 to +0.3 %: the node capacitance
dilutes what reaches the stages from VDD (the level shifter's gates hang on the first
buffer). Taller shunt diodes raise V_RING by about 0.12 V, which leaves the feed and its
cascode too little headroom at ss and 1.08 V (0.24 V), and the ratio change grows at tt.
Shielding the level shifter's inputs from the VDD swing with NMOS cascodes whose gate is
V_RING made the ratio change worse (+0.19 % at tt), so the VDD-dependent kick does not
come mainly through the shifter's input gates; with V_RING at 0.40 V at ff and 100 °C
the cascoded shifter dropped output edges. Seven of the 20 ring-alone runs stopped at
least once with "timestep too small" (see Stop at the skewed corners), five of them at
ss and 0 °C, so the stop is the first thing to mend before the ring goes into the
macro.

Gates of 2/0.5 and 1/1 µm with no node capacitors, the gates' own capacitance loading
the stage nodes, made the ring both faster and flatter over the corners: 22.1 to 41.3 MHz
on I0 over the six corners of the linearity rows, against 17.0 MHz at ss and 0 °C before,
and none of its seven runs stopped. Its ratio change meets the 0.05 % at four of the six
points and misses at tt and 0 °C (+0.142 %, and +0.156 % over a record that starts at
6 µs, so not a wake tail) and at ss and 100 °C (-0.055 %); tt and 100 °C sits at the
limit. The slowest point is now ss and 100 °C, where V_RING falls to 0.57 V, with no
margin to the 22 MHz of the frequency plan on I0 before the mismatch set. Why tt and 0 °C
stands apart from ss and 0 °C (+0.035 %) is not found yet: with the ring stopped and its
feed on (operating points at I0 and 1.94 I0, tt 0 and 27 °C, ss 0 and 100 °C), V_RING
moves by 1.2 to 2.0 mV and the shunt's current by 1.4 to 1.8 % from 1.08 to 1.32 V at
every one of these corners alike, so the difference comes from the running ring. The
feed's own drain-source voltage is only 0.14 to 0.18 V at 1.08 V, which leaves it near
the edge of saturation. A cascode bias diode twice as long (0.5/32 µm) gave the feed
0.22 V at tt and 0 °C and cut the stopped ring's V_RING change to 1.0 mV, but left the
miss at tt and 0 °C where it was (+0.141 %) and took the feed's cascode to 0.12 V at ss,
0 °C and 1.08 V, where the ratio change grew to +0.372 %; the 0.5/16 µm diode stays. Twice as wide again ran under
25 MHz at tt. This ring is the best of these runs; its netlist, with the reason for each
size, is `spice/ring_supplied.spice`. None of these rings is in the macro: it is not
drawn in xschem yet, and no bench of the project runs it.

## Gate current stops the simulator

The "timestep too small" stops that ended the first cut's slow wakeup and supply runs were
traced to the gate-current part of the kit's PSP model. A ring deck that stopped within
0.2 µs was run in eight variants of its options (reltol, abstol, trapezoidal method). With
the kit's models seven of the eight stopped, each at another time and always naming the
master node vh. With a private copy of the model parameters that set swigate = 0, all eight
ran to the end, while swgidl, swimpact or swjuncap at 0 did not help. Turning the gate
current off in only the two devices on vh (the master and its copy) was enough. The stop
needs a high-impedance bias node with large gates on it, and it survives a step of
2.5e-21 s, so a device current that does not settle is the likely mechanism rather than a
stiff node. The benches keep the kit's models as they are. rshunt = 1e12 stays in the
project's options, because the earlier runs that it made end still end with it.

## Frequency plan

**The rings ran at 32 MHz in the core instead of the 26 MHz of the ring runs.** The ring
runs above used an ideal V_L diode at the channel current and wider NAND devices, and the
first whole run at tt read f_REF = 32.0 MHz with 10.3 µA of analog current. The MOS node
capacitors went from 0.6/0.6 to 0.7/0.7 µm, and one ring on its converter_mirror at tt
then runs at 26.5 MHz on 0.51 µA. Its current changed little (4.6 to 4.5 µA with the
master branch), because most of it is crowbar current through the slow ramps.

**The frequency ratio sat 1.3 % above the band floor at slow and 0 °C.** With the PTAT
channel at 1.37 times the reference current at 50 °C, the slope bench at slow read
CODE 1068 at 0 °C, a ratio of 1.043, because the ring's nonlinearity compresses the
frequency ratio below the current ratio. The rhigh units were shortened from 19.3 to
18.6 µm, so the current ratio is 1.43 at 50 °C and the frequency ratio about 1.37. (Both
arrays were later shortened by 7.9 % for the fingered element; see Element length sweep.)

**The mismatch set shows the rings' gains apart by up to 17 %.** In the trial of the trim
bench (two samples at tt and two at slow) the gain ratio k_PTAT / k_REF ran from 0.83
to 1.02, against 0.999 without mismatch, and one slow sample put f_PTAT / f_REF at 0.958
at 0 °C, below the 1.03 floor. The likely cause is the small local bias devices of the
ring (0.5/0.5 µm diodes and 2/1 µm copies). In the whole CI run, 8 slow and 3 tt samples
fell below 1.03 and 2 fast samples rose above 1.94 (0.839 to 2.070). Three fast samples
gave no value, because the fast ring, at 21 MHz, puts fewer than 5 edges into the trim
bench's 0.28 µs window. The ratio-band rows stay pending.

**Larger dense diodes narrow the band's misses but do not close them.** The ring record of
the trim bench now runs to 1 µs, so the slowest ring (16.3 MHz, fast corner, low level)
puts 11 edges in the window and every sample gives a value. Two attempts on the ring's
sizes then ran the trim bench at 20 samples:

| Ring sizes | Samples outside 1.03 to 1.94 (slow, tt, fast) | Ratio range | Gain ratio, slow | f_REF without mismatch (slow, tt, fast) |
|---|---|---|---|---|
| as built: diodes 0.5/0.5 µm, node capacitors 0.7/0.7 µm | 8, 3, 2 | 0.839 to 2.070 | 0.741 to 1.150 | 24.4, 26.5, 22.7 MHz |
| diodes 1/1 µm, node capacitors 0.45/0.45 µm | 7, 1, 2 | 0.906 to 2.058 | 0.814 to 1.188 | 21.1, 27.9, 29.9 MHz |
| diodes 2/2 µm, node capacitors 0.28/0.28 µm | 5, not run, 3 | 0.939 to 2.066 | 0.855 to 1.183 | 13.7 to 17.2 MHz at slow |

A diagnostic deck of one ring on a fixed master current, 40 seeds, with mismatch switched
off one group at a time, split the spread of ln f at slow (about 9 %) into the dense
diodes (7.1 %, mostly the NMOS one), the core's mirror devices (4.0 %, mostly the V_L
diode of 1/1 µm in the converter mirror), the copies (3.1 %), the gates (2.1 %) and the
rest (1.8 %). Once the diodes are large, the core's V_L diode and the copies leave about
5 to 6 % a ring. Without mismatch the two rings' gains differ by 8 to 11 % (gain ratio
0.888 to 0.919), the ring's nonlinearity again, which puts the slow corner's lowest
ratio only 3.6 % above 1.03. The same samples fall outside in every attempt. The second
attempt lowers f_REF at slow too far, and the first would bring the conversion at slow
to an estimated 57 to 58 µs and add about 0.5 µA of logic current at tt, so neither is
in the macro. The next step is a larger V_L diode in the converter mirror with its
copies, together with the ring supply above, which removes most of the nonlinearity.

**EN to DONE took 67.8 µs at fast transistors with wcs passives.** The top bench of the
crossing configuration, at ff with resistors, capacitors and HBTs at wcs and 1.32 V, read
67.83 µs at 0 °C and 67.26 µs at 100 °C, with f_REF at 17.59 and 17.68 MHz (extracted
core, schematic rings, circuit of d79f311), against the specification's 60 µs. f_REF
follows I_REF, which is V_E over the rppd array. The wcs rppd sheet lies about 22 % above
the bcs one, and the CI corners pair ff transistors only with bcs passives, where I_REF
is largest. The rings on VDD also run slowest at ff and 1.32 V, so the 3.1 µs left at the
fast corner could not cover the resistors' own spread. The MOS node capacitors of the ring
went from 0.7/0.7 to 0.62/0.62 µm, which runs a ring about 18 % faster on the same current
without touching the drawn core. One ring alone on its converter_mirror, at ff, 100 °C,
1.32 V and 0.43 µA, ran at 16.54 MHz with 0.7 µm, 17.94 with 0.66, 18.69 with 0.64, 19.50
with 0.62 and 20.33 with 0.6 µm. At 0.64 µm a conversion would have taken about 59.9 µs,
and 0.6 µm would have put the supply current at tt near 20 µA, since the logic's current
follows the clocks. Both rings move alike, so CODE at ff_wcs stayed at 1118 and 1361. The
supply bench at 27 °C then read 11.45 °C (tt), 1.47 °C (slow) and 12.88 °C (fast), against
11.4, 1.89 and 12.1 °C, all within a tenth of the earlier figures or below them.

**The pull toward simple ratios rose at tt and fast on the faster rings.** In the whole
CI run of 7b6e9e3 the lock bench read 92.6 % at tt (4:3 crossed at 72.1 °C, 79.3 ppm of
an 85.6 ppm offset; the two start phases gave 74.8 and -7.3 ppm), 10.6 % at slow (6:5)
and 29.3 % at fast (3:2), against 77.3, 12.3 and 22.9 % on the 0.7 µm node capacitors
(run of b59e3ca). The lock row was already missed at tt and fast and stays pending. The
faster ring stays in the macro, since it is what meets the specification's conversion
time, and the specification's own missed rows, supply shift and inaccuracy, stayed
within a tenth of their earlier figures or fell (supply bench above; inaccuracy 23.6 °C
against 23.8 °C).

**The faster rings stopped two whole-circuit runs at reltol 1e-3.** Of eleven top, power
and model decks at the CI corners and ff_wcs, the one at tt and 27 °C stopped with
"timestep too small" (cause unrecorded) 22.7 µs after EN, in the middle of an edge of the
REF ring's NAND, and the top run at slow and 0 °C 49 ns after WINDOW rose. The tt stop
came back at the same time when its deck ran again, with every ring node saved, with itl4
at 40 and with CODE's bridges at 1.01 ns edges, and the slow one when its deck ran again
and with trtol at 1. Both ended with vntol at 1e-7, with a 1 ns step limit and at reltol
5e-4, and the tt run passed its stop with DONE and CODE left digital, so one deck cannot
tell a lever from a reshuffle of the steps. A
bed of the extracted core and both rings, enabled together by EN with no logic and run for
9 µs, stopped in all twelve runs at 1e-3 (tt, slow and fast at 0 and 100 °C, node
capacitors of 0.62 and 0.7 µm), with vntol at 1e-7 in four of six and with a 1 ns step
limit in five of six, at reltol 5e-4 in one of six, and at 2e-4 in none. A whole top run
costs about 1.15 times its CPU time at 1e-3 at reltol 5e-4, and about 1.55 times at 2e-4.
The whole-circuit decks (top, and through it power and model, and powerdown) now run at
5e-4. A run that stops cannot be run again within the deck, because signoff voids every
run whose log holds an ngspice error, so CI still fails on such a stop. At 5e-4 the model
bench read 1 LSB at tt and 0 LSB at fast (`signoff sim`, by hand), where it read 2 LSB on
the earlier rings at 1e-3.

**The ring linearity run at slow and 0 °C stopped at reltol 1e-4.** With the 0.62 µm node
capacitors, the first of its six runs (1.08 V, I0) stopped with "timestep too small" at
6.36 µs of 6.6 µs, naming vdd, both in CI's configuration and at the crossing corner
ss_low_cold, which is the same run. The same deck ended with node capacitors of 0.61,
0.615, 0.625 and 0.63 µm, and at reltol 5e-5 in 246 CPU s against about 205 s. The bench
now runs at 5e-5.

## Supply impedance and rshunt

Every bench now feeds VDD through 10 ohm, and the macro carries four 40 µm MIM squares
(about 10 pF). rshunt = 1e12 is in the project's options. The loop bench at every corner
and both temperature ends gave the same phase margins with and without it within
0.01 degree (slow, 0 °C, reference loop), against a margin of 26 degrees. The
ring_linearity deck at tt and 27 °C gave periods within 5 to 62 ppm with and without it,
which is the run's own scatter, and ratio changes within 0.012 %.

**The start-up ramp at slow and 0 °C stopped with "timestep too small" at 6.3 µs** with
rshunt at 1e12 and 1e11, and settled in 3.70 ms without a shunt. The ramp now runs with
rshunt at 1e13, set in the deck, and settles in 3.66 ms.

**The start-up ramp at ss with bcs passives stopped on the extracted core.** Once the
crossing configuration took the extracted core, its startup run at ss_bcs (1.08 V, 0 °C)
stopped with "timestep too small" 3.08 µs into the ramp, naming vdd, while the five
other crossings and the CI corners ended. The schematic core had ended there. The case
stands failing in the crossing record and on the pending list, and is not mended.

**The ring's local bias capacitors moved from MOS to MIM.** The 16/16 µm MOS capacitors
put 256 µm² of thin-oxide gate on each high-impedance bias node, where the gate-current
stop lives, and the slope run at slow stopped at 2 µs with them. With 36 µm MIM squares
(about 2 pF each) the same run ended. A ring alone with either kind ran all six of its
runs with the kit's models at identical frequencies, so the first cut's stall with a MIM
on these nodes was not reproduced.

## CPU time of the whole-circuit run

The top bench at tt took 1815 to 1909 CPU s a run on the 32 MHz ring, for 38 µs of
conversion. Its record holds 448,620 time points, 389 a REF period (the first cut: about
250), with a median step of 43 ps. 41 % of the steps are under 20 ps, and 95 % of those
lie within 0.2 ns of an edge of CLK_REF or CLK_PTAT, where the output buffers, the
d_cosim bridges and the counter switch. The run takes about 5,100 points a µs with the
REF ring alone and about 13,000 during the window, so a PTAT period costs about 210
points against 170 for a REF period. The difference is the counter's CODE bits, which
left the logic through 50 ps bridges on every PTAT edge. DONE and CODE load only the
host's logic, so their bridges now have 1 ns edges. ANALOG_EN and WINDOW keep 50 ps,
since they enter the analog blocks. The gain is expected to be about a tenth of the run.

**The whole CI run of 6ed03f3 took 124 minutes, and CI stopped it at its limit of
two hours.** On the extracted core the top runs took 2467 to 3224 CPU s, the power and
power-down runs 2844 and 3326 CPU s, and the 60 trim samples 101 to 167 CPU s each. The
benches start in the order of the specification's rows, so the power-down run started
after the seven top runs and ended last. A 14 µs piece of the top run at tt (EN at 2 µs)
was run in nine variants of its options, all with rshunt at 1e12 and gear unless named:

| Options | CPU s | Time points | Rejected | f_PTAT / f_REF from 9 to 14 µs |
|---|---|---|---|---|
| reltol 1e-4 | 524 | 115,120 | 32 % | 1.235087 |
| reltol 1e-4, KLU | stopped by hand at 480 s | | | |
| reltol 1e-3 | 295 | 50,495 | 29 % | 1.234602 |
| reltol 1e-3, KLU | 304 | 50,350 | 29 % | 1.234525 |
| reltol 1e-3, trtol 20 | 308 | 50,495 | 29 % | 1.234602 |
| reltol 1e-3, CODE left in the logic | 296 | 50,165 | 29 % | 1.234595 |
| reltol 1e-3, trapezoidal | 242 | 33,913 | 30 % | 1.234447 |
| reltol 2e-3 | 260 | 37,235 | 30 % | 1.233315 |
| reltol 5e-3 | stopped with "timestep too small" at 7.6 µs | | | |

At reltol 1e-3 both rings run about 0.1 % slower (f_REF 0.11 %, f_PTAT 0.15 %), and
their ratio moves by 393 ppm. The run at 1e-3 ended at slow and fast at 0 and 100 °C too
(223 to 308 CPU s for the same 14 µs). The whole-circuit benches (top, power and
power-down) therefore take reltol 1e-3, because their figures are DONE times, mean
currents and CODE against the same run's frequencies. The wake-up bench (whose element
kicks are fractions of a millivolt), the supply bench, the lock bench and the loop bench
keep 1e-4. The trim's ring runs were tried at 1e-3 too, at tt without mismatch: the
sample took 79 CPU s against 108, but f_PTAT / f_REF at 100 °C moved by 0.27 % and at
0 °C by 0.09 %, a difference that the two-point trim would not remove, so the trim keeps 1e-4. The KLU solver, a looser trtol
and a CODE held inside the logic gave nothing, so the time goes into the devices' Newton
iterations at the ring edges, about 4.8 a time point.

With reltol 1e-3 the top bench at tt (signoff sim, extracted core) took 1626 to 1759 CPU s
a run against 2741 to 2872 in the CI run of 6ed03f3. DONE came at 49.6 to 50.0 µs (before:
49.55 to 49.98 µs), and the code errors were 0.02, 0.74 and 0.46 LSB at 27, 0 and 100 °C
(before: 0.21, 0.10 and 0.10 LSB). The count over the window is an integer, so the error
against the measured ratio lies anywhere between 0 and 1 LSB from run to run.

**The slope and supply benches stopped at reltol 1e-3.** In the whole CI run of c1783e6
the slope bench, and the supply bench in its two runs for the local slope, also took
reltol 1e-3. Every one of their six runs stopped with "timestep too small" at 2.8 to
3.6 µs, naming vdd. These decks enable both rings together by EN, with no logic, and
only the top deck had been tried at 1e-3 at every corner. Both benches are back at 1e-4,
as in the run of 6ed03f3 where they ended. The rest of that run ended: 80 minutes on 8
cores, the top runs at 1388 to 1861 CPU s, the power run at 1571 CPU s, the power-down
run at about 1920 s, the lock runs at 1265 to 1339 s and the trim samples at 103 to
165 CPU s. The power-down run starts after the seven top runs and ends last.

With the slope and supply benches back at 1e-4, the whole CI run of 2648543 ended in 88
minutes, with every run under 40 CPU minutes (top 1497 to 1988 CPU s, power 1703 CPU s,
power-down about 2010 s).

**The lock bench ran last, alone, for 20 minutes.** In the whole CI run of 4ecd2f9 (87
minutes) the three lock runs started at 64 to 65 minutes, after the ring linearity runs,
and ended the run at 85.5 minutes; from 67 minutes on nothing else ran. Each lock run
took 1766 CPU s in a chain of one survey (two free runs at once), two estimates one after
the other and six coupled phases two at a time, so it kept one or two of eight cores
busy. Replaying the run's start times and wall times through eight slots in the order of
the rows gave the same 85.5 minutes, and 82.2 with the lock's row moved before the ring
linearity rows. The lock's row now stands there, and its coupled phases start beside any
estimate whose nearest measured free ratio lies within 5000 ppm of the target (every
corner's second estimate hit its tolerance in that run, from first estimates 2100 to
4100 ppm off). A lock run at tt (`signoff sim`, by hand) then took 12.1 minutes of wall
time and 1602 CPU s, and read a pull of 77.3 % against 80.5 %, since its phases are now
timed from the first estimate's f_PTAT, 0.4 % from the second's. The model bench runs its
block runs beside its whole circuit in a folder of its own.

**Seven lock processes a corner crowded the end of the run.** The whole CI run of b59e3ca
took 74.3 minutes (spec 4389 s), with the top runs at 19.0 to 25.6 CPU minutes and the
lock runs starting at 50.5 minutes, before the ring linearity runs. The three lock runs
still ended it, 22 minutes after they started: their surveys and first estimates ran
beside the supply and wakeup runs (338 and 343 s against 250 and 290 s alone), and then
each corner ran its second estimate and six phases at once, 21 processes on 8 cores, so
the estimate took 656 s and each phase 436 s against about 290 and 125 s alone. Their CPU
time rose to 2166 to 2395 s a run. The free run of two copies takes as long as two phases,
so the lock bench now runs four processes at a time: the estimate and three phases, then
the other three, which end with the estimate. In the whole CI run of b17aa1f, with that
change, the lock runs took 2090 to 2274 CPU s, and 19.0 to 21.1 minutes from starts at
65.6 to 66.6 minutes; that run took 88.8 minutes, because every bench took about 35 %
more CPU time than in the run of b59e3ca on the same machine (the top runs 25.8 to 35.6
CPU minutes on the same deck), and its figures were the same as in that run.

**The whole CI run of d2a3308 took 111 minutes.** It ended SIGNOFF PASS for current_core
and SIGNOFF OPEN for dahrin, with 855 CPU minutes. The top runs took 34.5 to 48.5 CPU
minutes on an unchanged deck (19.0 to 25.6 in the run of b59e3ca), the model runs 40.7
to 49.2 (24.1 to 31.0) and the power run 42.7 (22.1): these run together at the start,
eight processes on 8 cores. The lock runs (32.9 to 35.5 CPU minutes) and the
ring_linearity runs (2.5 to 3.8), which run later beside fewer processes, took what they
took before, so the same decks cost up to twice their CPU time when eight of them share
the machine, or the machine ran slower while they did; this run does not tell the two
apart. The wakeup runs took 7.7 to 10.9 CPU minutes, against 3.5 to 7.6, because their
record now runs on to REF count 288 for the settle error. The trim samples took 1.38 to
2.29 CPU minutes with the operating point that they now read before the noise runs.

## Supply shift at slow

**The code moved by 6.0 °C from 1.08 to 1.32 V at slow and 27 °C**, against 0.88 °C
at tt and 0.05 °C at fast (first whole CI run). In an operating point at slow, both
element voltages rise by the same 4.1 mV over the range and both array tops sit 1.2 mV
under them, so the channel currents move alike. The rings do not. At tt and fast each
ring slows by 8 to 12 % as the supply rises, close to f = I / (3 C V_DD), but at ss f_REF
rises by 1.4 % and f_PTAT by 0.2 %, so the ratio falls by 1.2 %. At ss and 1.08 V the
period is therefore set by more than the transmission-gate current, and the part of it
that does not scale with the current differs between a ring at I_REF and one at
0.87 I_REF. Running both rings at equal currents, as the plan intends near 50 °C, would
cancel it only near that temperature. The cure lies in the ring, whose frequency must
follow its current alone at ss and low supply, and it also frees the choice of a ratio
clear of 1 for the lock above.

A ring alone at slow and 27 °C, on a 16/1 µm master and a 4/1 µm V_L diode fed by
ideal currents, shows the same thing. At 0.45 and 0.39 µA it runs at 33.83 and
30.20 MHz at 1.08 V and at 33.86 and 29.94 MHz at 1.32 V, so the frequency follows
about I^0.8 and the ratio of the two falls by 0.94 % over the supply range. In the
period T = a / I + b that these four runs fit, b is 6.4 ns at 1.08 V and 4.4 ns at
1.32 V, about a fifth of the period. Transmission gates and dense diodes twice as long
at the same W / L (1/1 and 0.6/1 µm) left the ratio change at 1.03 %, so the
drain-voltage dependence of the gates is not the cause. The source of b is still to
be found in the stages.

## Layout

**Magic's DRC left the implant out of the resistors' GDS.** After a `drc check` in the
same session, `gds write` dropped the pSD around the rppd and rhigh strips. The layout
script therefore runs no Magic DRC, and the kit's KLayout deck judges the GDS.

**Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD.** signoff's
extraction then stopped with "the resistor ... has no EXTBlock (111/0), so it is no
device". The script copies each resistor's pSD onto EXTBlock, and for rhigh onto nSD as
well, with klayout.db after the write, and stops if that pSD touches Activ.

**The MIM generator clipped the 36.5 µm capacitor to 30 µm.** Its parameter check caps a
side at 30 µm, so the script makes the sense element's capacitor with
gencell_makecell, which skips the check.

**The wiring is drawn against the generators' geometry.** The script checks the size of
each generated device and stops on a difference, so a changed generator cannot leave a
wire beside its contact.

**The op-amp's first LVS merged FOLD and STAGE1.** The nmos and pmos rows shared one
channel for their source and drain stubs, and stubs from opposite rows overlapped. Each
row now has its own channel, and the nets that both rows need cross in Metal3.

**Fingers under 0.3 µm came out in another shape.** The kit's generator widens the
diffusion around their contacts and moves the gate contact, so the script measures the
contact positions of each generated device instead of computing them.

**Long narrow fingers broke Metal1 spacing (M1.b).** The generator runs the gate
contact's Metal1 to 0.145 µm from the diffusion contacts' Metal1. Those fingers are
made with `polycov 50` and their Metal1 is cut back to 0.05 µm past the contact.

**A second GDS write in one Magic session lost the resistors' implant again.** The core's
GDS therefore takes both arrays from their own files, which carry their markers.

**The thick-oxide ring around the hv diodes broke TGO.f** (0.84 µm against 0.86 µm) once
the tracks held the diodes off the ring. Both halves of the element pair sit in
thin-oxide substrate rings.

The core is drawn as one cell, current_core, 136.4 by 164.9 µm (22,504 µm²). The two
elements share one pair of rows: the lv fingers (4/1.7 µm) run D A B B A A B B A D and
the hv diode fingers (2/1 µm) D A B B A D, so both elements have one centroid. Each
op-amp's input pair and load mirror run D A B B A D, and each converter mirror's master
and copies share one row as D M M L M B M M B M L M M D. The arrays are parallel strips
of one pitch (0.98 µm) with a dummy strip at each side. In the core's own configuration
(signoff/current_core.toml, in CI) every cell passes the kit's DRC deck and LVS, and the
start-up on the extracted core takes at most 9.49 ms (slow, 0 °C) against 3.66 ms on the
schematic. The extraction puts 857 fF of wiring on the core, 63 fF of it on V_E of the
REF element.

**Cause found (see Element length sweep and Current core): the schematic's wide single
devices against the layout's narrow fingers.** The paragraph below records the first
extracted runs, before the fix.

**The ring linearity bench lost its mirror when the macro took the extracted core.** The
cell list then held only current_core and ring_oscillator, so the bench's converter_mirror
was unknown and its rows gave no value in the whole CI run of 6ed03f3. The deck now
includes the mirror's schematic netlist itself; the bench ran at tt afterwards.

**The extracted core sits at a lower operating point than its schematic.** At tt and
27 °C the REF array top sits at 0.381 V against 0.416 V, and the master currents are
468 and 630 nA against 511 and 688 nA, about 8.5 % less in both channels. V_E cancels
from the ratio, so the code moves less. The extracted netlist carries pre_layout=0 and
the lv element device as four 4 µm fingers and the hv diode as two 2 µm fingers, and
which of these moves V_E is not yet known. With the core extracted and the rings as
schematics, in a private configuration, the loop margins were 66.7 to 71.6° (REF) and
70.6 to 76.0° (PTAT) over the three corners, against 71.3 to 78.2° on the schematic, the
wake-up 4.76 and 4.97 µs at tt and 6.40 and 6.97 µs at slow (the schematic run at slow
and 0 °C stops), the slope at tt 2.394 against 2.279 LSB/°C, and the supply shift 11.3 °C
at tt and 1.03 °C at slow, where the schematic run stops. The whole configuration has not
been run on the extracted core yet.

## Stop at the skewed corners

**The top run at sf stopped with "timestep too small" 6.1 µs after EN.** The crossing
configuration now holds sf and fs at 1.2 V and 27 °C, and sf_low_cold (1.08 V, 0 °C) and
fs_high_hot (1.32 V, 100 °C), all with typical passives. Its top_piece bench runs the top
deck to 8 µs after EN. On the extracted core the piece stopped at sf at 8.090 µs and at
sf_low_cold at 7.078 µs, and ran at both fs corners. On the schematic core it ran at all
four, and a whole top run at sf reached DONE at 47.7 µs (0.17 LSB, 1263 CPU s). Both stops
fall before WINDOW, in the middle of an edge of the reference ring, at different points of
its cycle. No saved node does anything unusual before them. ngspice names no node, so no
node voltage failed its tolerance, and this build does not say what refused the step.

**The stop is a rare event, and reltol is the one lever found.** The sf piece ended with
its print step, and with it the largest step, moved to any of six values from 1.97 to
2.03 ns. It ended at reltol 1e-4. It also ended with the kit's gate current switched off in
every lv device, in the rings alone or in the core alone, but the six step variants ended
with gate current off too, so these runs do not show whether gate current takes part.
Whole top runs at reltol 1e-3 with a 1.99 ns step reached DONE at sf (1630 CPU s) and
sf_low_cold (1515 CPU s). That puts the stop at roughly one per 80 µs of conversion at sf,
so the schematic core's 62 µs without a stop do not clear it. At reltol 1e-4 every run
ended, and the top run at sf reached DONE at 47.8 µs with 0.09 LSB in 3263 CPU s. That
matches the earlier stops at 5e-3 and at 1e-3 in the slope and supply benches. The top
bench stays at 1e-3, because 1e-4 doubles its CPU time and sf is not a corner of the
limits file. The device that refuses the step is still open. `make crossings` does not
run the skewed corners or top_piece; run them with `signoff sim crossings/crossings.toml
top_piece --corner sf`.

**A private copy of the kit's model library ran the kit's models.** ngspice resolves a
relative `.include` inside the copy against the kit's model folder, so the first run with
gate current off used the kit's own models. A copy needs absolute include paths.

## Model and trim

The trim bench fits the real-number model to each sample's own block runs (three .dc
temperature sweeps of the core at 1.08, 1.2 and 1.32 V, eight single-ring runs, a wake-up
run, an operating point and four .noise runs in one ngspice run), then runs the model in
Icarus through the insertions and readings. The model bench fits the model the same way
at 27 °C and sets it against a whole-circuit conversion.

**Both rings together cost twice one ring alone.** A first cut ran the two rings at once
at the supplies other than the corner's, to save runs. Each such run took 37 to 38 CPU s
against 12 to 18 s for one ring alone (tt, 0.8 µs records), so it saved nothing, and the
rings pull each other. Each ring now runs alone: at two levels (0.85 and 1.15 of its
current at 50 °C) at the corner supply, where a and b of T = a / I + b are fitted, and at
the middle level at the other two supplies. There a is scaled in proportion to the
supply, as the charge that a stage moves is, and b takes the rest of the period. The
records were shortened from 1 to 0.65 µs, with the first 0.25 µs skipped. A sample took
155 CPU s with the old six runs of 1 µs (tt, `signoff sim` of the trim bench).

**A noise analysis under a save list saves nothing.** ngspice reported "no data saved for
Noise analysis" in a small deck, and in the block deck it wrote no spectrum. The noise
runs now come last, after `save all`. Their spectra are written from the plot before the
current one (`setplot previous`), because the plot's number depends on the analyses
before it.

**Flicker noise at the rings' local bias integrates without bound from 1 Hz.** At tt the
noise at each ring's V_H and V_L nodes is about 56 µV/√Hz at 1 Hz and falls as 1/f to
about 0.25 µV/√Hz at 100 kHz (.noise of the extracted core and schematic rings, rings
stopped). Integrated from 1 Hz through the window's sinc it gave 0.57 % rms of frequency,
and the figure grows with the span chosen. The noise is now taken as it is seen from one
conversion to the next (half the mean square difference of two windows in a row), which
falls as f² below the window's rate, so flicker gives a finite figure, 0.23 % rms a
ring at tt with the first conversion to current, gm / I = 1 / (1.3 V_T) of the
transmission gates over the whole period, an upper bound. Which devices carry the noise
has not been split. The diodes that set V_H and V_L at each ring are 0.5 by 0.5 µm, the
smallest gates on the path, and are the first suspects, as they are for the rings' gain
spread in the mismatch set.

**The weak-inversion bound put the rings' noise about twice too high.** Each node's
voltage noise over one window is now converted to current with the gm / I of the diode
that sets the node, XM_DIODE_P on V_H and XM_DIODE_N on V_L, which stands in for the
transmission gates on the same line. The deck reads gm and the drain current of both
diodes of each ring from an operating point before the noise runs and writes them to
`trim_bias.txt`. A gm / I above q / kT stops the bench as a misread operating point. The
two nodes are added as independent, and the sum is multiplied by the share of the period
that scales with 1 / I, a / I / (a / I + b) of the model at the bench's temperature and
the corner supply, since b does not follow the current. The gates' own channel noise is
still left out. In the trim bench at tt (schematic rings on VDD, extracted core, run by
hand before the commit of d2a3308, 20 samples, 17.7 CPU minutes; the whole CI run of
d2a3308 gave the same figures at tt):

| Trim bench at tt, 20 samples | Value |
|---|---|
| Noise over one window at V_H, V_L | 66 to 71 µV, 33 to 34 µV rms |
| gm / I of the V_H diode, V_L diode | 13.7 to 18.0 /V, 22.3 to 24.2 /V (the bound was 29.7 /V) |
| Share of the period that scales with 1 / I | 0.66 to 0.81 |
| REF ring's noise a conversion | 860 to 1163 ppm rms |
| PTAT ring's noise a conversion | 821 to 985 ppm rms |
| Inaccuracy after trim, 1.08 to 1.32 V | 4.98 to 23.8 °C |
| The same with the linear formula only | 6.03 to 24.5 °C |
| The same read at 1.2 V alone | 1.15 to 3.99 °C |
| The same without the noise term | 5.25 to 23.2 °C |
| f_PTAT / f_REF at 50 °C (`ratio_50c`) | 0.884 to 1.613, sigma over mean 0.155 |
| Lowest f_REF from 0 to 100 °C and 1.08 to 1.32 V (`f_ref_min_mhz`) | 17.2 to 28.2 MHz, 7 samples under 22 MHz |

The noise is still about ten times the 0.01 % a ring of the budget. The supply share,
from rings still on VDD, sets the worst figures, and the noise term moves a sample's
worst figure by -0.6 to +3.1 °C. The sigma over mean is taken with the sample standard
deviation. The two new figures are read from the model without noise, `ratio_50c` at the
corner supply and `f_ref_min_mhz` over the readings' temperatures and the three supplies.
In the whole CI run of d2a3308 the noise ran 852 to 1132 ppm (REF) and 881 to 1051 ppm
(PTAT) at slow, and 902 to 1075 and 740 to 847 ppm at fast; the spread of `ratio_50c`
was 0.153 at slow and 0.144 at fast, and `f_ref_min_mhz` fell under 22 MHz in 10 and 13
of the 20 samples there, down to 16.1 MHz (fast sample 20).

**An insertion's conversions share one noise draw.** The model drew the noise afresh for
each conversion, so the mean of an insertion's 8 conversions took a √8 credit that flicker
noise, seen as the difference of two windows in a row, does not give. The trim bench now
writes a noise group beside each condition for the model. The model's runner draws both
rings' noise once when a group starts and holds it over the group's conversions, and the
trim bench gives each insertion one group and each reading its own. A condition without
a group draws its own, and the runner stops on a group that is not a whole number or that
comes back after a later one.

**The model read 1.5 LSB above the whole circuit at tt.** The first model bench run
(tt, 27 °C, `signoff sim` of the model bench, 1973 CPU s) gave a model code of 1257 with
its noise term and an ideal code of 1265.6, against 1264 from the whole circuit, whose
own frequencies give 1264.02. Two causes were split. The noise term drew 8.6 LSB, while
ngspice's devices are silent in transient, so the model now runs without noise for this
comparison. Longer ring records (1 µs, first 0.35 µs skipped) moved the ideal code by
0.1 LSB only. The block runs at reltol 1e-4 against the whole circuit at 1e-3 made the
rest: block runs at 1e-3 give 1264.3 (by hand, same netlist). The model bench then ran
its blocks at 1e-3, as the whole circuit does, until the miss at fast below brought them
back to 1e-4. The difference between the two
tolerances, 0.12 % of the ratio at tt, is a numerical error that the whole-circuit rows
carry too.

**The sample set cost 2.7 CPU minutes a sample.** Eight ring runs of 0.65 µs at reltol
1e-4 took about 160 CPU s a sample, or 160 CPU minutes for the 60 samples. At reltol
1e-3 with 0.5 µs records a sample took 72 CPU s (by hand, tt), and its ratio moved by
-0.08 % at 0 °C and -0.17 % at 100 °C, well inside the band of 1.03 to 1.94. The sample
set now runs at 1e-3 with 0.55 µs records.

**The model missed the whole circuit by 5 LSB at fast.** In the whole CI run of 4ecd2f9
the model bench read 0 LSB at tt, 1 LSB at slow and 5 LSB at fast (model 1515, whole
circuit 1510, at 27 °C). At fast the model's f_REF was 0.38 % and its f_PTAT 0.72 % above
the whole circuit's own frequencies over the window (20.936 and 30.867 MHz). Runs by hand
at fast on that run's netlist, each ring alone or both together at the current of 27 °C
(about 1 CPU minute each), split it:

| Block run at fast, 27 °C | f_REF (MHz) | f_PTAT (MHz) | 1024 f_PTAT / f_REF |
|---|---|---|---|
| whole circuit, reltol 1e-3, step up to 2 ns (CI) | 20.936 | 30.867 | 1509.8 |
| whole circuit, reltol 1e-3, step up to 1 ns | 20.935 | 30.865 | 1509.7 |
| whole circuit, reltol 1e-4, step up to 2 ns (2706 CPU s) | 20.981 | 31.015 | 1513.7 |
| model from 0.85 and 1.15 of the 50 °C current, reltol 1e-3 (CI) | 21.017 | 31.091 | 1514.9 |
| model from 0.96 and 1.04 of the 27 °C current, reltol 1e-3 | 21.005 | 31.071 | 1514.7 |
| one ring alone at its own current, reltol 1e-3, step 0.5 ns | 20.992 | | |
| one ring alone at its own current, reltol 1e-4, step 0.5 ns | 20.944 | 30.911 | 1511.3 |
| both rings together, reltol 1e-4, step 0.5 ns | 20.960 | 30.944 | 1511.8 |
| both rings together, reltol 1e-4, step 2 ns | 20.933 | 30.887 | 1510.9 |
| both rings together, reltol 1e-3, step 2 ns | 20.802 | 30.592 | 1505.9 |
| model from 0.96 and 1.04 of the 27 °C current, reltol 1e-4 | 20.953 | 30.929 | 1511.6 |

The chord through 0.85 and 1.15 of the 50 °C current read the rings 0.06 % faster at
their own current than the chord through 0.96 and 1.04 of it, so the period is not quite
a / I + b, but that was a small part. The larger part was the tolerance, which moves ring
frequencies by tenths of a percent in ways that depend on what else sets the steps: a
ring alone at reltol 1e-3 ran 0.23 % faster than at 1e-4, both rings together at 1e-3
with 2 ns steps read 4 LSB low, and the whole circuit, whose steps the logic sets too,
read 4 LSB lower at 1e-3 than at 1e-4, while its step limit (1 or 2 ns) moved nothing. The
rings pull each other by +0.07 % (REF) and +0.11 % (PTAT) when both run, which the model
leaves out. The model bench now fits each ring at 0.96 and 1.04 of its current at the
bench's temperature, from block runs at reltol 1e-4, as every bench but the whole-circuit
ones runs. From the block runs by hand against the whole circuit of the CI run of 4ecd2f9
it reads 1266 against 1264 at tt (2 LSB), 1142 against 1142 at slow (0 LSB), and 1512
against 1510 at fast (`signoff sim` of the model bench, 2 LSB, 1751 CPU s). The row is
met with no margin at tt and fast, and its 2 LSB (0.13 %) lie inside the simulator's own
spread over tolerances: the whole circuit at the row's reltol of 1e-3 and at 1e-4 differ
by 4 LSB at fast. A tighter whole circuit would cost 1.7 times the CPU time.

**The first model fault crashed the model bench.** The PTAT ring wired to ANALOG_EN in
place of WINDOW, in dahrin_analog, also runs that ring through the model bench's wake-up
run, whose step is held to 50 ns with the rings stopped, and that run stopped with
"timestep too small" 2.8 µs after the enable (tt, by hand on a patched copy, 73 CPU s).
signoff counts a crash as no catch. The fault is now the WINDOW output buffer fed from
ANALOG_EN in the logic's SPICE level, which the block runs do not contain, so the model
stays right and the whole circuit counts PTAT edges through the settle. On a patched copy
at tt (`signoff sim` of the model bench, 1567 CPU s) the model read 1264 and the whole
circuit 1435, so model_agreement missed by 171 LSB. With the model bench's blocks at
0.96 and 1.04 of their current and reltol 1e-4, a patched copy missed by 169 LSB at tt
(1266 against 1435, 1546 CPU s), 152 LSB at slow (1142 against 1294, 1366 CPU s) and
199 LSB at fast (1512 against 1711, 1756 CPU s). It runs only with `--release`, since
those 78 CPU minutes would follow every other bench in CI.

**The wake fit gave a negative current at slow.** In the whole CI run of 0b7f55a, stopped
after 61 minutes, the model bench at slow and 7 of the 20 slow samples of the trim bench
failed in Icarus with a negative REF current. At slow the core's current still rises by
7 % 2.4 µs after the enable, with a time constant near 0.5 µs, and then settles slowly
from about 1e-4 above. The fit took its points from 3 µs on, so it followed the rise, and
its exponential ran to about -10 at the enable. The fit now starts 5 µs after the enable,
since the window opens 6 to 8 µs after EN at every corner, and the model holds the wake
factor above 0.1 before the window, which moves only the settle and the time to DONE. In
5 of those slow samples the rise is still 0.04 to 0.15 % short when the window opens, so
the fit still follows it there. The fit's settled current is the mean of the record's
last 10 %, which reads a tail of 30 µs time constant a little high and its time constant
a little short (tests of the fit).

**K from the resistors alone overcorrected the bow.** With K = -1.66e-3 per °C, taken from
the kit's tc1 and tc2 of the two resistors, the model of the nominal tt circuit without
noise, trimmed and read at 1.2 V, still erred by 1.22 °C. A least-squares fit of its
residual gave K = -0.86e-3 per °C, which leaves 0.37 °C (trim bench's block runs at tt and
27 °C, run by hand, and the model in Icarus). K is now -0.86e-3. Read at 1.08 and 1.32 V as
well, the same part errs by 12.1 °C, because the rings still run on VDD. With the first
noise estimate, drawn afresh for each conversion, it erred by 3.9 °C at 1.2 V and 14.9 °C
over the supply.

## Benches

**The planted Miller fault no longer applied after the op-amp was redrawn.** Its patch
carried the grid schematic's lines as context, so `patch` refused it, and signoff would
have counted the crash as a miss. The patch was made again against the wired schematic,
with the same change of the capacitor's side, and the whole CI run of f98be8c caught it.

**The Miller fault had to move into the layout once the macro ran on the extracted
core.** A change of the schematic alone no longer reaches the simulation, which reads the
extraction. The patch now changes the layout script and the op-amp schematic alike, so
LVS still matches and the loop bench sees the fault. A side of a tenth (1.4 µm) could not
be drawn: the kit's MIM generator makes no TopVia1 on so small a plate, so the top plate
stayed open, and LVS found the capacitor unconnected. At a quarter of the side (3.5 µm),
centred on the op-amp's output tracks, DRC and LVS pass, and the reference loop's phase
margin at tt falls to 19.9° at 0 °C and 28.9° at 100 °C (`signoff sim` of the loop bench on
a patched copy), against 45°.

**The leakage figure failed in a clean clone.** The powerdown bench hands the logic
power script a work folder relative to the project, and sta, which runs inside that
folder, could not find its script there. Every path is now resolved before sta or
Icarus starts, and tests run both with a relative work folder.

**The per-period frequency could not show settling at fast.** The wakeup bench took
each single period as a frequency, and at fast both rings stayed outside the 1 % band
to the end of the record, although their mean frequencies had settled. Single periods
scattered by 0.6 % rms at fast and 0 °C and by 0.2 % at tt, with a correlation of
-0.25 to -0.40 between neighbours, which is an error of the edge times that does not
accumulate. The other ring's phase explains only 0.06 % of it. The band is now held on
the mean frequency over gates of 16 periods, which scatter by 0.02 to 0.06 %. Each
gate is judged at its last edge, so a ramp reads about half a gate (0.27 µs at
30 MHz) later than its true crossing.

**The wakeup bench's record was too short for the settle error.** The bench now prints,
beside t_settle_us, the error of f_REF as the window opens against its settled value:
the mean frequency over REF counts 112 to 144 (32 periods, which scatter by about
25 ppm) against the mean over counts 224 to 288, counted from EN. The record used to end
at 12 µs. It now stops at 12 µs, reads the time of REF's rising edge 100 and its period
near 11 µs, and resumes to 24 periods past count 288. A first cut ran on to 40 periods
past count 384 from REF's first edge: at tt (`signoff sim` of the wakeup bench, rings on
VDD) it read 0.0043 % at 0 °C in 707 CPU s, and at 100 °C it ended at count 378,
because the first edge came at 1.5 µs, well before the ring ran at speed. A second cut
with the settled span at counts 224 to 288, still counted from the first edge, read
0.0004 % (0 °C) and 0.031 % (100 °C) on the same records at tt and 0.0057 % at slow
and 0 °C in 493 CPU s, and at slow and 100 °C it ended at count 278: REF's first edge
came at 2.2 µs, edge 16 at 5.2 µs, and the ring ran within 0.03 % of its final
frequency only from edge 64 on. Counting from edge 100 mends that. The settled span
stops at count 288 because every count beyond it lengthens each run; a drift after
count 288 is not in the figure.


**signoff reads every `name = value` line of a run as a figure.** ngspice's `meas`
prints its results in that form, and so does `print`. Benches compute with vectors and
print only their figures with `echo`, and scripts print no environment.

**The shell's PDK variable names another kit.** The Makefile and every script set
`PDK=ihp-sg13g2` themselves.

**`>` inside a `let` is taken as a redirect**, and `max(a, b)` clashes with a function of
the models. Benches use `gt`, `lt` and (a + b + |a - b|) / 2.
