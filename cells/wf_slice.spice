* wf_slice calibrated comparator slice

.include wf_calsw.spice
.include wf_comparator.spice
.include wf_trim.spice

.subckt wf_slice VDD VSS VIN TAP CLKC CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 OUT unit=1 load=0 reservoir=1 kick=1
xcalsw VDD VSS VIN TAP CAL_EN INP wf_calsw
xcomp VDD VSS INP TAP CLKC DP DN OUT wf_comparator reservoir={reservoir} kick={kick}
xtrim VDD VSS DP DN CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 wf_trim unit={unit} load={load}
* Wire loads of the drawn slice's ports, from the extraction of wf_slice1
ctap TAP VSS 28f
cclkc CLKC VSS 14f
.ends wf_slice
