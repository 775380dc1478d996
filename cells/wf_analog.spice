* wf_analog converter analog top

.include wf_ladder.spice
.include wf_clkbuf.spice
.include wf_slices.spice

.subckt wf_analog VDD VSS VIN VREFP VREFN CLK CAL_EN TRIM_S1 TRIM_S2 TRIM_S3 TRIM_S4
+ TRIM_S5 TRIM_S6 TRIM_S7 TRIM_M1_3 TRIM_M1_2 TRIM_M1_1 TRIM_M1_0 TRIM_M2_3 TRIM_M2_2
+ TRIM_M2_1 TRIM_M2_0 TRIM_M3_3 TRIM_M3_2 TRIM_M3_1 TRIM_M3_0 TRIM_M4_3 TRIM_M4_2
+ TRIM_M4_1 TRIM_M4_0 TRIM_M5_3 TRIM_M5_2 TRIM_M5_1 TRIM_M5_0 TRIM_M6_3 TRIM_M6_2
+ TRIM_M6_1 TRIM_M6_0 TRIM_M7_3 TRIM_M7_2 TRIM_M7_1 TRIM_M7_0 OUT1 OUT2 OUT3 OUT4 OUT5
+ OUT6 OUT7

* Ladder
xladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS wf_ladder

* Clock buffer
xclk VDD VSS CLK CLKC wf_clkbuf

* Slices
* Each tap's slice is its own drawn cell, with the unit, reservoir and kick
* canceller width of that tap. The values and their reasons are in the tap
* table of wf_slices.py, which writes the cells.
xs1 VDD VSS VIN TAP1 CLKC CAL_EN TRIM_S1 TRIM_M1_3 TRIM_M1_2 TRIM_M1_1 TRIM_M1_0 OUT1 wf_slice1
xs2 VDD VSS VIN TAP2 CLKC CAL_EN TRIM_S2 TRIM_M2_3 TRIM_M2_2 TRIM_M2_1 TRIM_M2_0 OUT2 wf_slice2
xs3 VDD VSS VIN TAP3 CLKC CAL_EN TRIM_S3 TRIM_M3_3 TRIM_M3_2 TRIM_M3_1 TRIM_M3_0 OUT3 wf_slice3
xs4 VDD VSS VIN TAP4 CLKC CAL_EN TRIM_S4 TRIM_M4_3 TRIM_M4_2 TRIM_M4_1 TRIM_M4_0 OUT4 wf_slice4
xs5 VDD VSS VIN TAP5 CLKC CAL_EN TRIM_S5 TRIM_M5_3 TRIM_M5_2 TRIM_M5_1 TRIM_M5_0 OUT5 wf_slice5
xs6 VDD VSS VIN TAP6 CLKC CAL_EN TRIM_S6 TRIM_M6_3 TRIM_M6_2 TRIM_M6_1 TRIM_M6_0 OUT6 wf_slice6
xs7 VDD VSS VIN TAP7 CLKC CAL_EN TRIM_S7 TRIM_M7_3 TRIM_M7_2 TRIM_M7_1 TRIM_M7_0 OUT7 wf_slice7

* Wire loads
* VIN and CLKC each run about 250 um of met3 past the seven slices, at about
* 0.2 fF/um with fringe and neighbours.
cwvin VIN VSS 50f
cwclk CLKC VSS 50f

.ends wf_analog
