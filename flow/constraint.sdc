set period 31.25
set input_max [expr {0.2 * $period}]
set output_max [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ports
set inputs [get_ports {tx_on trim_we trim_wdata[*] mode_we mode_wdata}]
set outputs [get_ports {trim[*] en ready lp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $inputs [get_ports rst_n]]
set_load 0.01 [all_outputs]

set_input_delay -max $input_max -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max $output_max -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs

# rst_n is asynchronous and only clears the two synchronizer flops, which retime
# its release. Its path keeps a bound of half a period and has no hold check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
