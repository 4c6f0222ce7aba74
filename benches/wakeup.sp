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

* run to 12 us, then on to REF count 288 with 24 periods to spare
* The end is set from REF's rising edge 100 and its period near 11 us, because a
* fixed end for a ring that starts 5 us late at 22 MHz would run the faster corners
* far past the count. Edge 100 comes after the ring's slow first microseconds: a
* first cut counted from the first edge, which can come microseconds before the
* ring runs, and ended at count 278 of 288 at slow and 100 C.
stop when time > 12u
tran 2n 30u
let ref_half = 0.5 * vecmax(v(en))
meas tran ref_edge_100 when v(clk_ref)=$&ref_half rise=100 td=1u
meas tran ref_sixteen_periods trig v(clk_ref) val=$&ref_half rise=1 td=10.5u
+ targ v(clk_ref) val=$&ref_half rise=17 td=10.5u
let t_end = ref_edge_100 + 212 * ref_sixteen_periods / 16
delete all
stop when time > $&t_end
resume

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

* write clocks for the settling figures
wrdata wakeup.txt v(en) v(clk_ref) v(clk_ptat)

* report own CPU time
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
