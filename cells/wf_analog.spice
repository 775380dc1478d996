* wf_analog converter analog top

.include wf_ladder.spice
.include wf_clkbuf.spice
.include wf_slice.spice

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
* Per tap, the unit sets a trim step near 2.8 mV at tt, the reservoir keeps the
* charge that VS can take before the pair cuts off about equal at every tap, and
* taps 5 to 7, where the reservoir reaches its 0.227 floor, add a DP/DN load.
* These values keep every tap's threshold monotonic in the code at all four
* corners, with steps of 1.29 mV to 5.74 mV (scratch threshold searches).
xs1 VDD VSS VIN TAP1 CLKC CAL_EN TRIM_S1 TRIM_M1_3 TRIM_M1_2 TRIM_M1_1 TRIM_M1_0 OUT1 wf_slice unit=0.6 load=0 reservoir=1.5
xs2 VDD VSS VIN TAP2 CLKC CAL_EN TRIM_S2 TRIM_M2_3 TRIM_M2_2 TRIM_M2_1 TRIM_M2_0 OUT2 wf_slice unit=0.6 load=0 reservoir=0.9
xs3 VDD VSS VIN TAP3 CLKC CAL_EN TRIM_S3 TRIM_M3_3 TRIM_M3_2 TRIM_M3_1 TRIM_M3_0 OUT3 wf_slice unit=0.55 load=0 reservoir=0.65
xs4 VDD VSS VIN TAP4 CLKC CAL_EN TRIM_S4 TRIM_M4_3 TRIM_M4_2 TRIM_M4_1 TRIM_M4_0 OUT4 wf_slice unit=0.5 load=0 reservoir=0.48
xs5 VDD VSS VIN TAP5 CLKC CAL_EN TRIM_S5 TRIM_M5_3 TRIM_M5_2 TRIM_M5_1 TRIM_M5_0 OUT5 wf_slice unit=0.5 load=3 reservoir=0.38
xs6 VDD VSS VIN TAP6 CLKC CAL_EN TRIM_S6 TRIM_M6_3 TRIM_M6_2 TRIM_M6_1 TRIM_M6_0 OUT6 wf_slice unit=0.5 load=3 reservoir=0.29
xs7 VDD VSS VIN TAP7 CLKC CAL_EN TRIM_S7 TRIM_M7_3 TRIM_M7_2 TRIM_M7_1 TRIM_M7_0 OUT7 wf_slice unit=0.5 load=7 reservoir=0.24

* Wire loads
* VIN and CLKC each run about 250 um of met3 past the seven slices, at about
* 0.2 fF/um with fringe and neighbours.
cwvin VIN VSS 50f
cwclk CLKC VSS 50f

.ends wf_analog
