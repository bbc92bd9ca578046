# dahwell_ctrl at 200 MHz, timed at the slow and fast corners with propagated clocks
set period 5.0

# slow corner's logic_ns: every core control must settle within it of the clk pin's edge
set logic_ns 1.4

create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]

# clock and inputs come through kit inverters, as in the macro benches
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host side: inputs change at the falling edge and are held 0.3 ns past the taking edge
set inputs [list [get_ports req] [get_ports we] [get_ports {addr[*]}] [get_ports {wdata[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [concat $inputs [get_ports rst_n]]
set_input_delay -clock clk -max [expr {$period / 2.0}] $inputs
set_input_delay -clock clk -min 0.3 $inputs

# Reset is asserted at any time but released only at a falling edge, so recovery and removal
# are both timed from there.
set_input_delay -clock clk [expr {$period / 2.0}] [get_ports rst_n]

# core side: each control feeds a kit buffer (buf_4 or buf_8)
set controls [list [get_ports {wwl_sel[*]}] [get_ports {rwl_sel[*]}] [get_ports {wdata_q[*]}] \
    [get_ports bdc_en] [get_ports ws] [get_ports pre] [get_ports rs_en] [get_ports sae_en] [get_ports sae_clr]]
set_load 0.005 $controls
set_output_delay -clock clk -max [expr {$period - $logic_ns}] $controls
set_output_delay -clock clk -min 0.0 $controls

# ready goes back to the host, which takes it at the next edge
set_load 0.005 [get_ports ready]
set_output_delay -clock clk -max [expr {$period / 2.0}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]
