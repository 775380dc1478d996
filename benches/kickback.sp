* wispflash kickback on the ladder taps after calibration

.include converter.spice

* Input, set 5 mV above tap 4 once the operating point is known
Vin vin_source 0 dc 0.905
Rin vin_source vin 50

.control
set num_threads=1
save v(xadc.tap4) v(xadc.tap5) v(xadc.clkc) v(cal_en) v(out4) v(out5)

* Place the input 5 mV above tap 4 as the operating point finds it
op
let vin_level = v(xadc.tap4) + 5m
alter vin dc = vin_level
echo "kickback: input set to $&vin_level V"

* Calibrate from reset, then convert for about twenty cycles
tran 100p 420n

* Write the record for the measurement script
* The taps at time zero are the undisturbed operating point.
set wr_singlescale
set wr_vecnames
wrdata kickback.dat v(xadc.tap4) v(xadc.tap5) v(xadc.clkc) v(cal_en) v(out4) v(out5)
echo "rest 0" > kickback.par
echo "steady_edges 3" >> kickback.par
echo "conversion_edges 15" >> kickback.par
.endc

.end
