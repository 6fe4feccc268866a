# ----------------------------------------------------------------------------------------------------------------
# constraint.sdc  Serial trim port of quarail_trim_reg, 10 MHz
# ----------------------------------------------------------------------------------------------------------------

# clocks, 10 MHz serial port
set period 100.0

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# csb clocks the code registers and the frame-start toggle. The port keeps at
# least half a period between a csb edge and the nearest rising clk edge, so
# csb is given the waveform of clk: csb falls where clk would fall before the
# first bit and rises a full period after the last rising edge.
create_clock -name csb -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports csb]

set_clock_uncertainty -setup 1.0 [all_clocks]
set_clock_uncertainty -hold  0.1 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs
# The master changes sdi on the falling clk edge.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports sdi]
set_input_delay -clock clk -clock_fall -min  2.0 [get_ports sdi]

# rst_n is released while the port is idle; its recovery and removal are
# timed against both clocks.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min  2.0 [get_ports rst_n]
set_input_delay -clock csb -max 20.0 -add_delay [get_ports rst_n]
set_input_delay -clock csb -min  2.0 -add_delay [get_ports rst_n]

# outputs
# The master samples sdo on the next rising clk edge.
set_output_delay -clock clk -max 20.0 [get_ports sdo]
set_output_delay -clock clk -min -2.0 [get_ports sdo]

# The trim pins drive MOS gates in the analog channel and settle long before
# a reading; they are held to a tenth of a period after csb rises.
set_output_delay -clock csb -max [expr {0.9 * $period}] [get_ports {trim0[*] trim1[*] step0[*] step1[*]}]
set_output_delay -clock csb -min 0.0 [get_ports {trim0[*] trim1[*] step0[*] step1[*]}]
