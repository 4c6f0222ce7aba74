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

.csparam f_ref={f_ref} f_ptat={f_ptat} vdd={vdd}

.control
set num_threads=1
save en done window analog_en clk_ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11
tran 1n 40u

* Measure the conversion
* Each time starts negative, because a failed meas leaves the vector as it was.
let t_en_rise = -1
let t_done = -1
let t_window_rise = -1
let t_window_fall = -1
let t_done_edge = -1
let t_window_edge = -1
meas tran t_en_rise when v(en)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
meas tran t_window_rise when v(window)=0.6 rise=1
meas tran t_window_fall when v(window)=0.6 fall=1
meas tran t_done_edge when v(clk_ref)=0.6 rise=1154
meas tran t_window_edge when v(clk_ref)=0.6 rise=128
let measured = t_en_rise gt 0 and t_done gt 0 and t_window_rise gt 0 and t_window_fall gt 0
let measured = measured and t_done_edge gt 0 and t_window_edge gt 0
if measured = 0
  echo "smoke: FAIL, an edge of the conversion was not found"
  quit 1
end
let t_done_us = (t_done - t_en_rise) * 1e6
let window_periods = (t_window_fall - t_window_rise) * f_ref
let window_after_edge_ns = (t_window_rise - t_window_edge) * 1e9
let done_after_edge_ns = (t_done - t_done_edge) * 1e9
let t_check = t_done + 100n
meas tran ref_after_done max v(clk_ref) from=$&t_check to=40u
meas tran done_level find v(done) at=39.9u

* Read the code after DONE
let code = 0
let bit = 0
while bit < 12
  let level = -1
  meas tran level find v(code{$&bit}) at=39.9u
  if level lt 0
    echo "smoke: FAIL, CODE bit $&bit was not read"
    quit 1
  end
  let code = code + 2^bit * (level gt 0.5 * done_level)
  let bit = bit + 1
end
let code_expected = 1024 * f_ptat / f_ref

echo "t_done_us = $&t_done_us"
echo "window_periods = $&window_periods"
echo "window_after_edge_ns = $&window_after_edge_ns"
echo "done_after_edge_ns = $&done_after_edge_ns"
echo "ref_after_done_v = $&ref_after_done"
echo "done_level_v = $&done_level"
echo "code = $&code"
echo "code_expected = $&code_expected"

* Judge the conversion
* The window may catch one PTAT edge more or less than f_PTAT / f_REF gives,
* depending on the phase of the ring at the window's edges.
let failed = 0
if abs(window_periods - 1024) gt 0.1
  echo "smoke: WINDOW is not 1024 REF periods long"
  let failed = 1
end
if window_after_edge_ns lt 0 or window_after_edge_ns gt 5
  echo "smoke: WINDOW does not rise with REF edge 128"
  let failed = 1
end
if done_after_edge_ns lt 0 or done_after_edge_ns gt 5
  echo "smoke: DONE does not rise with REF edge 1154"
  let failed = 1
end
if abs(code - code_expected) gt 1
  echo "smoke: CODE is off by more than one count"
  let failed = 1
end
if ref_after_done gt 0.1 * vdd
  echo "smoke: the REF clock runs after DONE"
  let failed = 1
end
if failed = 1
  echo "smoke: FAIL"
  quit 1
end
echo "smoke: PASS"
quit 0
.endc

.end
