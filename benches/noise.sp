* wispflash input-referred noise estimate of slice 1

.include ../cells/wf_ladder.spice
.include ../cells/wf_slices.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8

* The figure is an estimate from .noise, because ngspice devices are silent
* in transient and ngspice has no periodic noise analysis. A clocked copy of
* the slice gives the preamplifier's integration window T, from the fall of
* DP and DN by 10% of the supply to QP at half the supply, at 5 mV of
* overdrive. A second copy is frozen at the operating point of the window's
* middle, and its input-referred noise from 1 kHz to 1/(2 T) is taken as the
* noise of one decision. That counts the pair, the cascodes, the trim array
* and the calibration switch. It leaves out the latch's own noise, the kT/C
* left on the trim capacitors and the VS reservoir as their switches open,
* noise folded down by the clock, and the noise of the ladder and the source.

* Supplies and references
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp 0 1.3
vrefn vrefn 0 0.5

* Clocked slice on tap 1 for the window
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 wf_ladder
vclk clksource 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
rclk clksource clkc 50
vvinbase vinbase 0 dc 0.6
voffset vinsource vinbase pwl(0 -0.1 5.3n -0.1 5.4n 0.005)
rvin vinsource vin 50
vcal cal_en 0 0
vsign trim_s 0 0
vmag trim_m 0 0
xt vdd 0 vin tap1 clkc cal_en trim_s trim_m trim_m trim_m trim_m out wf_slice1
xload out 0 0 vddd vddd load sky130_fd_sc_hd__buf_1

* Frozen slice for .noise, at trim code -0
* These sources freeze the slice for the linear analysis only. The clock is
* held high, VS is held at its level in the window's middle, and DP and DN
* are fed their levels from that instant through 1 H, which leaves them on
* their own load above about 1 MHz. The inputs sit at 0.6 V. The control
* block sets the levels from the transient.
vclkfrozen clkfrozen 0 {vdd}
vvinfrozen vinfrozen 0 dc 0.6 ac 1
vtapfrozen tapfrozen 0 0.6
xn vdd 0 vinfrozen tapfrozen clkfrozen cal_en trim_s trim_m trim_m trim_m trim_m outfrozen wf_slice1
xloadfrozen outfrozen 0 0 vddd vddd loadfrozen sky130_fd_sc_hd__buf_1
vvshold xn.xcomp.vs 0 dc -0.1
vdphold dphold 0 dc 0.9
ldphold dphold xn.dp 1
vdnhold dnhold 0 dc 0.9
ldnhold dnhold xn.dn 1

.control
set num_threads=1
* Use the default solver, because KLU breaks .noise
option sparse
save v(vdd) v(tap1) v(clkc) v(xt.dp) v(xt.dn) v(xt.xcomp.vs) v(xt.xcomp.qp)

* Set the input base to tap 1 as the operating point finds it
op
let tap_level = v(tap1)
alter vvinbase dc = tap_level
echo "noise: tap 1 at $&tap_level V"

* Measure the window on the second decision, 5 mV above the tap
tran 5p 12.5n
let supply = v(vdd)[0]
let half = supply / 2
let start_level = 0.9 * supply
let common = (v(xt.dp) + v(xt.dn)) / 2
meas tran edge when v(clkc)=$&half rise=2
meas tran window_start when common=$&start_level fall=1 td=$&edge
meas tran window_stop when v(xt.xcomp.qp)=$&half rise=1 td=$&edge
let middle = (window_start + window_stop) / 2
meas tran vs_middle find v(xt.xcomp.vs) at=$&middle
meas tran output_middle find common at=$&middle
echo "window_start $&window_start" > noise.par
echo "window_stop $&window_stop" >> noise.par
echo "vs_middle $&vs_middle" >> noise.par
echo "output_middle $&output_middle" >> noise.par

* Freeze the preamplifier at the middle of the window
* The save list would leave the noise plots empty, so it is dropped first.
delete all
alter vvshold dc = vs_middle
alter vdphold dc = output_middle
alter vdnhold dc = output_middle
op
let held_current = -(i(vdphold) + i(vdnhold))
echo "pair_current $&i(vvshold)" >> noise.par
echo "held_current $&held_current" >> noise.par

* Write the input-referred spectrum for the measurement script
* The spectrum is the plot before the integrated totals, whatever its number.
noise v(xn.dp, xn.dn) vvinfrozen dec 20 1k 10g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc

.end
