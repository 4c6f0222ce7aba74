Dahrin whole circuit, first 8 us after EN
.include spice/current_core.spice
.include spice/dahrin_analog.spice
.include spice/dahrin_logic.spice

* supplies through 10 ohm, analog and logic apart
vanalog supply_analog 0 {vdd}
ranalog supply_analog vdda 10
vlogic supply_logic 0 {vdd}
rlogic supply_logic vddd 10
ven en_source 0 pulse(0 {vdd} 2u 1n 1n 1 2)
ren en_source en 1k

* circuit
xanalog vdda 0 analog_en window clk_ref clk_ptat dahrin_analog
xlogic vddd 0 en clk_ref clk_ptat analog_en window done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dahrin_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(done) v(window) v(analog_en) v(clk_ref) v(clk_ptat) v(vdda) v(vddd)
+ i(vanalog) i(vlogic)
+ v(xanalog.vh_ref) v(xanalog.vl_ref) v(xanalog.vh_ptat) v(xanalog.vl_ptat)
+ v(xanalog.xring_ref.vh_ring) v(xanalog.xring_ref.vl_ring)
+ v(xanalog.xring_ptat.vh_ring) v(xanalog.xring_ptat.vl_ring)
+ v(xanalog.xring_ptat.node_0) v(xanalog.xring_ptat.node_1) v(xanalog.xring_ptat.node_2)
+ v(xanalog.xring_ref.node_0)

* take the top bench's reltol
option reltol=1e-3

* run to 8 us after EN
tran 2n 10u

* write waveforms for the diagnosis
wrdata top_piece.txt v(en) v(window) v(analog_en) v(clk_ref) v(clk_ptat) v(vdda) v(vddd)
+ v(xanalog.vh_ref) v(xanalog.vl_ref) v(xanalog.vh_ptat) v(xanalog.vl_ptat)
+ v(xanalog.xring_ref.vh_ring) v(xanalog.xring_ref.vl_ring)
+ v(xanalog.xring_ptat.vh_ring) v(xanalog.xring_ptat.vl_ring)
+ v(xanalog.xring_ptat.node_0) v(xanalog.xring_ptat.node_1) v(xanalog.xring_ptat.node_2)
+ v(xanalog.xring_ref.node_0)

* report own CPU time
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
