Dahrin code shift over the supply range
.include spice/current_core.spice
.include spice/dahrin_analog.spice

* supply through 10 ohm, and enable
vsupply supply 0 {vdd}
rsupply supply vdd 10
ven en_source 0 pulse(0 {vdd} 0.5u 1n 1n 1 2)
ren en_source en 1k
xen_buf enable en vdd 0 sg13g2_buf_1

* both rings running
xdut vdd 0 enable enable clk_ref clk_ptat dahrin_analog
xload_ref clk_ref_out clk_ref vdd 0 sg13g2_buf_1
xload_ptat clk_ptat_out clk_ptat vdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(clk_ref) v(clk_ptat)

* run 17 and 37 C at the corner supply for the local slope
option temp=17
tran 2n 9u
wrdata supply_cold.txt v(en) v(clk_ref) v(clk_ptat)
option temp=37
tran 2n 9u
wrdata supply_warm.txt v(en) v(clk_ref) v(clk_ptat)

* run both supply ends at 27 C
option temp=27
alter vsupply dc=1.08
alter @ven[pulse] = [ 0 1.08 0.5u 1n 1n 1 2 ]
tran 2n 9u
wrdata supply_low.txt v(en) v(clk_ref) v(clk_ptat)
alter vsupply dc=1.32
alter @ven[pulse] = [ 0 1.32 0.5u 1n 1n 1 2 ]
tran 2n 9u
wrdata supply_high.txt v(en) v(clk_ref) v(clk_ptat)
.endc
.end
