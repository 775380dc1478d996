* wispflash slice terminal voltages at the fast corner

.include ../cells/wf_ladder.spice
.include ../cells/wf_clkbuf.spice
.include ../cells/wf_slices.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.98

* Supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* Ladder and the slice on tap 1
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 wf_ladder
xs vdd 0 vin tap1 clkc cal_en trim_s trim_m3 trim_m2 trim_m1 trim_m0 out wf_slice1
xload out 0 0 vddd vddd load sky130_fd_sc_hd__inv_1

* Clock through the clock buffer, rising at 2.5 ns and every 5 ns after
* The other six slices and the CLKC wire are a fixed load of 278 fF: each drawn
* slice takes 75 fC from CLKC on an edge at ff_cold (38 fF), and the wire is 50 fF.
vclk clksource 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clksource clk 50
xclk vdd 0 clk clkc wf_clkbuf
cclkc clkc 0 278f

* Input, swinging across the whole range while the slice resets
* The last four cycles sit 5 mV either side of the tap, where the latch is slowest.
vvin vinsource 0 pwl(0 1.3 5.3n 1.3 5.4n 0.5 10.3n 0.5 10.4n 1.3 15.3n 1.3 15.4n 0.5 20.3n 0.5 20.4n 1.3
+ 25.3n 1.3 25.4n 0.5 30.3n 0.5 30.4n 1.3 35.3n 1.3 35.4n 0.5 40.3n 0.5 40.4n 1.3 45.3n 1.3 45.4n 0.5
+ 50.3n 0.5 50.4n 1.3 55.3n 1.3 55.4n 0.5 60.3n 0.5 60.4n 1.3 65.3n 1.3 65.4n 0.5 70.3n 0.5 70.4n 1.3
+ 75.3n 1.3 75.4n 0.605 80.3n 0.605 80.4n 0.595 85.3n 0.595 85.4n 0.605 90.3n 0.605 90.4n 0.595)
rvin vinsource vin 50

* Trim code and calibration enable through kit buffers
* Codes run 0, +15, -15, +15, -15, +15 in calibration. The changes at 6, 16 and 26 ns
* come 1 ns after a falling edge, once DP and DN have precharged, and those at 35.3 and
* 40.3 ns come while they still recover. CAL_EN falls at 46 ns with the code at +15.
vcal calsource 0 pwl(0 {vdd} 45.9n {vdd} 46n 0)
vsign signsource 0 pwl(0 0 5.9n 0 6n {vdd} 15.9n {vdd} 16n 0 25.9n 0 26n {vdd} 35.2n {vdd} 35.3n 0 40.2n 0 40.3n {vdd})
vmag magsource 0 pwl(0 0 5.9n 0 6n {vdd})
xbufcal calsource 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2
xbufs signsource 0 0 vddd vddd trim_s sky130_fd_sc_hd__buf_2
xbufm3 magsource 0 0 vddd vddd trim_m3 sky130_fd_sc_hd__buf_2
xbufm2 magsource 0 0 vddd vddd trim_m2 sky130_fd_sc_hd__buf_2
xbufm1 magsource 0 0 vddd vddd trim_m1 sky130_fd_sc_hd__buf_2
xbufm0 magsource 0 0 vddd vddd trim_m0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* Write the simulated netlist, flattened
* The measurement reads every device of the slice and its terminals from this listing,
* so every node is saved.
listing e > stress.lst

tran 20p 95n

* Write the record and the plan for the measurement script
set filetype=binary
write stress.raw
echo "slice xs" > stress.par
echo "phase calibration 0 46e-9" >> stress.par
echo "phase conversion 46e-9 95e-9" >> stress.par
.endc

.end
