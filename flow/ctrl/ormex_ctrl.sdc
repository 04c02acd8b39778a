current_design ormex_ctrl

set period 20.0

create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.25 [get_clocks sclk]

# the controller changes its pins on the falling edge, a chained part's sdo just after the rising edge
set_input_delay [expr {0.5 * $period}] -clock sclk [get_ports {sdi load rst_n}]
set_input_delay -min 0.2 -clock sclk [get_ports sdi]
set_output_delay [expr {0.2 * $period}] -clock sclk [get_ports {sdo g[*] p[*] inj_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {sdi load rst_n}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
