current_design cal_sar

set clock_period 40.0
set io_delay [expr {$clock_period * 0.2}]

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {rst_n en q step}]
set_output_delay $io_delay -clock clk [get_ports {trim[*] done strobe acquire}]
