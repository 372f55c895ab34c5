# andeye logic constraints
source /opt/signoff/sdc.tcl

# clock
create_clock -name ck250 -period 4.0 [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set slicer_bits [get_ports {q[*]}]
set bus_inputs [get_ports {rst_n por_n bus_wr bus_addr[*] bus_wdata[*]}]
set read_data [get_ports {bus_rdata[*]}]
set codes [get_ports {th_code[*] dly_gray[*] burst word_valid}]
set words [get_ports {word[*]}]

# Count port delays from the registers' mean clock arrival, which is the clock itself before
# the tree is built. The slicer bits leave the demux4's retiming flop (166 ps clock to output at
# ss), so they get half a nanosecond. Every other port gets a quarter of the period.
set outside [at_mean_arrival ck250]
set_input_delay {*}$outside -max 0.5 $slicer_bits
set_input_delay {*}$outside -min 0.1 $slicer_bits
set_input_delay {*}$outside -max 1.0 $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs
set_output_delay {*}$outside -max 1.0 [concat $read_data $codes $words]
set_output_delay {*}$outside -min 0.0 [concat $read_data $codes $words]

# The word register loads on every second edge and holds for two cycles, and the 125 MHz
# consumer takes it at the end of that pair, so its paths to the word pins get two cycles.
# The bank order's path into the decode stays single-cycle.
set word_registers [get_cells -hierarchical {*words.pair*}]
set_multicycle_path 2 -setup -from $word_registers -to $words
set_multicycle_path 1 -hold -from $word_registers -to $words

# A read takes two cycles: the host holds bus_addr over two rising edges and takes bus_rdata at
# the second (doc/logic.md), so every path into the read data gets two cycles.
set_multicycle_path 2 -setup -to $read_data
set_multicycle_path 1 -hold -to $read_data
