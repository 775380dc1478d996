* wispflash ramp: calibration from reset, then 160 samples across the input range

.include converter.spice

* Input ramp through 50 ohm
* It holds 0.5025 V until the first sample edge at 380.05 ns, then rises 5 mV a period,
* so sample n is 0.5025 V + n x 5 mV and no sample lands on a tap.
Vin vin_source 0 pwl(0 0.5025 380.05n 0.5025 {380.05n + 161 * 5n} {0.5025 + 161 * 0.005})
Rin vin_source vin 50

.control
save v(clk) v(rst_n) v(done) v(vin) v(vdd) i(vdd) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(trim_s1) v(trim_s2) v(trim_s3) v(trim_s4) v(trim_s5) v(trim_s6) v(trim_s7)
+ v(trim_m1_3) v(trim_m1_2) v(trim_m1_1) v(trim_m1_0) v(trim_m2_3) v(trim_m2_2) v(trim_m2_1) v(trim_m2_0)
+ v(trim_m3_3) v(trim_m3_2) v(trim_m3_1) v(trim_m3_0) v(trim_m4_3) v(trim_m4_2) v(trim_m4_1) v(trim_m4_0)
+ v(trim_m5_3) v(trim_m5_2) v(trim_m5_1) v(trim_m5_0) v(trim_m6_3) v(trim_m6_2) v(trim_m6_1) v(trim_m6_0)
+ v(trim_m7_3) v(trim_m7_2) v(trim_m7_1) v(trim_m7_0)
tran 200p 1188n

* Write the record for the measurement script
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(rst_n) v(done) v(vin) v(vdd) i(vdd) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(trim_s1) v(trim_s2) v(trim_s3) v(trim_s4) v(trim_s5) v(trim_s6) v(trim_s7)
+ v(trim_m1_3) v(trim_m1_2) v(trim_m1_1) v(trim_m1_0) v(trim_m2_3) v(trim_m2_2) v(trim_m2_1) v(trim_m2_0)
+ v(trim_m3_3) v(trim_m3_2) v(trim_m3_1) v(trim_m3_0) v(trim_m4_3) v(trim_m4_2) v(trim_m4_1) v(trim_m4_0)
+ v(trim_m5_3) v(trim_m5_2) v(trim_m5_1) v(trim_m5_0) v(trim_m6_3) v(trim_m6_2) v(trim_m6_1) v(trim_m6_0)
+ v(trim_m7_3) v(trim_m7_2) v(trim_m7_1) v(trim_m7_0)
let ramp_start = 380e-9
echo "ramp_start $&ramp_start" > ramp.par
.endc
.end
