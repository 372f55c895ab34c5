# andeye logic constraints
source /opt/signoff/sdc.tcl

# clock
create_clock -name ck250 -period 4.0 [get_ports clk]

# A phase step of the rotator moves the ck250 edge by up to 24.2 ps (ss), so any cycle can be
# one step short or long.
set_clock_uncertainty 0.025 [get_clocks ck250]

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
set codes [get_ports {th_code[*] dly_* burst word_valid}]
set words [get_ports {word[*]}]

# Count the bus and output port delays from the registers' mean clock arrival, which is the
# clock itself before the tree is built. Every such port gets a quarter of the period.
set outside [at_mean_arrival ck250]
set_input_delay {*}$outside -max 1.0 $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs
set_output_delay {*}$outside -max 1.0 [concat $read_data $codes $words]
set_output_delay {*}$outside -min 0.0 [concat $read_data $codes $words]

# The demultiplexers hold the slicer bits stable from 1 ns before to 1 ns after each ck250 edge
# at the clk pin, so the bits change between 1 and 3 ns after an edge. Time them from the clock
# pin and not from the mean arrival, so that the tree's insertion comes off that window at each
# corner.
set_input_delay -clock ck250 -max 3.0 $slicer_bits
set_input_delay -clock ck250 -min 1.0 $slicer_bits

# The word register loads on every second edge and holds for two cycles, and the 125 MHz
# consumer takes it at the end of that pair, so its paths to the word pins get two cycles.
# The bank order's path into the decode stays single-cycle.
set word_registers [get_cells -hierarchical {*words.pair*}]
set_multicycle_path 2 -setup -from $word_registers -to $words
set_multicycle_path 1 -hold -from $word_registers -to $words

# The host holds bus_addr over two rising edges (doc/logic.md), so the read address register
# holds it for two cycles and its paths into the read data register get two. The registers
# that the read selects reach the read data register in one cycle.
set read_address {}
foreach cell [all_registers -cells] {
  if {[string match {*registers.read_address*} [get_full_name $cell]]} { lappend read_address $cell }
}
if {[llength $read_address] != 8} {
  error "constraint.sdc: [llength $read_address] read address registers found, 8 expected"
}
set_multicycle_path 2 -setup -from $read_address
set_multicycle_path 1 -hold -from $read_address
