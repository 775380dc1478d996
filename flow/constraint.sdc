# wf_ctrl constraints

# Slice clock-to-output, latest: an output latch still sets until 0.5 ns after CLK falls (model bench, ff_cold, taps 2 to 4 near 2 mV)
set cmp_delay_max 3.0
# Slice clock-to-output, earliest: 0.47 ns at 300 mV overdrive at ff_cold (model bench, schematic slices)
set cmp_delay_min 0.45

# Clock at 200 MHz
create_clock -name clk -period 5.0 [get_ports clk]

# Propagate the clock once the tree exists
# The flow sources this file again after clock tree synthesis, with
# ::clock_tree_built set, so that timing repair sees the real tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive the clock pin
# The macro's CLK pin comes from the chip's clock tree, so a clkbuf_8 drives it.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
# The same pin feeds wf_clkbuf, whose input gates (21 um) take about 25 fF, and its wire.
set_load 0.027 [get_ports clk]

# Drive and load the other ports
# The reset and each slice output reach the controller through one kit
# buffer, and every output drives a kit buf_2 (1.7 fF) with about 3 fF of
# wire in the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {rst_n cmp[*]}]
set_load 0.005 [all_outputs]

# Time the slice decisions
# The slice latch changes once a cycle, after the rising edge at the clock
# pin, and therm captures it at the next rising edge.
set_input_delay -max $cmp_delay_max -clock clk [get_ports {cmp[*]}]
set_input_delay -min $cmp_delay_min -clock clk [get_ports {cmp[*]}]

# Leave rst_n untimed up to the synchroniser
# rst_n only clears the two synchroniser stages, whose release is retimed
# to the clock, so neither edge of the port has a timing relation to clk.
set_false_path -from [get_ports rst_n]

# Time therm at the DSP
# The DSP outside the macro captures therm at the next rising edge.
set_output_delay -max 2.5 -clock clk [get_ports {therm[*]}]
set_output_delay -min 0.0 -clock clk [get_ports {therm[*]}]

# Time trim and cal_en at the slices
# A trim line must settle before the slices evaluate at CLKC, which lags the
# CLK pin by 0.136 ns at ss_cold. It passes a kit buf_2 in the macro (about 0.42 ns
# at ss into 25 fF of line) and the slice's decode inverters (about 0.2 ns),
# which comes to 0.484 ns, rounded up.
set_output_delay -max 0.5 -clock clk [get_ports {cal_en trim_s[*] trim_m[*]}]
# The rising edge sets no hold requirement, because trim and cal_en change only after the falling edge.
set_output_delay -min 0.0 -clock clk [get_ports {cal_en trim_s[*] trim_m[*]}]

# Bound done for a synchronising reader
# done is launched on the falling edge and rises once, with no fixed relation
# to the chip's own sampling edges, so the chip must read it through a
# two-stage synchroniser on CLK and no output delay is given. A bound of one
# period lets the synchroniser show it by the third rising edge after launch.
set_max_delay 5.0 -to [get_ports done]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
