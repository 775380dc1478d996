* wf_trim offset trim on DP and DN

.subckt wf_trim_decode VDD VSS B S SB BB CP CN

* BB is high while the bit is clear, CP while it is set towards DP and CN while
* it is set towards DN. Each line is an inverter output, and no gate has a
* series stack.
xbb_p BB B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xbb_n BB B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static

* Select BB by the sign
xpp_n BB S PP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xpp_p BB SB PP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xpp_off PP S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xpn_n BB SB PN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xpn_p BB S PN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xpn_off PN SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static

* Drive the switch lines
xcp_p CP PP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch gates only
xcp_n CP PP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch gates only
xcn_p CN PN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch gates only
xcn_n CN PN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch gates only
* Wire loads of the drawn slices, from the extraction of wf_slice1 (27 fF to
* 35 fF on BB, 14 fF to 24 fF on CP and CN, 8 fF to 10 fF on PP and PN)
cbb BB VSS 30f
ccp CP VSS 18f
ccn CN VSS 18f
cpp PP VSS 10f
cpn PN VSS 10f

.ends wf_trim_decode

.subckt wf_trim_weight VDD VSS DP DN B S SB weight=1 unit=1

* Each capacitor has its gate on DP or DN and its channel side grounded through
* an nfet switch. While it is out, a pfet shorts it to DP or DN, so its channel
* side never floats and the control lines drive only gates. The pfet wells sit
* on DP and DN. A switch that opens while DP is still low can leave the channel
* side a little below VSS, and with the well on VDD the pfet's drain junction
* would then see more than 1.98 V at ff, 1.98 V.
* A weight has three capacitors a side, a base of 0.42 um, the base plus half
* the weight and the base plus the weight. Exactly one is in on each side at
* every code, and the widths on DP mirror those on DN, so C_DP + C_DN does not
* depend on the code. The 0.5 um gate keeps the channel side's junctions, which
* load DP while a capacitor is out, small against its capacitance. One unit is
* 0.51 um of width.
xdecode VDD VSS B S SB BB CP CN wf_trim_decode

