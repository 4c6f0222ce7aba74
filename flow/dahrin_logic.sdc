# Dahrin logic constraints

# Clocks
# Over the trim bench's mismatch samples the REF ring runs at most about 35 MHz
# and the PTAT ring at most about 47 MHz, so CLK_REF gets 25 ns and CLK_PTAT
# 12.5 ns, each with margin.
create_clock -name CLK_REF -period 25 [get_ports CLK_REF]
create_clock -name CLK_PTAT -period 12.5 [get_ports CLK_PTAT]

# Ripple stages
# Each stage's Q is its clock pin divided by 2. Every stage after the first is
# clocked through the inverter of the stage before, so it takes edges 2, 4 and
# 6 of its master. Each master is named, because OpenSTA hangs searching for
# one on a stage whose Q feeds back to its own D.
proc ripple_clocks {prefix counter port last} {
  set master $port
  for {set bit 0} {$bit <= $last} {incr bit} {
    set stage "${counter}.g_stage?${bit}?.state*"
    if {$bit == 0} {
      set edges {1 3 5}
    } else {
      set edges {2 4 6}
    }
    create_generated_clock -name ${prefix}_bit${bit} -master_clock $master -edges $edges \
      -source [get_pins $stage/CLK] [get_pins $stage/Q]
    set master ${prefix}_bit${bit}
  }
}
ripple_clocks ref u_reference_divider.u_counter CLK_REF 9
ripple_clocks ptat u_ptat_counter.u_counter CLK_PTAT 10

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# The outputs get no delay. ANALOG_EN and WINDOW enable the rings with no
# clock relation, and CODE and DONE are read with both rings stopped.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Enable
# EN is the only reset. It is released at least 1 us before either ring starts,
# and its assertion is asynchronous, so every path from EN is false.
set_input_delay 0 -clock CLK_REF [get_ports EN]
set_false_path -from [get_ports EN]
