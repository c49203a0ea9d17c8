# Decimator constraints

set period 500
create_clock -name clk -period $period [get_ports clk]

# DOUT of the modulator changes after the falling edge of CLK plus the
# comparator delay, so it settles by 0.6 of the period
set_input_delay -max [expr {0.6 * $period}] -clock clk [get_ports {din reset}]
set_input_delay -min 0 -clock clk [get_ports {din reset}]
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports {dout* valid}]
set_output_delay -min 0 -clock clk [get_ports {dout* valid}]

# port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {din reset}]
set_load 0.01 [get_ports {dout* valid}]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