* Load DP
xdp_h GDPH DP GDPH VSS sky130_fd_pr__nfet_01v8 w={0.42+0.51*unit*weight} l=0.5 nf={1+floor((0.42+0.51*unit*weight)/4.5)} ad={(0.42+0.51*unit*weight)*0.29} as={(0.42+0.51*unit*weight)*0.29} pd={2*(0.42+0.51*unit*weight)+0.58} ps={2*(0.42+0.51*unit*weight)+0.58} $ in when set towards DP
xdp_m GDPM DP GDPM VSS sky130_fd_pr__nfet_01v8 w={0.42+0.255*unit*weight} l=0.5 nf={1+floor((0.42+0.255*unit*weight)/4.5)} ad={(0.42+0.255*unit*weight)*0.29} as={(0.42+0.255*unit*weight)*0.29} pd={2*(0.42+0.255*unit*weight)+0.58} ps={2*(0.42+0.255*unit*weight)+0.58} $ in when clear
xdp_l GDPL DP GDPL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ in when set towards DN
xsdp_h GDPH CP VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.1*unit*weight} l=0.15 ad={(0.42+0.1*unit*weight)*0.29} as={(0.42+0.1*unit*weight)*0.29} pd={2*(0.42+0.1*unit*weight)+0.58} ps={2*(0.42+0.1*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xsdp_m GDPM BB VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.05*unit*weight} l=0.15 ad={(0.42+0.05*unit*weight)*0.29} as={(0.42+0.05*unit*weight)*0.29} pd={2*(0.42+0.05*unit*weight)+0.58} ps={2*(0.42+0.05*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xsdp_l GDPL CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdp_h GDPH CP DP DP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdp_m GDPM BB DP DP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdp_l GDPL CN DP DP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Load DN
xdn_h GDNH DN GDNH VSS sky130_fd_pr__nfet_01v8 w={0.42+0.51*unit*weight} l=0.5 nf={1+floor((0.42+0.51*unit*weight)/4.5)} ad={(0.42+0.51*unit*weight)*0.29} as={(0.42+0.51*unit*weight)*0.29} pd={2*(0.42+0.51*unit*weight)+0.58} ps={2*(0.42+0.51*unit*weight)+0.58} $ in when set towards DN
xdn_m GDNM DN GDNM VSS sky130_fd_pr__nfet_01v8 w={0.42+0.255*unit*weight} l=0.5 nf={1+floor((0.42+0.255*unit*weight)/4.5)} ad={(0.42+0.255*unit*weight)*0.29} as={(0.42+0.255*unit*weight)*0.29} pd={2*(0.42+0.255*unit*weight)+0.58} ps={2*(0.42+0.255*unit*weight)+0.58} $ in when clear
xdn_l GDNL DN GDNL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ in when set towards DP
xsdn_h GDNH CN VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.1*unit*weight} l=0.15 ad={(0.42+0.1*unit*weight)*0.29} as={(0.42+0.1*unit*weight)*0.29} pd={2*(0.42+0.1*unit*weight)+0.58} ps={2*(0.42+0.1*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xsdn_m GDNM BB VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.05*unit*weight} l=0.15 ad={(0.42+0.05*unit*weight)*0.29} as={(0.42+0.05*unit*weight)*0.29} pd={2*(0.42+0.05*unit*weight)+0.58} ps={2*(0.42+0.05*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xsdn_l GDNL CP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdn_h GDNH CN DN DN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdn_m GDNM BB DN DN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdn_l GDNL CP DN DN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* Channel-side straps, 1.4 fF to 1.5 fF in the extraction of wf_slice1
cgdph GDPH VSS 1.5f
cgdpm GDPM VSS 1.5f
cgdpl GDPL VSS 1.5f
cgdnh GDNH VSS 1.5f
cgdnm GDNM VSS 1.5f
cgdnl GDNL VSS 1.5f

.ends wf_trim_weight

.subckt wf_trim_large VDD VSS DP DN B S SB weight=1 unit=1

* The weights of 4 and 8 are wide enough to need no base, so each side has two
* capacitors, of half the weight and the whole weight. This takes the base and
* its junctions off DP and DN. Without a base the switch and short junctions no
* longer cancel. Going from clear to set trades the whole capacitor against the
* node of the half one, whose strap and junctions (about 1.5 fF drawn) stay on
* the other side, so the whole capacitor carries 0.4 um of base. The half one
* only sets the load while clear, which both sides share, and keeps 0.16 um.
xdecode VDD VSS B S SB BB CP CN wf_trim_decode

* Load DP
xdp_h GDPH DP GDPH VSS sky130_fd_pr__nfet_01v8 w={(0.4+0.51*unit*weight)} l=0.5 nf={1+floor((0.4+0.51*unit*weight)/4.5)} ad={(0.4+0.51*unit*weight)*0.29} as={(0.4+0.51*unit*weight)*0.29} pd={2*(0.4+0.51*unit*weight)+0.58} ps={2*(0.4+0.51*unit*weight)+0.58} $ in when set towards DP
xdp_m GDPM DP GDPM VSS sky130_fd_pr__nfet_01v8 w={(0.16+0.255*unit*weight)} l=0.5 nf={1+floor((0.16+0.255*unit*weight)/4.5)} ad={(0.16+0.255*unit*weight)*0.29} as={(0.16+0.255*unit*weight)*0.29} pd={2*(0.16+0.255*unit*weight)+0.58} ps={2*(0.16+0.255*unit*weight)+0.58} $ in when clear
xsdp_h GDPH CP VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.1*unit*weight} l=0.15 ad={(0.42+0.1*unit*weight)*0.29} as={(0.42+0.1*unit*weight)*0.29} pd={2*(0.42+0.1*unit*weight)+0.58} ps={2*(0.42+0.1*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xsdp_m GDPM BB VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.05*unit*weight} l=0.15 ad={(0.42+0.05*unit*weight)*0.29} as={(0.42+0.05*unit*weight)*0.29} pd={2*(0.42+0.05*unit*weight)+0.58} ps={2*(0.42+0.05*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xqdp_h GDPH CP DP DP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdp_m GDPM BB DP DP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Load DN
xdn_h GDNH DN GDNH VSS sky130_fd_pr__nfet_01v8 w={(0.4+0.51*unit*weight)} l=0.5 nf={1+floor((0.4+0.51*unit*weight)/4.5)} ad={(0.4+0.51*unit*weight)*0.29} as={(0.4+0.51*unit*weight)*0.29} pd={2*(0.4+0.51*unit*weight)+0.58} ps={2*(0.4+0.51*unit*weight)+0.58} $ in when set towards DN
xdn_m GDNM DN GDNM VSS sky130_fd_pr__nfet_01v8 w={(0.16+0.255*unit*weight)} l=0.5 nf={1+floor((0.16+0.255*unit*weight)/4.5)} ad={(0.16+0.255*unit*weight)*0.29} as={(0.16+0.255*unit*weight)*0.29} pd={2*(0.16+0.255*unit*weight)+0.58} ps={2*(0.16+0.255*unit*weight)+0.58} $ in when clear
xsdn_h GDNH CN VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.1*unit*weight} l=0.15 ad={(0.42+0.1*unit*weight)*0.29} as={(0.42+0.1*unit*weight)*0.29} pd={2*(0.42+0.1*unit*weight)+0.58} ps={2*(0.42+0.1*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xsdn_m GDNM BB VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+0.05*unit*weight} l=0.15 ad={(0.42+0.05*unit*weight)*0.29} as={(0.42+0.05*unit*weight)*0.29} pd={2*(0.42+0.05*unit*weight)+0.58} ps={2*(0.42+0.05*unit*weight)+0.58} $ about 20 ps with its capacitor at ss
xqdn_h GDNH CN DN DN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xqdn_m GDNM BB DN DN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
* Channel-side straps, 1.5 fF to 1.8 fF in the extraction of wf_slice1
cgdph GDPH VSS 1.7f
cgdpm GDPM VSS 1.6f
cgdnh GDNH VSS 1.7f
cgdnm GDNM VSS 1.6f

.ends wf_trim_large

.subckt wf_trim VDD VSS DP DN CAL_EN TRIM_S TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 unit=1 load=0

* Make the complements
xsb_p SB TRIM_S VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xsb_n SB TRIM_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xrun_p RUN CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
xrun_n RUN CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static
* Wire loads from the extraction of wf_slice1
csb SB VSS 35f
crun RUN VSS 28f

* Place the binary weights
* The weight of 4 is drawn at 4.3, because on the extraction it came out 7%
* light at taps 1 and 7, and the carry from 7 to 8 was then the largest step.
xw3 VDD VSS DP DN TRIM_M3 TRIM_S SB wf_trim_large weight=8 unit={unit}
xw2 VDD VSS DP DN TRIM_M2 TRIM_S SB wf_trim_large weight=4.3 unit={unit}
xw1 VDD VSS DP DN TRIM_M1 TRIM_S SB wf_trim_weight weight=2 unit={unit}
xw0 VDD VSS DP DN TRIM_M0 TRIM_S SB wf_trim_weight weight=1 unit={unit}

* Load DP and DN
* The fixed load is a plain MOS capacitor, always in, that lowers the step at
* the upper taps. The parameter load is its width beyond 0.42 um. Keep every
* width here out of 5 to 7 um, where the kit's nfet_01v8 bin stops ngspice at
* ss, 85 C and ff, 0 C.
xload_p VSS DP VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+load} l=0.15 nf={1+floor((0.42+load)/4.5)} ad={(0.42+load)*0.29} as={(0.42+load)*0.29} pd={2*(0.42+load)+0.58} ps={2*(0.42+load)+0.58} $ fixed load, per tap
xload_n VSS DN VSS VSS sky130_fd_pr__nfet_01v8 w={0.42+load} l=0.15 nf={1+floor((0.42+load)/4.5)} ad={(0.42+load)*0.29} as={(0.42+load)*0.29} pd={2*(0.42+load)+0.58} ps={2*(0.42+load)+0.58} $ matches xload_p

* Add the half unit after calibration
* Switched in on the TRIM_S side once CAL_EN falls, so the search residual is
* centred within half a step.
xwh VDD VSS DP DN RUN TRIM_S SB wf_trim_weight weight=0.5 unit={unit}

.ends wf_trim
