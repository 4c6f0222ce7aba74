Dahrin whole circuit, one conversion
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
save v(en) v(done) v(window) v(clk_ref) v(clk_ptat) i(vanalog) i(vlogic)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)

* loosen reltol to 5e-4 for the whole-circuit run
* It takes about 40 % less CPU than 1e-4. At 1e-3 the kit's models stopped some
* runs with "timestep too small".
option reltol=5e-4

* run to DONE, then drop EN 2 us later and hold 3 us more
* The rings stop at DONE, so the held part costs little. EN's fall is set
* from DONE's time, because DONE moves with the corner.
stop when v(done) gt 1.0
tran 2n 77u
let en_high = @ven[pulse][1]
let en_width = time[length(time) - 1]
alter @ven[pulse] = [ 0 $&en_high 2u 1n 1n $&en_width 1 ]
delete all
let t_end = time[length(time) - 1] + 5e-6
stop when time > $&t_end
resume

* write waveforms for the figures
wrdata top.txt v(en) v(done) v(window) v(clk_ref) v(clk_ptat) i(vanalog)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(code11)

* report own CPU time
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
