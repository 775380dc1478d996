* wf_clkbuf clock buffer

.subckt wf_clkbuf VDD VSS CLK CLKC

* Input inverter
xn1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16        $ stage effort about 3 into the output inverter
xp1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76   $ 2.4x the nfet for equal edges

* Output inverter
* Both nfets stay below 5 um, because the PDK's 5 um to 7 um nfet bin at
* 0.15 um length fails its parameter check at ss, 85 C and at ff, 0 C.
xn2 CLKC CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.696 as=1.392 pd=5.38 ps=10.76  $ CLKC within 0.25 ns at ss, 85 C up to 25 fF a slice
xp2 CLKC CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16    $ 2.9x the nfet for equal edges at ss

* Internal wire, a 10 um local met1 run
cw1 CLKB VSS 2f

.ends wf_clkbuf
