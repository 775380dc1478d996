* wispflash kick charge of one slice on VIN and on its tap

.include ../cells/wf_ladder.spice
.include ../cells/wf_slices.spice

.param vdd=1.8

* Supplies and references
vdd vdd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5
vlow low 0 0

* Clock, held low for the first 10 ns
vclk clksource 0 pulse(0 {vdd} 10n 100p 100p 2.4n 5n)
rclk clksource clkc 50

* One slice alone on its own ladder at taps 1, 4 and 7
* VIN sits 5 mV above the tap behind 50 ohm, and vtapK reads the current
* that the slice draws from its tap. CAL_EN is low, so this is conversion.
xladder1 vrefp vrefn l1t1 l1t2 l1t3 l1t4 l1t5 l1t6 l1t7 0 wf_ladder
vtap1 l1t1 tap1 0
vvin1 source1 0 dc 0.605
rvin1 source1 vin1 50
cwvin1 vin1 0 7f
xs1 vdd 0 vin1 tap1 clkc low low low low low low out1 wf_slice1
cload1 out1 0 2f

xladder4 vrefp vrefn l4t1 l4t2 l4t3 l4t4 l4t5 l4t6 l4t7 0 wf_ladder
vtap4 l4t4 tap4 0
vvin4 source4 0 dc 0.905
rvin4 source4 vin4 50
cwvin4 vin4 0 7f
xs4 vdd 0 vin4 tap4 clkc low low low low low low out4 wf_slice4
cload4 out4 0 2f

xladder7 vrefp vrefn l7t1 l7t2 l7t3 l7t4 l7t5 l7t6 l7t7 0 wf_ladder
vtap7 l7t7 tap7 0
vvin7 source7 0 dc 1.205
rvin7 source7 vin7 50
cwvin7 vin7 0 7f
xs7 vdd 0 vin7 tap7 clkc low low low low low low out7 wf_slice7
cload7 out7 0 2f

.control
set num_threads=1
save v(clkc) v(source1) v(vin1) i(vtap1) v(xs1.xcomp.qp) v(xs1.xcomp.qn)
+ v(source4) v(vin4) i(vtap4) v(xs4.xcomp.qp) v(xs4.xcomp.qn)
+ v(source7) v(vin7) i(vtap7) v(xs7.xcomp.qp) v(xs7.xcomp.qn)

* Seven clocked cycles; the sixth is measured
tran 10p 45n

* Write the record and the measured cycle for the measurement script
set wr_singlescale
set wr_vecnames
wrdata kick_charge.dat v(clkc) v(source1) v(vin1) i(vtap1) v(xs1.xcomp.qp) v(xs1.xcomp.qn)
+ v(source4) v(vin4) i(vtap4) v(xs4.xcomp.qp) v(xs4.xcomp.qn)
+ v(source7) v(vin7) i(vtap7) v(xs7.xcomp.qp) v(xs7.xcomp.qn)
echo "cycle 34.9e-9 40e-9" > kick_charge.par
echo "source_ohm 50" >> kick_charge.par
echo "taps 1 4 7" >> kick_charge.par
.endc

.end
