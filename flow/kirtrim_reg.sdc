# kirtrim_reg timing constraints

# Shift clock, 40 MHz
create_clock -name SCK -period 25.0 [get_ports SCK]
set_clock_uncertainty -setup 0.25 [get_clocks SCK]
set_clock_uncertainty -hold 0.05 [get_clocks SCK]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports SCK]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {SDI LOAD RST_N}]
set_load 0.02 [get_ports SDO]
set_load 0.02 [get_ports {D[*]}]

# SDI comes from the previous channel's SDO or from the configuration block, both launched
# on SCK. The source may take 40 % of the period. In a daisy chain the neighbour's SDO can
# change right after the edge, so the register must hold SDI on its own with no minimum.
set_input_delay -clock SCK -max 10.0 [get_ports SDI]
set_input_delay -clock SCK -min 0.0 [get_ports SDI]

# LOAD is a register output of the configuration block on SCK, budgeted like SDI
set_input_delay -clock SCK -max 10.0 [get_ports LOAD]
set_input_delay -clock SCK -min 0.0 [get_ports LOAD]

# RST_N is asserted asynchronously but released by the chip's reset synchroniser on SCK,
# so its release is timed against SCK by the recovery and removal checks.
set_input_delay -clock SCK -max 10.0 [get_ports RST_N]
set_input_delay -clock SCK -min 0.0 [get_ports RST_N]

# SDO feeds the next channel's SDI, whose budget above allows it 10 ns after the edge
set_output_delay -clock SCK -max 15.0 [get_ports SDO]
set_output_delay -clock SCK -min 0.0 [get_ports SDO]

# D drives the DAC's switch drivers, which sample nothing. The code must settle within
# 10 ns of the load edge, far inside the DAC's settling time, and a zero minimum keeps
# a hold check on the ports.
set_output_delay -clock SCK -max 15.0 [get_ports {D[*]}]
set_output_delay -clock SCK -min 0.0 [get_ports {D[*]}]
