* Converter with controller, bench supplies and clocks

.include ../cells/wf_analog.spice
.include wf_ctrl_io.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* References from the bench, each through 1 ohm of wiring
Vrefp_source vrefp_source 0 1.3
Rrefp vrefp_source vrefp 1
Vrefn_source vrefn_source 0 0.5
Rrefn vrefn_source vrefn 1

* Clock through 50 ohm, first rising edge at 50 ps
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_source clk 50

* Reset released between clock edges
Vrst rst_source 0 pwl(0 0 21.2n 0 21.3n {vdd})
Rrst rst_source rst_n 50

* Converter and controller
xadc vdd 0 vin vrefp vrefn clk cal_en
+ trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6 trim_s7
+ trim_m1_3 trim_m1_2 trim_m1_1 trim_m1_0 trim_m2_3 trim_m2_2 trim_m2_1 trim_m2_0
+ trim_m3_3 trim_m3_2 trim_m3_1 trim_m3_0 trim_m4_3 trim_m4_2 trim_m4_1 trim_m4_0
+ trim_m5_3 trim_m5_2 trim_m5_1 trim_m5_0 trim_m6_3 trim_m6_2 trim_m6_1 trim_m6_0
+ trim_m7_3 trim_m7_2 trim_m7_1 trim_m7_0
+ out1 out2 out3 out4 out5 out6 out7 wf_analog

xctrl vddd 0 clk rst_n out1 out2 out3 out4 out5 out6 out7
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 done cal_en
+ trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6 trim_s7
+ trim_m1_3 trim_m1_2 trim_m1_1 trim_m1_0 trim_m2_3 trim_m2_2 trim_m2_1 trim_m2_0
+ trim_m3_3 trim_m3_2 trim_m3_1 trim_m3_0 trim_m4_3 trim_m4_2 trim_m4_1 trim_m4_0
+ trim_m5_3 trim_m5_2 trim_m5_1 trim_m5_0 trim_m6_3 trim_m6_2 trim_m6_1 trim_m6_0
+ trim_m7_3 trim_m7_2 trim_m7_1 trim_m7_0 wf_ctrl_io
