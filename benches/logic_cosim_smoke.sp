Dahrin logic co-simulation smoke test

.param vdd=1.2
.param f_ref=32e6 f_ptat=30e6
.param t_en=0.5u t_clock=1u
.temp 27
.option reltol=1e-4 method=gear

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/dahrin_logic.spice

* Supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* Enable
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_source en 1k

* Free-running clocks
* Start both clocks after EN has released the reset, as the rings do.
vref ref_source 0 pulse(0 {vdd} {t_clock} 100p 100p {0.5/f_ref-100p} {1/f_ref})
vptat ptat_source 0 pulse(0 {vdd} {t_clock+7.3n} 100p 100p {0.5/f_ptat-100p} {1/f_ptat})
rref ref_source ref_free 1k
rptat ptat_source ptat_free 1k

* Gate the clocks as the rings' NAND inputs do
xgate_ref clk_ref ref_free analog_en vdd vss sg13g2_and2_1
xgate_ptat clk_ptat ptat_free window vdd vss sg13g2_and2_1

* Logic under test
xlogic vdd vss en clk_ref clk_ptat analog_en window done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dahrin_logic

* Code loads
c0 code0 0 5f
c1 code1 0 5f
c2 code2 0 5f
c3 code3 0 5f
c4 code4 0 5f
c5 code5 0 5f
c6 code6 0 5f
c7 code7 0 5f
c8 code8 0 5f
c9 code9 0 5f
c10 code10 0 5f
c11 code11 0 5f
cdone done 0 5f

.control
set num_threads=1
save en done window analog_en clk_ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
tran 1n 42u

* Measure the conversion
meas tran t_en_rise when v(en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_window_rise when v(window)=0.6 rise=1
meas tran t_window_fall when v(window)=0.6 fall=1
meas tran t_last_ref when v(clk_ref)=0.6 rise=1282
let t_done_us = (t_done - t_en_rise) * 1e6
let window_periods = (t_window_fall - t_window_rise) * 32e6
let t_check = t_done + 100n
meas tran ref_after_done max v(clk_ref) from=$&t_check to=42u
meas tran done_level find v(done) at=41.9u

* Read the code after DONE
let code = 0
let bit = 0
while bit < 12
  meas tran level find v(code{$&bit}) at=41.9u
  let code = code + 2^bit * (level gt 0.5 * done_level)
  let bit = bit + 1
end
let code_expected = 1024 * 30 / 32

echo "t_done_us = $&t_done_us"
echo "window_periods = $&window_periods"
echo "ref_after_done_v = $&ref_after_done"
echo "done_level_v = $&done_level"
echo "code = $&code"
echo "code_expected = $&code_expected"
quit
.endc

.end
