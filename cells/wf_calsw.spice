* wf_calsw calibration switch

.subckt wf_calsw VDD VSS VIN TAP CAL_EN INP

* Low-threshold devices are used because at ss, 1.62 V a mid-rail input leaves
* standard devices of either type near threshold. Fingers are 4 um.

* Invert the enable
xcalb_p CALB CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.1 pF of switch gates in 1 ns
xcalb_n CALB CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.1 pF of switch gates in 1 ns
ccalb CALB VSS 12f $ wire load, 12.6 fF in the extraction of wf_slice1

* Pass VIN while CAL_EN is low
xvin_n VIN CALB INP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=2.9 pd=23.48 ps=19.16 $ 443 ohm worst with xvin_p, 0.9 V, ss, 1.62 V, 0 C
xvin_p VIN CAL_EN INP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=6.38 as=5.8 pd=45.48 ps=41.16 $ 443 ohm worst with xvin_n, 0.9 V, ss, 1.62 V, 0 C

* Pass TAP while CAL_EN is high
xtap_n TAP CAL_EN INP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=2.9 pd=23.48 ps=19.16 $ same as the input switch
xtap_p TAP CALB INP VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=6.38 as=5.8 pd=45.48 ps=41.16 $ same as the input switch
* Wire loads from the extraction of wf_slice1, with the input pair's gate wiring on INP
cinp INP VSS 43f
cvin VIN VSS 17f

.ends wf_calsw
