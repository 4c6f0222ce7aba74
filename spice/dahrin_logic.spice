* Dahrin logic through d_cosim

* The d_cosim model line is written by the build beside the library, with the
* library's absolute path, since d_cosim opens a relative path from the run
* folder and signoff runs each deck in a folder of its own.
.include build/logic/dahrin_logic_cosim.model.spice

.subckt dahrin_logic VDD VSS EN CLK_REF CLK_PTAT ANALOG_EN WINDOW DONE
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11

* Buffer the inputs
xin_en en_buffered EN VDD VSS sg13g2_buf_1
xin_ref clk_ref_buffered CLK_REF VDD VSS sg13g2_buf_1
xin_ptat clk_ptat_buffered CLK_PTAT VDD VSS sg13g2_buf_1

* Sample the buffered inputs at half supply
ain [%vd(en_buffered VSS) %vd(clk_ref_buffered VSS) %vd(clk_ptat_buffered VSS)]
+ [d_en d_clk_ref d_clk_ptat] logic_input
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* Run the logic
alogic [d_en d_clk_ref d_clk_ptat]
+ [d_analog_en d_window d_done d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] dahrin_logic_cosim

* Drive the outputs from the supply
* ANALOG_EN and WINDOW enter the analog blocks, so they leave through kit
* buffers. DONE and CODE go to the host's logic, which the bridges stand for.
aout [d_analog_en d_window] [%vd(analog_en_ideal VSS) %vd(window_ideal VSS)] logic_output
adone [d_done d_code11 d_code10 d_code9 d_code8 d_code7 d_code6
+ d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [%vd(DONE VSS) %vd(CODE11 VSS) %vd(CODE10 VSS) %vd(CODE9 VSS) %vd(CODE8 VSS)
+ %vd(CODE7 VSS) %vd(CODE6 VSS) %vd(CODE5 VSS) %vd(CODE4 VSS)
+ %vd(CODE3 VSS) %vd(CODE2 VSS) %vd(CODE1 VSS) %vd(CODE0 VSS)]
+ host_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p

* Give DONE and CODE 1 ns edges
* They load only the host's logic. With 50 ps edges, each PTAT count set
* breakpoints for every toggled bit, and the whole-circuit run spent most of its
* small steps there.
.model host_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1n t_fall=1n

* Buffer the outputs into the analog
* ANALOG_EN and WINDOW get stronger buffers, since they fan out to the ring
* NAND inputs and the enables of the analog blocks.
xout_analog_en ANALOG_EN analog_en_ideal VDD VSS sg13g2_buf_4
xout_window WINDOW window_ideal VDD VSS sg13g2_buf_2

.ends
