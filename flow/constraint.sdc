current_design storb_trim_reg

# 10 MHz is the fastest serial clock that the tester program uses, and slower rates only add margin
set period 100.0

create_clock -name CLK -period $period [get_ports CLK]
create_clock -name LATCH -period $period [get_ports LATCH]

# LATCH takes the shift register unsynchronised: the tester keeps its edges 10 ns or more from a CLK rise
set_clock_groups -asynchronous -group {CLK} -group {LATCH}

set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# SDI moves on the falling CLK edge, as SDO does for the next register of a chain
set_input_delay -clock CLK -clock_fall -max 20.0 [get_ports SDI]
set_input_delay -clock CLK -clock_fall -min 0.0 [get_ports SDI]

# RST_N is asynchronous and is released with CLK and LATCH stopped, so it keeps only a bound on its spread
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# SDO is taken on the next register's rising edge
set_output_delay -clock CLK -max 10.0 [get_ports SDO]
set_output_delay -clock CLK -min 0.0 [get_ports SDO]
set_load 0.05 [get_ports SDO]

# TRIM only feeds the level shifters of the trim bits and is static once latched, so it gets a load and no output delay
set_load 0.01 [get_ports {TRIM[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
