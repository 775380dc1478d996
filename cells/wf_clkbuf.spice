* wf_clkbuf clock buffer

.subckt wf_clkbuf VDD VSS CLK CLKC

* The load is seven drawn slices (18 um of gate and 14 fF of wiring each) and the
* 50 fF CLKC wire. Both edges count at the top tap: the rising edge sets when its
* cascodes conduct, and the falling edge how much of the low phase is left to
* precharge DP and DN. nfet fingers stay below 5 um, because the PDK's 5 um to 7 um
* nfet bin at 0.15 um length fails its parameter check at ss, 85 C and at ff, 0 C.

* Input inverter
xn1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16         $ turns xp2 on within the CLK pin's edge
xp1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74      $ turns xn2 on as fast, for the falling edge

* Output inverter
xn2 CLKC CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74     $ CLKC falls in about 0.1 ns at ss_cold, so the reset phase keeps its length
xp2 CLKC CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74     $ CLKC rises in 0.12 ns at ss_cold; at 0.15 ns tap 7 took 2.0 ns at 5 mV

* Internal wire, a 10 um local met1 run
cw1 CLKB VSS 2f

.ends wf_clkbuf
