# Routed timing of wf_ctrl

# Load both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# Load the routed design
read_verilog $::env(RESULTS)/6_final.v
link_design wf_ctrl

# Constrain it as after the tree
set ::clock_tree_built 1
read_sdc $::env(SDC)

# Read the parasitics after the port loads
# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(RESULTS)/6_final.spef

# List what is left untimed
check_setup -verbose

# Report the worst slack of each corner
# A corner without a timed path prints no number, which fails the parse.
foreach corner {slow fast} {
  foreach {check way} {setup max hold min} {
    set worst none
    foreach path [find_timing_paths -path_delay $way -scenes $corner -group_path_count 1] {
      set slack [get_property $path slack]
      if {$worst eq "none" || $slack < $worst} {
        set worst $slack
      }
    }
    puts "slack $corner $check $worst"
  }
}

# Show the clock latency of each corner
foreach corner {slow fast} {
  report_clock_latency -scenes $corner -digits 3
}

# Show the worst paths
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3
report_checks -path_delay max -scenes slow -format end -group_path_count 20 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators -scenes slow
