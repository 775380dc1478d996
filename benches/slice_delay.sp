* wispflash slice clock-to-output on tap 1

.include ../cells/wf_ladder.spice
.include ../cells/wf_slice.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* Supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* Ladder and the slice on tap 1
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 wf_ladder
xs vdd 0 vin tap1 clkc cal_en trim_s trim_m3 trim_m2 trim_m1 trim_m0 out wf_slice unit=0.6 load=0
xload out 0 0 vddd vddd load sky130_fd_sc_hd__buf_1

* Clock, rising at 2.5 ns and every 5 ns after
vclk clksource 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clksource clkc 50

* Input, tap 1 plus an offset that changes while the slice resets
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

* Set the input base to tap 1 as the operating point finds it
op
let tap_level = v(tap1)
alter vvin dc = tap_level
echo "slice_delay: tap 1 at $&tap_level V"

tran 10p 62.5n
let half_vdd = @vdd[dc] / 2

* Time code 0, above
let clock_zero_above = -1
let out_zero_above = -1
meas tran clock_zero_above when v(clkc)=$&half_vdd rise=2
meas tran out_zero_above when v(out)=$&half_vdd rise=1 td=7.3n
meas tran before_zero_above find v(out) at=7.4n
meas tran after_zero_above find v(out) at=12.4n
let tcq_zero_above = 1e9 * (out_zero_above - clock_zero_above)
let good_zero_above = (after_zero_above gt half_vdd) * (before_zero_above lt half_vdd) * (clock_zero_above gt 0) * (out_zero_above gt clock_zero_above) * (out_zero_above lt 12.5e-9)

* Time code 0, below
let clock_zero_below = -1
let out_zero_below = -1
meas tran clock_zero_below when v(clkc)=$&half_vdd rise=4
meas tran out_zero_below when v(out)=$&half_vdd fall=1 td=17.3n
meas tran before_zero_below find v(out) at=17.4n
meas tran after_zero_below find v(out) at=22.4n
let tcq_zero_below = 1e9 * (out_zero_below - clock_zero_below)
let good_zero_below = (after_zero_below lt half_vdd) * (before_zero_below gt half_vdd) * (clock_zero_below gt 0) * (out_zero_below gt clock_zero_below) * (out_zero_below lt 22.5e-9)

* Time code +15, above
let clock_plus15_above = -1
let out_plus15_above = -1
meas tran clock_plus15_above when v(clkc)=$&half_vdd rise=6
meas tran out_plus15_above when v(out)=$&half_vdd fall=1 td=27.3n
meas tran before_plus15_above find v(out) at=27.4n
meas tran after_plus15_above find v(out) at=32.4n
let tcq_plus15_above = 1e9 * (out_plus15_above - clock_plus15_above)
let good_plus15_above = (after_plus15_above lt half_vdd) * (before_plus15_above gt half_vdd) * (clock_plus15_above gt 0) * (out_plus15_above gt clock_plus15_above) * (out_plus15_above lt 32.5e-9)

* Time code +15, below
let clock_plus15_below = -1
let out_plus15_below = -1
meas tran clock_plus15_below when v(clkc)=$&half_vdd rise=8
meas tran out_plus15_below when v(out)=$&half_vdd fall=1 td=37.3n
meas tran before_plus15_below find v(out) at=37.4n
meas tran after_plus15_below find v(out) at=42.4n
let tcq_plus15_below = 1e9 * (out_plus15_below - clock_plus15_below)
let good_plus15_below = (after_plus15_below lt half_vdd) * (before_plus15_below gt half_vdd) * (clock_plus15_below gt 0) * (out_plus15_below gt clock_plus15_below) * (out_plus15_below lt 42.5e-9)

