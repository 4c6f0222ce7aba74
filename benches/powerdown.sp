Dahrin power-down current after a conversion, an abort and a restart
.include spice/current_core.spice
.include spice/dahrin_analog.spice
.include spice/dahrin_logic.spice

* supplies, analog and logic apart
vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}

* EN: conversion aborted in its window at 14 us, restarted at 24 us, finished, low from 66 us
ven en_source 0 pwl(0 0 2u 0 2.001u {vdd} 14u {vdd} 14.001u 0 24u 0 24.001u {vdd}
+ 66u {vdd} 66.001u 0)
ren en_source en 1k

* circuit
xanalog vdda 0 analog_en window clk_ref clk_ptat dahrin_analog
xlogic vddd 0 en clk_ref clk_ptat analog_en window done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dahrin_logic

.control
set num_threads=1
save v(en) v(done) v(window) i(vanalog) i(vlogic)
tran 2n 74u

* check the conversions
meas tran t_restart_done when v(done)=0.5 rise=1 from=24u
let t_restart_done_us = (t_restart_done - 24e-6) * 1e6
echo "t_restart_done_us = $&t_restart_done_us"

* average analog current with EN low
meas tran i_abort avg i(vanalog) from=20u to=23.9u
meas tran i_hold avg i(vanalog) from=63u to=65.9u
meas tran i_off avg i(vanalog) from=69u to=74u
let i_abort_analog = -1e6 * i_abort
let i_analog = -1e6 * i_off
let i_hold_analog = -1e6 * i_hold
echo "i_analog_ua = $&i_analog"
echo "i_done_ua = $&i_hold_analog"
echo "i_abort_ua = $&i_abort_analog"
.endc
.end
