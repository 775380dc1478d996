* wf_comparator charge-pump double-tail comparator

.subckt wf_comparator VDD VSS INP INN CLKC DP DN OUT reservoir=1 kick=1

* Junction areas assume one finger with 0.29 um of diffusion each side. Wire
* loads are those of the drawn slices: each net's whole extracted capacitance,
* to ground and to its neighbours, from the capacitance-only extraction of
* wf_slice1. VS and CLKP carry the MIM plates' wiring, so their loads follow
* the reservoir, fitted between wf_slice1 (reservoir 2.0) and wf_slice7 (0.24).

* Derive the local clock phases
* The pump is fired two gates after CLKB releases the VS reset, so the reset
* switch is already off when VS is pushed below VSS.
xclkb_p CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives reset gate and latch tail
xclkb_n CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drawn CLKB carries 19 fF and the kick cancellers, which must follow the clock edge
xclkd_p CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay stage, drives the wider pump inverter
xclkd_n CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay stage, lifts the pump plate early in reset
xclkp_p CLKP CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ resets the larger pump plate early, so VS settles before the next edge
xclkp_n CLKP CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fires the larger pump through 10 fF to 19 fF of drawn CLKP
cclkb CLKB VSS 19f
cclkd CLKD VSS 4f
cclkp CLKP VSS {8.4e-15+5.4e-15*reservoir}

* Precharge DP and DN
xpre_p DP CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DP to VDD within the reset phase with 28 fF of drawn wiring
xpre_n DN CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xpre_p

* Amplify with the cascoded pair
* The cascodes are clocked, so no current flows while VS is reset.
xcas_p DP CLKC XP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shields INP and INN from DP and DN; wide, so the drawn DP empties quickly
xcas_n DN CLKC XN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xcas_p
xin_p XP INP VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=2.32 as=1.16 pd=16.6 ps=8.29 $ area for matching, two 4 um fingers; half source area to keep VS diffusion small
xin_n XN INN VS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=2.32 as=1.16 pd=16.6 ps=8.29 $ matches xin_p
* The pair alone cannot empty XP and XN at ss, 0 C within the reset phase, and
* what it leaves depends on the last decision, so both nodes are reset.
xxr_p XP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties XP within 0.3 ns
xxr_n XN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xxr_p
* Cancel the kick on the inputs
* As the cascodes open, the pair empties XP, XN and DP into VS, and VS rises by
* up to 0.6 V within 100 ps at the upper taps. The pair's gates then push that
* charge onto INP and INN. A copy of the input device on each input, with
* source and drain on CLKB, gains inversion charge as CLKB falls at the same
* moment, and draws back about the charge that the pair pushes out. Both scale
* with the gate's overdrive over the same threshold, so they track over the
* corners. The width per tap (kick) matches the charge of each tap's pair.
xkick_p CLKB INP CLKB VSS sky130_fd_pr__nfet_01v8_lvt w={kick} l=0.3 nf={1+floor(kick/4.5)} ad={kick*0.29} as={kick*0.29} pd={2*kick+0.58} ps={2*kick+0.58} $ input device type and length, width per tap
xkick_n CLKB INN CLKB VSS sky130_fd_pr__nfet_01v8_lvt w={kick} l=0.3 nf={1+floor(kick/4.5)} ad={kick*0.29} as={kick*0.29} pd={2*kick+0.58} ps={2*kick+0.58} $ matches xkick_p
cdp DP VSS 28f
cdn DN VSS 28f
cxp XP VSS 12f
cxn XN VSS 12f

* Reset and pump VS
* The ballast bottom plate sits on VSS, so only the pump plate needs a load.
* Both MIMs scale with reservoir, which keeps the pump at about 0.2 V below
* VSS. A higher tap lets VS absorb more charge before the pair turns off, and
* with the full reservoir DP and DN both collapse onto VS before the latch
* resolves. The upper taps therefore take a smaller reservoir. The pump sets
* the smallest, 0.227, where it reaches the kit's 2 um minimum.
xvs_rst VS CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58 $ VS to VSS within the reset phase behind the larger pump
xpump VS CLKP sky130_fd_pr__cap_mim_m3_1 w={4.8*sqrt(reservoir)} l={4.8*sqrt(reservoir)} $ 49 fF at reservoir 1, deep enough for the drawn DP, DN and VS wiring
xballast VS VSS sky130_fd_pr__cap_mim_m3_1 w={10.5*sqrt(reservoir)} l={10.5*sqrt(reservoir)} $ 227 fF at reservoir 1, sized from the charge budget at tap 1
cvs VS VSS {11.2e-15+13.1e-15*reservoir}

* Regenerate in the double-tail latch
* The latch and release devices are long and wide, because their mismatch is
* referred to the input through the low gain of the pair at the release point.
xtail LT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch supply in evaluation
xtail_off LT CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds LT low in reset, so the tail cannot kick it above VDD as it opens
xlat_pp QP QN LT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching, since latch offset is divided by a low preamplifier gain
xlat_pn QN QP LT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlat_pp
xlat_np QP QN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching, as xlat_pp
xlat_nn QN QP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xlat_np
xrel_p QP DP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching; narrow, so the latch releases sooner and DP carries less gate
xrel_n QN DN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xrel_p
clt LT VSS 6f
cqp QP VSS 9f
cqn QN VSS 9f

* Hold the decision
* QP pulls QB low and QN pulls Q low against a cross-coupled inverter pair.
* Both are low between decisions, so the pair holds. No series stack is used,
* because a stacked node left floating was kicked above VDD by its gate.
xq_p Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ loses to xq_r
xq_n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold
xqb_p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ loses to xqb_s
xqb_n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hold
xq_r Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overpowers xq_p within 0.1 ns at ss
xqb_s QB QP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overpowers xqb_p within 0.1 ns at ss
cq Q VSS 12f
cqb QB VSS 12f

* Drive the output
xout_p OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ one standard-cell load and its wire
xout_n OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ one standard-cell load and its wire
xdum_p QD Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balances the load on Q and QB
xdum_n QD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 $ balances the load on Q and QB
cout OUT VSS 4f

.ends wf_comparator