* Time code -15, above
let clock_minus15_above = -1
let out_minus15_above = -1
meas tran clock_minus15_above when v(clkc)=$&half_vdd rise=10
meas tran out_minus15_above when v(out)=$&half_vdd rise=1 td=47.3n
meas tran before_minus15_above find v(out) at=47.4n
meas tran after_minus15_above find v(out) at=52.4n
let tcq_minus15_above = 1e9 * (out_minus15_above - clock_minus15_above)
let good_minus15_above = (after_minus15_above gt half_vdd) * (before_minus15_above lt half_vdd) * (clock_minus15_above gt 0) * (out_minus15_above gt clock_minus15_above) * (out_minus15_above lt 52.5e-9)

* Time code -15, below
let clock_minus15_below = -1
let out_minus15_below = -1
meas tran clock_minus15_below when v(clkc)=$&half_vdd rise=12
meas tran out_minus15_below when v(out)=$&half_vdd rise=1 td=57.3n
meas tran before_minus15_below find v(out) at=57.4n
meas tran after_minus15_below find v(out) at=62.4n
let tcq_minus15_below = 1e9 * (out_minus15_below - clock_minus15_below)
let good_minus15_below = (after_minus15_below gt half_vdd) * (before_minus15_below lt half_vdd) * (clock_minus15_below gt 0) * (out_minus15_below gt clock_minus15_below) * (out_minus15_below lt 62.5e-9)

* Read VS after the pump and at latch release, code 0
meas tran vs_pump min v(xs.xcomp.vs) from=7.5n to=8.1n
let release_above = -1
let release_below = -1
meas tran release_above when v(xs.xcomp.qp)=$&half_vdd rise=1 td=7.4n
meas tran release_below when v(xs.xcomp.qn)=$&half_vdd rise=1 td=17.4n
if (release_above gt 7.5e-9) * (release_above lt 10e-9) * (release_below gt 17.5e-9) * (release_below lt 20e-9)
  meas tran vs_above find v(xs.xcomp.vs) at=$&release_above
  meas tran vs_below find v(xs.xcomp.vs) at=$&release_below
  let vs_release_mv = 1e3 * ((vs_above gt vs_below) * vs_above + (vs_above le vs_below) * vs_below)
  echo "vs_release_mv = $&vs_release_mv"
else
  echo "slice_delay: the latch did not resolve at code 0, so vs_release_mv is not reported"
end
let vs_pump_mv = 1e3 * vs_pump
echo "vs_pump_mv = $&vs_pump_mv"

* Report every case and the worst
define larger(a, b) (a gt b) * a + (a le b) * b
let worst = larger(larger(larger(tcq_zero_above, tcq_zero_below), larger(tcq_plus15_above, tcq_plus15_below)), larger(tcq_minus15_above, tcq_minus15_below))
let good = good_zero_above * good_zero_below * good_plus15_above * good_plus15_below * good_minus15_above * good_minus15_below
if good_zero_above gt 0
  echo "tcq_zero_above_ns = $&tcq_zero_above"
else
  echo "slice_delay: zero above gave a wrong or missing decision"
end
if good_zero_below gt 0
  echo "tcq_zero_below_ns = $&tcq_zero_below"
else
  echo "slice_delay: zero below gave a wrong or missing decision"
end
if good_plus15_above gt 0
  echo "tcq_plus15_above_ns = $&tcq_plus15_above"
else
  echo "slice_delay: plus15 above gave a wrong or missing decision"
end
if good_plus15_below gt 0
  echo "tcq_plus15_below_ns = $&tcq_plus15_below"
else
  echo "slice_delay: plus15 below gave a wrong or missing decision"
end
if good_minus15_above gt 0
  echo "tcq_minus15_above_ns = $&tcq_minus15_above"
else
  echo "slice_delay: minus15 above gave a wrong or missing decision"
end
if good_minus15_below gt 0
  echo "tcq_minus15_below_ns = $&tcq_minus15_below"
else
  echo "slice_delay: minus15 below gave a wrong or missing decision"
end
if good gt 0
  echo "tcq_ns = $&worst"
else
  echo "slice_delay: tcq_ns is not reported because a decision was wrong or missing"
end
.endc

.end
