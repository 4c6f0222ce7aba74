Dahrin wake-up of the core and both rings
.include spice/current_core.spice
.include spice/dahrin_analog.spice

* supply through 10 ohm, and enable
vsupply supply 0 {vdd}
rsupply supply vdd 10
ven en_source 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en_source en 1k
xen_buf enable en vdd 0 sg13g2_buf_1

* circuit, enabled as a whole by EN
xdut vdd 0 enable enable clk_ref clk_ptat dahrin_analog

* counter inputs
xload_ref clk_ref_out clk_ref vdd 0 sg13g2_buf_1
xload_ptat clk_ptat_out clk_ptat vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(en) v(clk_ref) v(clk_ptat) v(xdut.xcore.ve_ref) v(xdut.xcore.ve_ptat)
tran 2n 12u

* locate element disturbance
meas tran ve_ref_rest find v(xdut.xcore.ve_ref) at=0.9u
meas tran ve_ref_high max v(xdut.xcore.ve_ref) from=1u to=12u
meas tran ve_ref_low min v(xdut.xcore.ve_ref) from=1u to=12u
meas tran ve_ptat_rest find v(xdut.xcore.ve_ptat) at=0.9u
meas tran ve_ptat_high max v(xdut.xcore.ve_ptat) from=1u to=12u
meas tran ve_ptat_low min v(xdut.xcore.ve_ptat) from=1u to=12u
* take the larger excursion, up or down, as (a + b + |a - b|) / 2
let up = ve_ref_high - ve_ref_rest
let down = ve_ref_rest - ve_ref_low
let kick_ref = 500 * (up + down + abs(up - down))
let up = ve_ptat_high - ve_ptat_rest
let down = ve_ptat_rest - ve_ptat_low
let kick_ptat = 500 * (up + down + abs(up - down))
let kick_difference = abs(kick_ref - kick_ptat)
echo "kick_ref_mv = $&kick_ref"
echo "kick_ptat_mv = $&kick_ptat"
echo "kick_difference_mv = $&kick_difference"

* write clocks for the settling figure
wrdata wakeup.txt v(en) v(clk_ref) v(clk_ptat)
.endc
.end
