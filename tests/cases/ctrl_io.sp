wf_ctrl_io with behavioural slices
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/wf_ctrl_io.spice
.param vdd=1.8

* Supply, clock and reset
Vddd vddd 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 21.2n 0 21.3n {vdd})
Rrst rst_source rst_n 50

* Slice offsets in trim steps
.param offset1=1.3 offset2=-2.2 offset3=4.7 offset4=-8.1 offset5=10.4 offset6=-5.6 offset7=15.2

* Behavioural slice
* Its input sits on the tap, so it decides high when the trimmed threshold is
* below zero. The half unit joins once CAL_EN is low.
.subckt slice clk_digital trim_s m3 m2 m1 m0 cal_en out offset=0
bthreshold threshold 0 v = {offset} + (v(trim_s) > vdd / 2 ? 1 : -1) * (8 * (v(m3) > vdd / 2)
+ + 4 * (v(m2) > vdd / 2) + 2 * (v(m1) > vdd / 2) + (v(m0) > vdd / 2) + (v(cal_en) > vdd / 2 ? 0 : 0.5))
bdecision decision 0 v = v(threshold) < 0 ? vdd : 0
asense [decision] [decision_digital] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alatch decision_digital clk_digital null null q q_bar latch
.model latch d_dff clk_delay=300p set_delay=100p reset_delay=100p
adrive [q] [out] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends

aclock [clk] [clk_digital] clock_sense
.model clock_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
xs1 clk_digital trim_s1 trim_m1_3 trim_m1_2 trim_m1_1 trim_m1_0 cal_en out1 slice offset={offset1}
xs2 clk_digital trim_s2 trim_m2_3 trim_m2_2 trim_m2_1 trim_m2_0 cal_en out2 slice offset={offset2}
xs3 clk_digital trim_s3 trim_m3_3 trim_m3_2 trim_m3_1 trim_m3_0 cal_en out3 slice offset={offset3}
xs4 clk_digital trim_s4 trim_m4_3 trim_m4_2 trim_m4_1 trim_m4_0 cal_en out4 slice offset={offset4}
xs5 clk_digital trim_s5 trim_m5_3 trim_m5_2 trim_m5_1 trim_m5_0 cal_en out5 slice offset={offset5}
xs6 clk_digital trim_s6 trim_m6_3 trim_m6_2 trim_m6_1 trim_m6_0 cal_en out6 slice offset={offset6}
xs7 clk_digital trim_s7 trim_m7_3 trim_m7_2 trim_m7_1 trim_m7_0 cal_en out7 slice offset={offset7}

* Controller
xctrl vddd 0 clk rst_n out1 out2 out3 out4 out5 out6 out7
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 done cal_en
+ trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6 trim_s7
+ trim_m1_3 trim_m1_2 trim_m1_1 trim_m1_0 trim_m2_3 trim_m2_2 trim_m2_1 trim_m2_0
+ trim_m3_3 trim_m3_2 trim_m3_1 trim_m3_0 trim_m4_3 trim_m4_2 trim_m4_1 trim_m4_0
+ trim_m5_3 trim_m5_2 trim_m5_1 trim_m5_0 trim_m6_3 trim_m6_2 trim_m6_1 trim_m6_0
+ trim_m7_3 trim_m7_2 trim_m7_1 trim_m7_0 wf_ctrl_io

.control
set num_threads=1
save v(done) v(cal_en) v(trim_s1) v(trim_s2) v(trim_s3) v(trim_s4) v(trim_s5) v(trim_s6) v(trim_s7)
+ v(trim_m1_3) v(trim_m1_2) v(trim_m1_1) v(trim_m1_0) v(trim_m2_3) v(trim_m2_2) v(trim_m2_1) v(trim_m2_0) v(trim_m3_3) v(trim_m3_2) v(trim_m3_1) v(trim_m3_0) v(trim_m4_3) v(trim_m4_2) v(trim_m4_1) v(trim_m4_0) v(trim_m5_3) v(trim_m5_2) v(trim_m5_1) v(trim_m5_0) v(trim_m6_3) v(trim_m6_2) v(trim_m6_1) v(trim_m6_0) v(trim_m7_3) v(trim_m7_2) v(trim_m7_1) v(trim_m7_0)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
tran 20p 360n

