* Dahrin ring oscillator on its own current-fed supply V_RING
*
* Development netlist of the ring that is to replace ring_oscillator; not yet in the
* macro. Runs of it alone and their figures are in the design notes (Ring supply, "A
* ring with its own local bias on V_RING runs too slowly at ss"). Open: a ratio change
* of +0.14 % at tt and 0 C and -0.055 % at ss and 100 C, and 22.1 MHz on I0 at ss and
* 100 C. Not yet run: the mismatch set, the noise split, the wake, the whole circuit.
*
* Ports as ring_oscillator, with FEED_EN, which powers the feed and the local bias
* (ANALOG_EN for both rings), apart from ENABLE, which runs the ring (ANALOG_EN for the
* REF ring, WINDOW for the PTAT ring).

.subckt ring_supplied VDD VSS ENABLE FEED_EN VH VL OUT

* feed enable on VDD
XM_FEN_P FEED_EN_B FEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XM_FEN_N FEED_EN_B FEED_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=1u ps=1u

* one copy of V_H at the channel current
* Eight 2/1 um fingers, as many as the converter's master, so the copy carries the
* channel current at the master's density.
XM_COPY_P1 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P2 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P3 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P4 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P5 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P6 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P7 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_P8 COPY_D VH VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cascode, so the copy does not follow VDD
XM_COPY_CASC N_CASC CASC_BIAS COPY_D VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* local NMOS bias at the channel current
* 4/1 um on top gives the NMOS cascodes' gate; 2/5 um below is the local V_L, long for
* matching. MIM, not MOS, on both nodes, against the kit's gate-current stop.
XM_DIODE_NC N_CASC N_CASC VL_RING VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM_DIODE_N VL_RING VL_RING VSS VSS sg13_lv_nmos w=2u l=5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC_NCASC N_CASC VSS cap_cmim w=10e-6 l=10e-6
XC_VL VL_RING VSS cap_cmim w=10e-6 l=10e-6

* PMOS cascode bias from one copy of V_L
* 1/4 um sinks about a fifth of the channel current into a 0.5/16 um diode, whose large
* drop puts the cascodes' gate low enough for the copies below them.
XM_CASC_SINK CASC_BIAS VL VSS VSS sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM_CASC_DIODE CASC_BIAS CASC_BIAS VDD VDD sg13_lv_pmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* feed bias: a copy of the local V_L, cascoded, into a PMOS diode
* 2/5 um as the local V_L diode, so one channel current; the diode is 4/2 um.
XM_COPY_F F_CASC VL_RING VSS VSS sg13_lv_nmos w=2u l=5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_COPY_F_CASC FEED_BIAS N_CASC F_CASC VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM_FEED_DIODE FEED_BIAS FEED_BIAS VDD VDD sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM_FEED_OFF FEED_BIAS FEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XC_FEED FEED_BIAS VDD cap_cmim w=10e-6 l=10e-6

* feed of V_RING
* 16/2 um, four times the diode: about 1.8 uA at I0, against a draw of about 0.9 uA
* (the local PMOS diode's channel current and the stages or the switched load).
XM_FEED FEED_D FEED_BIAS VDD VDD sg13_lv_pmos w=16u l=2u ad=5p as=5p pd=20u ps=20u
* cascode 8/2 um, and a series switch that opens in power-down
XM_FEED_CASC FEED_S CASC_BIAS FEED_D VDD sg13_lv_pmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u
XM_FEED_SW V_RING FEED_EN_B FEED_S VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* shunt
* A PMOS diode over an NMOS diode, 8/2 um each, in weak inversion: V_RING is 0.59 V at
* tt and I0, with about 92 mV per e-fold of current. The PMOS n-well is V_RING: on VDD
* its threshold rose with VDD and V_RING rose by 26 mV over the supply.
XM_SHUNT_P V_RING SHUNT_MID SHUNT_MID V_RING sg13_lv_pmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u
XM_SHUNT_N SHUNT_MID SHUNT_MID VSS VSS sg13_lv_nmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u
* pulled to VSS in power-down, so a first wake and a restart start alike
XM_RING_OFF V_RING FEED_EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
* 20 um MIM, about 0.4 pF, closes the stages' edge currents at the ring
XC_VRING V_RING VSS cap_cmim w=20e-6 l=20e-6

* local PMOS bias on V_RING
* 2/5 um copy of the local V_L into a 2/2 um PMOS diode from V_RING
XM_COPY_N VH_RING VL_RING VSS VSS sg13_lv_nmos w=2u l=5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_DIODE_P VH_RING VH_RING V_RING V_RING sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XC_VH VH_RING V_RING cap_cmim w=10e-6 l=10e-6

* enable, brought into V_RING by two inverters, minimum size
XM_EN1_P ENABLE_B_RING ENABLE V_RING V_RING sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XM_EN1_N ENABLE_B_RING ENABLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=1u ps=1u
XM_EN2_P ENABLE_RING ENABLE_B_RING V_RING V_RING sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
XM_EN2_N ENABLE_RING ENABLE_B_RING VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=1u ps=1u

* switched load while the ring is stopped
* 1.5/4 um on the local V_L sinks about 0.4 uA at I0, near the stages' running draw.
XM_LOAD LOAD_D VL_RING VSS VSS sg13_lv_nmos w=1.5u l=4u ad=0.5p as=0.5p pd=3.7u ps=3.7u
XM_LOAD_SW V_RING ENABLE_B_RING LOAD_D VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ring: NAND and two inverters, minimum size, each stage through a transmission gate
* Gates of 2/0.5 um (PMOS, four times the W/L of its diode) and 1/1 um (NMOS, 2.5
* times) set each edge by the channel current. Their own capacitance loads the stage
* nodes in place of node capacitors: half as wide ran 1.6 times slower at ss and 0 C
* than at tt, twice as wide under 25 MHz at tt.
XM_NAND_PA STAGE_0 NODE_0 V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_NAND_PB STAGE_0 ENABLE_RING V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_NAND_NA STAGE_0 NODE_0 NAND_MID VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_NAND_NB NAND_MID ENABLE_RING VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_GATE_0P NODE_1 VH_RING STAGE_0 V_RING sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_GATE_0N NODE_1 VL_RING STAGE_0 VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM_INV_1P STAGE_1 NODE_1 V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_INV_1N STAGE_1 NODE_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_GATE_1P NODE_2 VH_RING STAGE_1 V_RING sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_GATE_1N NODE_2 VL_RING STAGE_1 VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM_INV_2P STAGE_2 NODE_2 V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_INV_2N STAGE_2 NODE_2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_GATE_2P NODE_0 VH_RING STAGE_2 V_RING sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM_GATE_2N NODE_0 VL_RING STAGE_2 VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* stop devices hold the nodes while the ring is stopped
XM_STOP_0 NODE_0 ENABLE_RING V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_STOP_1 NODE_1 ENABLE_RING V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_STOP_2 NODE_2 ENABLE_B_RING VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* first buffer on V_RING, minimum size, two inverters for both phases
XM_BUF_1P BUF_A STAGE_1 V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_BUF_1N BUF_A STAGE_1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_BUF_2P BUF_B BUF_A V_RING V_RING sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_BUF_2N BUF_B BUF_A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* level shifter to VDD, reset in power-down
* Pull-downs 1/0.13 um against cross-coupled pull-ups of 0.15/1 um, so they win at
* V_RING of 0.40 V (ff, 100 C); SHIFT_Y is held low while the feed is off.
XM_SHIFT_NX SHIFT_X BUF_B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM_SHIFT_NY SHIFT_Y BUF_A VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM_SHIFT_PX SHIFT_X SHIFT_Y VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_SHIFT_PY SHIFT_Y SHIFT_X VDD VDD sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM_SHIFT_RST SHIFT_Y FEED_EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.3u ps=1.3u
* output inverter on VDD, PMOS twice as wide for even edges
XM_OUT_P OUT SHIFT_X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM_OUT_N OUT SHIFT_X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends ring_supplied
