current_design ormex_ctrl

set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.25 [get_clocks sclk]

set_input_delay $io_delay -clock sclk [get_ports {sdi load rst_n}]
set_output_delay $io_delay -clock sclk [get_ports {sdo g[*] p[*] inj_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {sdi load rst_n}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
