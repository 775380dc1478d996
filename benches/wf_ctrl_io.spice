* Calibration controller interface for the transistor benches

.subckt wf_ctrl_io VDDD VSS CLK RST_N OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 DONE CAL_EN
+ TRIM_S1 TRIM_S2 TRIM_S3 TRIM_S4 TRIM_S5 TRIM_S6 TRIM_S7
+ TRIM_M1_3 TRIM_M1_2 TRIM_M1_1 TRIM_M1_0 TRIM_M2_3 TRIM_M2_2 TRIM_M2_1 TRIM_M2_0
+ TRIM_M3_3 TRIM_M3_2 TRIM_M3_1 TRIM_M3_0 TRIM_M4_3 TRIM_M4_2 TRIM_M4_1 TRIM_M4_0
+ TRIM_M5_3 TRIM_M5_2 TRIM_M5_1 TRIM_M5_0 TRIM_M6_3 TRIM_M6_2 TRIM_M6_1 TRIM_M6_0
+ TRIM_M7_3 TRIM_M7_2 TRIM_M7_1 TRIM_M7_0

* Input cells
* The including deck supplies the kit's standard cells.
xclk CLK VSS VSS VDDD VDDD clk_cell sky130_fd_sc_hd__clkbuf_1
xrst RST_N VSS VSS VDDD VDDD rst_cell sky130_fd_sc_hd__buf_1
xload1 OUT1 VSS VSS VDDD VDDD out1_cell sky130_fd_sc_hd__buf_1
xload2 OUT2 VSS VSS VDDD VDDD out2_cell sky130_fd_sc_hd__buf_1
xload3 OUT3 VSS VSS VDDD VDDD out3_cell sky130_fd_sc_hd__buf_1
xload4 OUT4 VSS VSS VDDD VDDD out4_cell sky130_fd_sc_hd__buf_1
xload5 OUT5 VSS VSS VDDD VDDD out5_cell sky130_fd_sc_hd__buf_1
xload6 OUT6 VSS VSS VDDD VDDD out6_cell sky130_fd_sc_hd__buf_1
xload7 OUT7 VSS VSS VDDD VDDD out7_cell sky130_fd_sc_hd__buf_1

* Sense the cells
* digital_in is {clk, rst_n, cmp[6:0]}, with cmp[k] from OUT(k+1).
asense [clk_cell rst_cell out7_cell out6_cell out5_cell out4_cell out3_cell out2_cell out1_cell]
+ [digital_in_8 digital_in_7 digital_in_6 digital_in_5 digital_in_4 digital_in_3 digital_in_2
+ digital_in_1 digital_in_0] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=20p fall_delay=20p

* Controller
* The cosim build writes this instance, with its node order taken from the
* headers that vlnggen generates.
.include $ROOT/build/cosim/wf_ctrl_cosim/wf_ctrl_cosim.spice

* Drive the outputs
* status is {done, cal_en, therm[6:0], trim_s[6:0]} and magnitude is trim_m[27:0].
adrive [status_15 status_14 status_13 status_12 status_11 status_10 status_9 status_8 status_7
+ status_6 status_5 status_4 status_3 status_2 status_1 status_0
+ magnitude_27 magnitude_26 magnitude_25 magnitude_24 magnitude_23 magnitude_22 magnitude_21
+ magnitude_20 magnitude_19 magnitude_18 magnitude_17 magnitude_16 magnitude_15 magnitude_14
+ magnitude_13 magnitude_12 magnitude_11 magnitude_10 magnitude_9 magnitude_8 magnitude_7
+ magnitude_6 magnitude_5 magnitude_4 magnitude_3 magnitude_2 magnitude_1 magnitude_0]
+ [DONE cal_en_bridge THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1
+ trim_s7_bridge trim_s6_bridge trim_s5_bridge trim_s4_bridge trim_s3_bridge trim_s2_bridge
+ trim_s1_bridge
+ trim_m7_3_bridge trim_m7_2_bridge trim_m7_1_bridge trim_m7_0_bridge
+ trim_m6_3_bridge trim_m6_2_bridge trim_m6_1_bridge trim_m6_0_bridge
+ trim_m5_3_bridge trim_m5_2_bridge trim_m5_1_bridge trim_m5_0_bridge
+ trim_m4_3_bridge trim_m4_2_bridge trim_m4_1_bridge trim_m4_0_bridge
+ trim_m3_3_bridge trim_m3_2_bridge trim_m3_1_bridge trim_m3_0_bridge
+ trim_m2_3_bridge trim_m2_2_bridge trim_m2_1_bridge trim_m2_0_bridge
+ trim_m1_3_bridge trim_m1_2_bridge trim_m1_1_bridge trim_m1_0_bridge] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p

