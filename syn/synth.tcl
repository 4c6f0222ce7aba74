# Dahrin logic synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output build/logic

# Read the cells and the design
read_liberty -lib $liberty
read_slang --top dahrin_logic \
    rtl/ripple_counter.sv rtl/reference_divider.sv rtl/ptat_counter.sv rtl/conversion_control.sv rtl/dahrin_logic.sv
hierarchy -check -top dahrin_logic

# Synthesise flat
synth -top dahrin_logic -flatten

# Map the flops
# Keep the flops with Q only, so each ripple stage becomes dfrbpq and an
# inverter, which costs less a count than dfrbp with its own QN.
dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_* -dont_use sg13g2_sdf*
abc -liberty $liberty
opt_clean -purge

# Check and report
check -assert
tee -o $output/dahrin_logic.syn.stat stat -liberty $liberty

# Write the netlist
write_verilog -noattr -noexpr $output/dahrin_logic.syn.v
