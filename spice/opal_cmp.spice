* OPAL comparator
.subckt opal_cmp VDD VSS INP INN CLK Q

* TAIL
* a modest tail keeps the pair near weak inversion, where its gain over the latch mismatch is highest
XM0 T CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* INPUT PAIR
* low-threshold devices, because the sample capacitors sit near 0.8 V and a standard pfet barely turns on there
* 1200 um2 per side holds the pair's own offset sigma near 0.35 mV. The latch pmos add about as much,
* and larger latch devices make it worse, because they turn on earlier in the integration.
XM1 X1 INP T VDD sky130_fd_pr__pfet_01v8_lvt l=3 w=400 nf=32 ad=58 as=61.62 pd=409.3 ps=434.9
XM2 X2 INN T VDD sky130_fd_pr__pfet_01v8_lvt l=3 w=400 nf=32 ad=58 as=61.62 pd=409.3 ps=434.9

* LATCH
* 4 um by 0.5 um, the best of the latch sizes tried for offset
XM3 O1 O2 X1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 O2 O1 X2 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
* outputs and both internal nodes are pulled to VSS while CLK is high
XM7 X1 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 X2 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 O1 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 O2 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* Both inverters hold the same state until the latch decides, so O1 and O2 see equal loads
* whatever the previous decision was. The SR latch gates alone would load them unequally.
XM11 R1 O1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 R1 O1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 S1 O2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 S1 O2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
* NAND latch on the inverted outputs. S1 falls when INP is above INN, which sets Q.
XM15 Q S1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 Q QB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 Q S1 N1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 N1 QB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 QB R1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 QB Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 QB R1 N2 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 N2 Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD
* estimated routing on the latch outputs, equal on both sides
C1 O1 VSS 2f
C2 O2 VSS 2f
.ends opal_cmp