* Output buffers to the slices
xcal_en cal_en_bridge VSS VSS VDDD VDDD CAL_EN sky130_fd_sc_hd__buf_2
xtrim_s1 trim_s1_bridge VSS VSS VDDD VDDD TRIM_S1 sky130_fd_sc_hd__buf_2
xtrim_s2 trim_s2_bridge VSS VSS VDDD VDDD TRIM_S2 sky130_fd_sc_hd__buf_2
xtrim_s3 trim_s3_bridge VSS VSS VDDD VDDD TRIM_S3 sky130_fd_sc_hd__buf_2
xtrim_s4 trim_s4_bridge VSS VSS VDDD VDDD TRIM_S4 sky130_fd_sc_hd__buf_2
xtrim_s5 trim_s5_bridge VSS VSS VDDD VDDD TRIM_S5 sky130_fd_sc_hd__buf_2
xtrim_s6 trim_s6_bridge VSS VSS VDDD VDDD TRIM_S6 sky130_fd_sc_hd__buf_2
xtrim_s7 trim_s7_bridge VSS VSS VDDD VDDD TRIM_S7 sky130_fd_sc_hd__buf_2
xtrim_m1_3 trim_m1_3_bridge VSS VSS VDDD VDDD TRIM_M1_3 sky130_fd_sc_hd__buf_2
xtrim_m1_2 trim_m1_2_bridge VSS VSS VDDD VDDD TRIM_M1_2 sky130_fd_sc_hd__buf_2
xtrim_m1_1 trim_m1_1_bridge VSS VSS VDDD VDDD TRIM_M1_1 sky130_fd_sc_hd__buf_2
xtrim_m1_0 trim_m1_0_bridge VSS VSS VDDD VDDD TRIM_M1_0 sky130_fd_sc_hd__buf_2
xtrim_m2_3 trim_m2_3_bridge VSS VSS VDDD VDDD TRIM_M2_3 sky130_fd_sc_hd__buf_2
xtrim_m2_2 trim_m2_2_bridge VSS VSS VDDD VDDD TRIM_M2_2 sky130_fd_sc_hd__buf_2
xtrim_m2_1 trim_m2_1_bridge VSS VSS VDDD VDDD TRIM_M2_1 sky130_fd_sc_hd__buf_2
xtrim_m2_0 trim_m2_0_bridge VSS VSS VDDD VDDD TRIM_M2_0 sky130_fd_sc_hd__buf_2
xtrim_m3_3 trim_m3_3_bridge VSS VSS VDDD VDDD TRIM_M3_3 sky130_fd_sc_hd__buf_2
xtrim_m3_2 trim_m3_2_bridge VSS VSS VDDD VDDD TRIM_M3_2 sky130_fd_sc_hd__buf_2
xtrim_m3_1 trim_m3_1_bridge VSS VSS VDDD VDDD TRIM_M3_1 sky130_fd_sc_hd__buf_2
xtrim_m3_0 trim_m3_0_bridge VSS VSS VDDD VDDD TRIM_M3_0 sky130_fd_sc_hd__buf_2
xtrim_m4_3 trim_m4_3_bridge VSS VSS VDDD VDDD TRIM_M4_3 sky130_fd_sc_hd__buf_2
xtrim_m4_2 trim_m4_2_bridge VSS VSS VDDD VDDD TRIM_M4_2 sky130_fd_sc_hd__buf_2
xtrim_m4_1 trim_m4_1_bridge VSS VSS VDDD VDDD TRIM_M4_1 sky130_fd_sc_hd__buf_2
xtrim_m4_0 trim_m4_0_bridge VSS VSS VDDD VDDD TRIM_M4_0 sky130_fd_sc_hd__buf_2
xtrim_m5_3 trim_m5_3_bridge VSS VSS VDDD VDDD TRIM_M5_3 sky130_fd_sc_hd__buf_2
xtrim_m5_2 trim_m5_2_bridge VSS VSS VDDD VDDD TRIM_M5_2 sky130_fd_sc_hd__buf_2
xtrim_m5_1 trim_m5_1_bridge VSS VSS VDDD VDDD TRIM_M5_1 sky130_fd_sc_hd__buf_2
xtrim_m5_0 trim_m5_0_bridge VSS VSS VDDD VDDD TRIM_M5_0 sky130_fd_sc_hd__buf_2
xtrim_m6_3 trim_m6_3_bridge VSS VSS VDDD VDDD TRIM_M6_3 sky130_fd_sc_hd__buf_2
xtrim_m6_2 trim_m6_2_bridge VSS VSS VDDD VDDD TRIM_M6_2 sky130_fd_sc_hd__buf_2
xtrim_m6_1 trim_m6_1_bridge VSS VSS VDDD VDDD TRIM_M6_1 sky130_fd_sc_hd__buf_2
xtrim_m6_0 trim_m6_0_bridge VSS VSS VDDD VDDD TRIM_M6_0 sky130_fd_sc_hd__buf_2
xtrim_m7_3 trim_m7_3_bridge VSS VSS VDDD VDDD TRIM_M7_3 sky130_fd_sc_hd__buf_2
xtrim_m7_2 trim_m7_2_bridge VSS VSS VDDD VDDD TRIM_M7_2 sky130_fd_sc_hd__buf_2
xtrim_m7_1 trim_m7_1_bridge VSS VSS VDDD VDDD TRIM_M7_1 sky130_fd_sc_hd__buf_2
xtrim_m7_0 trim_m7_0_bridge VSS VSS VDDD VDDD TRIM_M7_0 sky130_fd_sc_hd__buf_2
.ends
