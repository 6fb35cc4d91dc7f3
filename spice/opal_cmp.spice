* OPAL comparator
.subckt opal_cmp VDD VSS INP INN CLK Q

* TAIL
* a modest tail keeps the pair near weak inversion, where its gain over the latch mismatch is highest
XM0 T CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* INPUT PAIR
* low-threshold devices, because the sample capacitors sit near 0.35 to 0.40 V and a standard pfet is slow there
* 576 um2 a side. A larger pair lowers the driven offset but not the held one, because its channel
* charge kicks the held sample capacitors when the tail turns on.
XM1 X1 INP T VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=288 nf=24 ad=41.76 as=45.24 pd=295 ps=319.5
XM2 X2 INN T VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=288 nf=24 ad=41.76 as=45.24 pd=295 ps=319.5

* LATCH
* Low-threshold pmos, because standard ones barely conduct from X nodes near 1.3 V and the latch
* then fails to regenerate. Their mismatch reaches the input divided by only about 4, so they are long.
XM3 O1 O2 X1 VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM4 O2 O1 X2 VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM5 O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM6 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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
