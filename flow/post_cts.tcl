# Timing repair after the clock tree

# Read the constraints again on the built tree
set ::clock_tree_built 1
source $::env(WF_CTRL_SDC)

# Drive the leaves from the clock gate
# TritonCTS puts a root buffer behind the gate. The dlclkp_4 drives the few
# leaf buffers nearly as fast, so without the root the paths from the
# calibration registers to the slices gain about 0.1 ns at ss. Stop if the
# root is missing, because remove_buffers given no instance works on the
# whole design.
set root [get_cells -quiet clkbuf_0_gated_clk]
if {[llength $root] != 1} {
  error "no root buffer clkbuf_0_gated_clk on the gated clock"
}
remove_buffers $root

# Move the vote logic off the trim_s lines
# Each trim_s register also feeds the vote compare, whose load slowed it by
# 0.25 ns at ss. Behind a buffer those loads sit on full-cycle paths. The
# names are given because insert_buffer crashes while making its own.
foreach port [get_ports {trim_s[*]}] {
  set name [get_full_name $port]
  set net [get_nets $name]
  set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
  if {[llength $loads] == 0} continue
  regsub -all {[][]} $name _ base
  insert_buffer -buffer_cell sky130_fd_sc_hd__buf_2 -net $net -load_pins $loads \
    -buffer_name split_$base -net_name split_${base}net
}

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
