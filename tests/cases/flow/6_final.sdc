###############################################################################
# Created by write_sdc
###############################################################################
current_design kirtrim_reg
create_clock -name SCK -period 25.0000 [get_ports {SCK}]
set_propagated_clock [get_clocks {SCK}]
set_input_delay 10.0000 -clock [get_clocks {SCK}] -max -add_delay [get_ports {SDI}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
