# Controller power after calibration

# Load the typical corner and the routed design
read_liberty $::env(TYPICAL_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design wf_ctrl

# Constrain it as after the tree
set ::clock_tree_built 1
read_sdc $::env(SDC)

# Read the parasitics after the port loads
# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(RESULTS)/6_final.spef

# Annotate the conversion window
# OpenSTA takes the bits of a vector that Icarus writes without its leading
# zeros from the wrong end. Only the port pins are vectors here, and their
# activity does not enter the total.
read_vcd -scope wf_ctrl_activity_tb/dut $::env(VCD)
report_activity_annotation

# Report the power
report_power -digits 6
