current_design trim_reg

# The register is loaded once at test or start-up over a serial port at up to 10 MHz,
# so 100 ns is the period of the fastest host that drives CLK.
set period 100.0
set io_delay [expr {0.2 * $period}]

create_clock -name trim_clk -period $period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks trim_clk]

# SDI, LATCH and RST_N come from the host, SDO goes back to it
set_input_delay $io_delay -clock trim_clk [get_ports {SDI LATCH RST_N}]
set_output_delay $io_delay -clock trim_clk [get_ports SDO]

# TRIM sets the bank statically, so the analog macro gives it only a load
set_output_delay 0 -clock trim_clk [get_ports {TRIM[*]}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
