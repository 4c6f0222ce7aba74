Deck that includes the project's SPICE levels
.include spice/current_core.spice
.include "spice/dahrin_analog.spice"
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply vdd 0 {vdd}
.end