* Count cycles from the release at 21.25 ns
meas tran done_time when v(done)=0.9 rise=1
if done_time > 0
  let cal_cycles = ceil((done_time - 21.25n) / 5n)
  echo "cal_cycles = $&cal_cycles"
end

* Read the lines at the end
let last = length(time) - 1
let level = 0.9
let done_level = v(done)[last] gt level
let cal_en_level = v(cal_en)[last] gt level
echo "done_level = $&done_level"
echo "cal_en_level = $&cal_en_level"
let sign1 = v(trim_s1)[last] gt level
let magnitude1 = 8 * (v(trim_m1_3)[last] gt level) + 4 * (v(trim_m1_2)[last] gt level)
+ + 2 * (v(trim_m1_1)[last] gt level) + (v(trim_m1_0)[last] gt level)
let therm_level1 = v(therm1)[last] gt level
echo "slice1 = $&sign1 $&magnitude1 $&therm_level1"
let sign2 = v(trim_s2)[last] gt level
let magnitude2 = 8 * (v(trim_m2_3)[last] gt level) + 4 * (v(trim_m2_2)[last] gt level)
+ + 2 * (v(trim_m2_1)[last] gt level) + (v(trim_m2_0)[last] gt level)
let therm_level2 = v(therm2)[last] gt level
echo "slice2 = $&sign2 $&magnitude2 $&therm_level2"
let sign3 = v(trim_s3)[last] gt level
let magnitude3 = 8 * (v(trim_m3_3)[last] gt level) + 4 * (v(trim_m3_2)[last] gt level)
+ + 2 * (v(trim_m3_1)[last] gt level) + (v(trim_m3_0)[last] gt level)
let therm_level3 = v(therm3)[last] gt level
echo "slice3 = $&sign3 $&magnitude3 $&therm_level3"
let sign4 = v(trim_s4)[last] gt level
let magnitude4 = 8 * (v(trim_m4_3)[last] gt level) + 4 * (v(trim_m4_2)[last] gt level)
+ + 2 * (v(trim_m4_1)[last] gt level) + (v(trim_m4_0)[last] gt level)
let therm_level4 = v(therm4)[last] gt level
echo "slice4 = $&sign4 $&magnitude4 $&therm_level4"
let sign5 = v(trim_s5)[last] gt level
let magnitude5 = 8 * (v(trim_m5_3)[last] gt level) + 4 * (v(trim_m5_2)[last] gt level)
+ + 2 * (v(trim_m5_1)[last] gt level) + (v(trim_m5_0)[last] gt level)
let therm_level5 = v(therm5)[last] gt level
echo "slice5 = $&sign5 $&magnitude5 $&therm_level5"
let sign6 = v(trim_s6)[last] gt level
let magnitude6 = 8 * (v(trim_m6_3)[last] gt level) + 4 * (v(trim_m6_2)[last] gt level)
+ + 2 * (v(trim_m6_1)[last] gt level) + (v(trim_m6_0)[last] gt level)
let therm_level6 = v(therm6)[last] gt level
echo "slice6 = $&sign6 $&magnitude6 $&therm_level6"
let sign7 = v(trim_s7)[last] gt level
let magnitude7 = 8 * (v(trim_m7_3)[last] gt level) + 4 * (v(trim_m7_2)[last] gt level)
+ + 2 * (v(trim_m7_1)[last] gt level) + (v(trim_m7_0)[last] gt level)
let therm_level7 = v(therm7)[last] gt level
echo "slice7 = $&sign7 $&magnitude7 $&therm_level7"
.endc
.end
