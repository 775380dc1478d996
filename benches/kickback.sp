* wispflash kickback on the ladder taps

.include ../cells/wf_analog.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* Supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* Clock, held low for the first 10 ns so the taps can be read undisturbed
vclk clksource 0 pulse(0 {vdd} 10n 100p 100p 2.4n 5n)
rclk clksource clk 50

* Input, set 5 mV above tap 4 once the operating point is known
vvin vinsource 0 dc 0.905
rvin vinsource vin 50

* Calibration enable, falling after the fourth clocked cycle while the slices reset
vcal calsource 0 pwl(0 {vdd} 27.7n {vdd} 27.8n 0)
xbufcal calsource 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2

* Trim codes, all zero
vtrim trimsource 0 0
xbufs1 trimsource 0 0 vddd vddd trim_s1 sky130_fd_sc_hd__buf_2
xbufs2 trimsource 0 0 vddd vddd trim_s2 sky130_fd_sc_hd__buf_2
xbufs3 trimsource 0 0 vddd vddd trim_s3 sky130_fd_sc_hd__buf_2
xbufs4 trimsource 0 0 vddd vddd trim_s4 sky130_fd_sc_hd__buf_2
xbufs5 trimsource 0 0 vddd vddd trim_s5 sky130_fd_sc_hd__buf_2
xbufs6 trimsource 0 0 vddd vddd trim_s6 sky130_fd_sc_hd__buf_2
xbufs7 trimsource 0 0 vddd vddd trim_s7 sky130_fd_sc_hd__buf_2
xbufm13 trimsource 0 0 vddd vddd trim_m1_3 sky130_fd_sc_hd__buf_2
xbufm12 trimsource 0 0 vddd vddd trim_m1_2 sky130_fd_sc_hd__buf_2
xbufm11 trimsource 0 0 vddd vddd trim_m1_1 sky130_fd_sc_hd__buf_2
xbufm10 trimsource 0 0 vddd vddd trim_m1_0 sky130_fd_sc_hd__buf_2
xbufm23 trimsource 0 0 vddd vddd trim_m2_3 sky130_fd_sc_hd__buf_2
xbufm22 trimsource 0 0 vddd vddd trim_m2_2 sky130_fd_sc_hd__buf_2
xbufm21 trimsource 0 0 vddd vddd trim_m2_1 sky130_fd_sc_hd__buf_2
xbufm20 trimsource 0 0 vddd vddd trim_m2_0 sky130_fd_sc_hd__buf_2
xbufm33 trimsource 0 0 vddd vddd trim_m3_3 sky130_fd_sc_hd__buf_2
xbufm32 trimsource 0 0 vddd vddd trim_m3_2 sky130_fd_sc_hd__buf_2
xbufm31 trimsource 0 0 vddd vddd trim_m3_1 sky130_fd_sc_hd__buf_2
xbufm30 trimsource 0 0 vddd vddd trim_m3_0 sky130_fd_sc_hd__buf_2
xbufm43 trimsource 0 0 vddd vddd trim_m4_3 sky130_fd_sc_hd__buf_2
xbufm42 trimsource 0 0 vddd vddd trim_m4_2 sky130_fd_sc_hd__buf_2
xbufm41 trimsource 0 0 vddd vddd trim_m4_1 sky130_fd_sc_hd__buf_2
xbufm40 trimsource 0 0 vddd vddd trim_m4_0 sky130_fd_sc_hd__buf_2
xbufm53 trimsource 0 0 vddd vddd trim_m5_3 sky130_fd_sc_hd__buf_2
xbufm52 trimsource 0 0 vddd vddd trim_m5_2 sky130_fd_sc_hd__buf_2
xbufm51 trimsource 0 0 vddd vddd trim_m5_1 sky130_fd_sc_hd__buf_2
xbufm50 trimsource 0 0 vddd vddd trim_m5_0 sky130_fd_sc_hd__buf_2
xbufm63 trimsource 0 0 vddd vddd trim_m6_3 sky130_fd_sc_hd__buf_2
xbufm62 trimsource 0 0 vddd vddd trim_m6_2 sky130_fd_sc_hd__buf_2
xbufm61 trimsource 0 0 vddd vddd trim_m6_1 sky130_fd_sc_hd__buf_2
xbufm60 trimsource 0 0 vddd vddd trim_m6_0 sky130_fd_sc_hd__buf_2
xbufm73 trimsource 0 0 vddd vddd trim_m7_3 sky130_fd_sc_hd__buf_2
xbufm72 trimsource 0 0 vddd vddd trim_m7_2 sky130_fd_sc_hd__buf_2
xbufm71 trimsource 0 0 vddd vddd trim_m7_1 sky130_fd_sc_hd__buf_2
xbufm70 trimsource 0 0 vddd vddd trim_m7_0 sky130_fd_sc_hd__buf_2

* Converter
xadc vdd 0 vin vrefp vrefn clk cal_en
+ trim_s1 trim_s2 trim_s3 trim_s4 trim_s5 trim_s6 trim_s7
+ trim_m1_3 trim_m1_2 trim_m1_1 trim_m1_0 trim_m2_3 trim_m2_2 trim_m2_1 trim_m2_0
+ trim_m3_3 trim_m3_2 trim_m3_1 trim_m3_0 trim_m4_3 trim_m4_2 trim_m4_1 trim_m4_0
+ trim_m5_3 trim_m5_2 trim_m5_1 trim_m5_0 trim_m6_3 trim_m6_2 trim_m6_1 trim_m6_0
+ trim_m7_3 trim_m7_2 trim_m7_1 trim_m7_0
+ out1 out2 out3 out4 out5 out6 out7 wf_analog

* Output loads, one gate each
xload1 out1 0 0 vddd vddd load1 sky130_fd_sc_hd__inv_1
xload2 out2 0 0 vddd vddd load2 sky130_fd_sc_hd__inv_1
xload3 out3 0 0 vddd vddd load3 sky130_fd_sc_hd__inv_1
xload4 out4 0 0 vddd vddd load4 sky130_fd_sc_hd__inv_1
xload5 out5 0 0 vddd vddd load5 sky130_fd_sc_hd__inv_1
xload6 out6 0 0 vddd vddd load6 sky130_fd_sc_hd__inv_1
xload7 out7 0 0 vddd vddd load7 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(xadc.tap4) v(xadc.tap5) v(xadc.clkc) v(out4) v(out5)

* Place the input 5 mV above tap 4 as the operating point finds it
op
let vin_level = v(xadc.tap4) + 5m
alter vvin dc = vin_level
echo "kickback: input set to $&vin_level V"

* Run four calibration cycles and fifteen conversion cycles
tran 50p 100.2n

* Write the record and the reading times for the measurement script
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(xadc.tap4) v(xadc.tap5) v(xadc.clkc) v(out4) v(out5)
echo "rest 9.9e-9" > kickback.par
echo "first 30e-9" >> kickback.par
echo "second 35e-9" >> kickback.par
echo "steady 90e-9 95e-9 100e-9" >> kickback.par
echo "clock_edges 18" >> kickback.par
.endc

.end
