Dahrin code slope from 0 to 100 C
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

* run cold end
option temp=0
tran 2n 9u
wrdata slope_t0.txt v(en) v(clk_ref) v(clk_ptat)

* run hot end
option temp=100
tran 2n 9u
wrdata slope_t100.txt v(en) v(clk_ref) v(clk_ptat)
.endc
.end
