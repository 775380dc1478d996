* Converter with mismatch, driven from each tap's own mean by a decision schedule
* The schedule's stimulus and its .tran line come from the deck that includes this file.

.include converter.spice

* Tap followers
* Each tap is sensed without load and low-pass filtered over 50 ns, so the input follows the
* tap's own mean voltage, mismatch and ladder error included, but not its kickback ripple.
Esense1 sense1 0 xadc.tap1 0 1
Esense2 sense2 0 xadc.tap2 0 1
Esense3 sense3 0 xadc.tap3 0 1
Esense4 sense4 0 xadc.tap4 0 1
Esense5 sense5 0 xadc.tap5 0 1
Esense6 sense6 0 xadc.tap6 0 1
Esense7 sense7 0 xadc.tap7 0 1
Rfilter1 sense1 mean1 10k
Rfilter2 sense2 mean2 10k
Rfilter3 sense3 mean3 10k
Rfilter4 sense4 mean4 10k
Rfilter5 sense5 mean5 10k
Rfilter6 sense6 mean6 10k
Rfilter7 sense7 mean7 10k
Cfilter1 mean1 0 5p
Cfilter2 mean2 0 5p
Cfilter3 mean3 0 5p
Cfilter4 mean4 0 5p
Cfilter5 mean5 0 5p
Cfilter6 mean6 0 5p
Cfilter7 mean7 0 5p

* Input: the selected tap's mean plus the offset, through 50 ohm
Bvin vin_source 0 V = v(select1)*v(mean1) + v(select2)*v(mean2) + v(select3)*v(mean3)
+ + v(select4)*v(mean4) + v(select5)*v(mean5) + v(select6)*v(mean6) + v(select7)*v(mean7) + v(offset)
Rin vin_source vin 50

.control
save v(clk) v(rst_n) v(done) v(vin)
+ v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(trim_s1) v(trim_s2) v(trim_s3) v(trim_s4) v(trim_s5) v(trim_s6) v(trim_s7)
+ v(trim_m1_3) v(trim_m1_2) v(trim_m1_1) v(trim_m1_0) v(trim_m2_3) v(trim_m2_2) v(trim_m2_1) v(trim_m2_0)
+ v(trim_m3_3) v(trim_m3_2) v(trim_m3_1) v(trim_m3_0) v(trim_m4_3) v(trim_m4_2) v(trim_m4_1) v(trim_m4_0)
+ v(trim_m5_3) v(trim_m5_2) v(trim_m5_1) v(trim_m5_0) v(trim_m6_3) v(trim_m6_2) v(trim_m6_1) v(trim_m6_0)
+ v(trim_m7_3) v(trim_m7_2) v(trim_m7_1) v(trim_m7_0)
run

* Write the record for the measurement script
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(clk) v(rst_n) v(done) v(vin)
+ v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
+ v(trim_s1) v(trim_s2) v(trim_s3) v(trim_s4) v(trim_s5) v(trim_s6) v(trim_s7)
+ v(trim_m1_3) v(trim_m1_2) v(trim_m1_1) v(trim_m1_0) v(trim_m2_3) v(trim_m2_2) v(trim_m2_1) v(trim_m2_0)
+ v(trim_m3_3) v(trim_m3_2) v(trim_m3_1) v(trim_m3_0) v(trim_m4_3) v(trim_m4_2) v(trim_m4_1) v(trim_m4_0)
+ v(trim_m5_3) v(trim_m5_2) v(trim_m5_1) v(trim_m5_0) v(trim_m6_3) v(trim_m6_2) v(trim_m6_1) v(trim_m6_0)
+ v(trim_m7_3) v(trim_m7_2) v(trim_m7_1) v(trim_m7_0)
.endc
