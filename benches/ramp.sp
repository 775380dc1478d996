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
tran 50p 1188n

* Write the record for the measurement script
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(clk) v(rst_n) v(done) v(vin) v(vdd) i(vdd) v(vrefp) i(vrefp_source) v(vrefn) i(vrefn_source)
+ v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
let ramp_start = 380e-9
echo "ramp_start $&ramp_start" > ramp.par
.endc
.end
