* OPAL comparator
.subckt opal_cmp VDD VSS INP INN CLK Q

* TAIL
* a weak tail keeps the pair near weak inversion, where its gain over the latch mismatch is highest
XM0 T CLK VDD VDD sky130_fd_pr__pfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR
* low-threshold devices, because the sample capacitors sit near 0.8 V and a standard pfet barely turns on there
* 192 um by 2 um per side gives about 1 mV of offset sigma. The 0.5 mV target needs four times the area,
* whose gate capacitance would swamp the 500 fF sample capacitors.
XM1 X1 INP T VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=192 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
XM2 X2 INN T VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=192 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2

* LATCH
XM3 O1 O2 X1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 O2 O1 X2 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
* outputs and both internal nodes are pulled to VSS while CLK is high
XM7 X1 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 X2 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 O1 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 O2 CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* NOR latch, because both outputs rest low in reset. O2 rises when INP is above INN.
* half-micron inputs, because their mismatch loads O1 and O2 unequally
XM11 QB O2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 QB Q VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 N1 O2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 QB Q N1 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 Q O1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 Q QB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 N2 O1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 Q QB N2 VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
* estimated routing on the latch outputs, equal on both sides
C1 O1 VSS 2f
C2 O2 VSS 2f
.ends opal_cmp
