* wf_calsw calibration switch

.subckt wf_calsw VDD VSS VIN TAP CAL_EN INP

* Invert the enable
xcalb_p CALB CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two gates
xcalb_n CALB CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two gates
ccalb CALB VSS 0.5f

* Pass VIN while CAL_EN is low
xvin_n VIN CALB INP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ below 500 ohm at 0.5 V, ss, 1.62 V
xvin_p VIN CAL_EN INP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ below 500 ohm at 1.3 V, ss, 1.62 V

* Pass TAP while CAL_EN is high
xtap_n TAP CAL_EN INP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the input gate
xtap_p TAP CALB INP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the input gate
cinp INP VSS 1f
cvin VIN VSS 1f

.ends wf_calsw
