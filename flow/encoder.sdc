# CLOCK
create_clock -name dclk -period 4.0 [get_ports dclk]

# THERM
# THERM is valid at the DCLK edge. The slices decide within about 2 ns of the edge before it at the
# slow corner, so half the period is given to them and half to the encoder. THERM may change right
# after the edge, so the earliest arrival is 0.
set_input_delay -max 2.0 -clock dclk [get_ports {therm[*]}]
set_input_delay -min 0.0 -clock dclk [get_ports {therm[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {therm[*]}]

# CODE
# 30 % of the period for the logic that takes CODE on the next DCLK edge
set_output_delay -max 1.2 -clock dclk [get_ports {code[*]}]
set_output_delay -min 0.0 -clock dclk [get_ports {code[*]}]
set_load 0.01 [get_ports {code[*]}]  ;# 10 fF

# RESET
# rst_n is asynchronous and is not timed. The register has no feedback, so a release near a DCLK edge
# can upset at most the first code after reset.
set_false_path -from [get_ports rst_n]
