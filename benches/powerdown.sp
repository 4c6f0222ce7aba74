Dahrin power-down current after a conversion, an abort and a restart
.include spice/current_core.spice
.include spice/dahrin_analog.spice
.include spice/dahrin_logic.spice

* supplies through 10 ohm, analog and logic apart
vanalog supply_analog 0 {vdd}
ranalog supply_analog vdda 10
vlogic supply_logic 0 {vdd}
rlogic supply_logic vddd 10

* EN: conversion aborted in its settle at 6 us, restarted at 10 us, finished, low from 68 us
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 10u 0 10.001u {vdd}
+ 68u {vdd} 68.001u 0)
ren en_source en 1k

* circuit
xanalog vdda 0 analog_en window clk_ref clk_ptat dahrin_analog
xlogic vddd 0 en clk_ref clk_ptat analog_en window done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dahrin_logic

.control
set num_threads=1
save v(en) v(done) v(window) i(vanalog) i(vlogic)

* loosen reltol to 1e-3, as in the top bench
option reltol=1e-3
tran 2n 74u

* check the conversions
meas tran t_restart_done when v(done)=0.5 rise=1 from=10u
let t_restart_done_us = (t_restart_done - 10e-6) * 1e6
echo "t_restart_done_us = $&t_restart_done_us"

* average analog current with EN low, and held after DONE
* A DONE later than 67 us leaves no hold interval, and the measure then fails.
let t_hold = t_restart_done + 1e-6
meas tran i_abort avg i(vanalog) from=7u to=9.9u
meas tran i_hold avg i(vanalog) from=$&t_hold to=67.9u
meas tran i_off avg i(vanalog) from=70u to=74u
let i_abort_analog = -1e6 * i_abort
let i_analog = -1e6 * i_off
let i_hold_analog = -1e6 * i_hold
echo "i_analog_ua = $&i_analog"
echo "i_done_ua = $&i_hold_analog"
echo "i_abort_ua = $&i_abort_analog"
.endc
.end
