* wispflash slice clock-to-output, slice alone on a 2 kohm tap

.include ../cells/wf_slices.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* Tap 1 level behind the ladder's worst tap resistance
* Two ladder segments in series give the 2 kohm seen at tap 4, and the tap
* keeps the ladder's two MIM squares and their bottom-plate estimate.
vtapsource tapsource 0 0.6
xr1 tapsource tapmid 0 sky130_fd_pr__res_high_po_2p85 l=7.55
xr2 tapmid tap1 0 sky130_fd_pr__res_high_po_2p85 l=7.55
xc1 0 tap1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc2 0 tap1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
cbottom tap1 0 30f

* Slice 1 and its standard-cell load
xs vdd 0 vin tap1 clkc cal_en trim_s trim_m3 trim_m2 trim_m1 trim_m0 out wf_slice1
xload out 0 0 vddd vddd load sky130_fd_sc_hd__buf_1

* Clock, rising at 2.5 ns and every 5 ns after
vclk clksource 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clksource clkc 50

* Input, the tap plus an offset that changes while the slice resets
* Each measured cycle follows one at 100 mV of the other sign, so OUT must
* change. The tap level is set from the operating point before the run.
vvin vinbase 0 dc 0.6
voffset vinsource vinbase pwl(0 -0.1 5.3n -0.1 5.4n 0.005 10.3n 0.005 10.4n 0.1 15.3n 0.1 15.4n -0.005
+ 20.3n -0.005 20.4n 0.1 25.3n 0.1 25.4n 0.005 30.3n 0.005 30.4n 0.1 35.3n 0.1 35.4n -0.005
+ 40.3n -0.005 40.4n -0.1 45.3n -0.1 45.4n 0.005 50.3n 0.005 50.4n -0.1 55.3n -0.1 55.4n -0.005)
rvin vinsource vin 50

* Trim code 0, then +15 from 20.3 ns, then -15 from 40.3 ns
vcal calsource 0 0
vsign signsource 0 pwl(0 0 20.2n 0 20.3n {vdd} 40.2n {vdd} 40.3n 0)
vmag magsource 0 pwl(0 0 20.2n 0 20.3n {vdd})
xbufcal calsource 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2
xbufs signsource 0 0 vddd vddd trim_s sky130_fd_sc_hd__buf_2
xbufm3 magsource 0 0 vddd vddd trim_m3 sky130_fd_sc_hd__buf_2
xbufm2 magsource 0 0 vddd vddd trim_m2 sky130_fd_sc_hd__buf_2
xbufm1 magsource 0 0 vddd vddd trim_m1 sky130_fd_sc_hd__buf_2
xbufm0 magsource 0 0 vddd vddd trim_m0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(clkc) v(out) v(tap1) v(xs.xcomp.vs) v(xs.xcomp.qp) v(xs.xcomp.qn)

* Set the input base to the tap as the operating point finds it
op
let tap_level = v(tap1)
alter vvin dc = tap_level
echo "slice_delay: tap at $&tap_level V"

tran 10p 62.5n

* Write the record and the case plan for the measurement script
set wr_singlescale
set wr_vecnames
wrdata slice_delay.dat v(clkc) v(out) v(xs.xcomp.vs) v(xs.xcomp.qp) v(xs.xcomp.qn)
echo "case zero_above 2 rise 7.3e-9 12.5e-9" > slice_delay.par
echo "case zero_below 4 fall 17.3e-9 22.5e-9" >> slice_delay.par
echo "case plus15_above 6 fall 27.3e-9 32.5e-9" >> slice_delay.par
echo "case plus15_below 8 fall 37.3e-9 42.5e-9" >> slice_delay.par
echo "case minus15_above 10 rise 47.3e-9 52.5e-9" >> slice_delay.par
echo "case minus15_below 12 rise 57.3e-9 62.5e-9" >> slice_delay.par
echo "pump 7.5e-9 8.1e-9" >> slice_delay.par
echo "release qp 7.4e-9 10e-9" >> slice_delay.par
echo "release qn 17.4e-9 20e-9" >> slice_delay.par
.endc

.end
