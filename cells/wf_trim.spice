* wf_trim offset trim on DP and DN

.subckt wf_trim_weight VDD VSS DP DN B S SB weight=1 unit=1

* Each weight has three MOS capacitors a side (gate on DP or DN, source and
* drain on a control line that is low when the capacitor is enabled), of widths
* 0.42 um, 0.42 um plus half the weight and 0.42 um plus the weight. Exactly one
* of the three is enabled on each side at every code, and the widths on DP
* mirror those on DN, so C_DP + C_DN does not depend on the code. A set bit
* moves one weight from the side against TRIM_S to the side it selects.
* One unit is 1.7 um of width times the parameter unit. Wide capacitors are
* split into fingers below 4.5 um, because the kit's nfet_01v8 fails its
* parameter check for single fingers of 5 um to 7 um at ss, 85 C and ff, 0 C.

* Decode the control lines
* Every control line is driven by an inverter, so its pull-up and pull-down do
* not depend on TRIM_S; DP and DN couple into these lines through the
* capacitors.
xbb_p BB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xbb_n BB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
* EP is B when TRIM_S is set and EN is B when it is clear, each passed by a
* transmission gate and pulled low otherwise.
xep_n B S EP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xep_p B SB EP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xep_off EP SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xen_n B SB EN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xen_p B S EN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xen_off EN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xbm_p BM BB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line against DP and DN
xbm_n BM BB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line against DP and DN
xcp_p CP EP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line against DP and DN
xcp_n CP EP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line against DP and DN
xcn_p CN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line against DP and DN
xcn_n CN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the line against DP and DN
cbm BM VSS 0.5f
ccp CP VSS 0.5f
ccn CN VSS 0.5f
cbb BB VSS 0.3f
cep EP VSS 0.3f
cen EN VSS 0.3f

* Load DP
xdp_h CP DP CP VSS sky130_fd_pr__nfet_01v8 w={0.42+1.7*unit*weight} l=0.15 nf={1+floor((0.42+1.7*unit*weight)/4.5)} ad={(0.42+1.7*unit*weight)*0.29} as={(0.42+1.7*unit*weight)*0.29} pd={2*(0.42+1.7*unit*weight)+0.58} ps={2*(0.42+1.7*unit*weight)+0.58} $ enabled when set towards DP
xdp_m BM DP BM VSS sky130_fd_pr__nfet_01v8 w={0.42+0.85*unit*weight} l=0.15 nf={1+floor((0.42+0.85*unit*weight)/4.5)} ad={(0.42+0.85*unit*weight)*0.29} as={(0.42+0.85*unit*weight)*0.29} pd={2*(0.42+0.85*unit*weight)+0.58} ps={2*(0.42+0.85*unit*weight)+0.58} $ enabled when clear
xdp_l CN DP CN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ enabled when set towards DN

* Load DN
xdn_h CN DN CN VSS sky130_fd_pr__nfet_01v8 w={0.42+1.7*unit*weight} l=0.15 nf={1+floor((0.42+1.7*unit*weight)/4.5)} ad={(0.42+1.7*unit*weight)*0.29} as={(0.42+1.7*unit*weight)*0.29} pd={2*(0.42+1.7*unit*weight)+0.58} ps={2*(0.42+1.7*unit*weight)+0.58} $ enabled when set towards DN
xdn_m BM DN BM VSS sky130_fd_pr__nfet_01v8 w={0.42+0.85*unit*weight} l=0.15 nf={1+floor((0.42+0.85*unit*weight)/4.5)} ad={(0.42+0.85*unit*weight)*0.29} as={(0.42+0.85*unit*weight)*0.29} pd={2*(0.42+0.85*unit*weight)+0.58} ps={2*(0.42+0.85*unit*weight)+0.58} $ enabled when clear
xdn_l CP DN CP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ enabled when set towards DP
.ends wf_trim_weight

.subckt wf_trim VDD VSS DP DN CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 unit=1 load=0

* Make the complements
xsb_p SB TRIM_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xsb_n SB TRIM_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xrun_p RUN CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xrun_n RUN CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
csb SB VSS 0.5f
crun RUN VSS 0.5f

* Place the binary weights
xw3 VDD VSS DP DN TRIM_M3 TRIM_S SB wf_trim_weight weight=8 unit={unit}
xw2 VDD VSS DP DN TRIM_M2 TRIM_S SB wf_trim_weight weight=4 unit={unit}
xw1 VDD VSS DP DN TRIM_M1 TRIM_S SB wf_trim_weight weight=2 unit={unit}
xw0 VDD VSS DP DN TRIM_M0 TRIM_S SB wf_trim_weight weight=1 unit={unit}

* Load DP and DN
* The fixed load is the trim's own capacitor type, always enabled, so the step
* tracks process and temperature. The upper taps need it because the VS
* reservoir cannot shrink below the MIM minimum. The parameter load is its
* width beyond 0.42 um. Keep every width here and in the weights out of 5 to
* 7 um, where the kit's nfet_01v8 bin stops ngspice at ss, 85 C and ff, 0 C.
xload_p VSS DP VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+load} l=0.15 nf={1+floor((0.42+load)/4.5)} ad={(0.42+load)*0.29} as={(0.42+load)*0.29} pd={2*(0.42+load)+0.58} ps={2*(0.42+load)+0.58} $ fixed load, per tap
xload_n VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+load} l=0.15 nf={1+floor((0.42+load)/4.5)} ad={(0.42+load)*0.29} as={(0.42+load)*0.29} pd={2*(0.42+load)+0.58} ps={2*(0.42+load)+0.58} $ matches xload_p

* Add the half unit after calibration
* Switched in on the TRIM_S side once CAL_EN falls, so the search residual is
* centred within half a step.
xwh VDD VSS DP DN RUN TRIM_S SB wf_trim_weight weight=0.5 unit={unit}

.ends wf_trim
