* OPAL comparator
.subckt opal_cmp VDD VSS INP INN CLK SENSE Q

* BIAS
* The reference current runs from SENSE itself, so nothing is drawn once SENSE is low. The cascode
* gates tap the reference resistor 40 % of the way up from the diode.
XRR1 SENSE VC VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRR2 VC NR VSS sky130_fd_pr__res_high_po w=0.35 l=40
* about 11 uA at tt
XMB1 NR NR VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Twice the reference, so each side carries the reference current. Long, because the tail node
* follows the inputs over 0.4 V.
XMB2 S NR VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PREAMPLIFIER
* Native devices, because their gate-source voltage is near zero. The tail then sits at the input
* level, and the pair works over the 0.30 to 0.70 V range of the samples at every corner. The kit
* models them only up to 0.9 um long, so the 1080 um2 that their matching needs come from width.
* Their thick oxide loads the sample capacitors with about 1.4 pF, against 3 pF for a low-threshold
* pfet pair of the same offset.
XMA1 YN INP S VSS sky130_fd_pr__nfet_03v3_nvt l=0.9 w=1200 nf=12 ad=174 as=203 pd=1203.48 ps=1404.06
XMA2 YP INN S VSS sky130_fd_pr__nfet_03v3_nvt l=0.9 w=1200 nf=12 ad=174 as=203 pd=1203.48 ps=1404.06
* The cascodes hold the pair's drains still. Without them the Miller charge of the 1200 um pair
* raised the input capacitance to 2.3 pF and coupled a tracking sample into the held one by 16 %.
XMK1 AN VC YN VSS sky130_fd_pr__nfet_03v3_nvt l=0.9 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMK2 AP VC YP VSS sky130_fd_pr__nfet_03v3_nvt l=0.9 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 27 kohm, a 0.27 V drop at tt and a gain of 5.5 to 11. Wide for matching, and scaled with the
* reference resistor, so the drop follows VDD and not the resistor corner.
XRL1 VDD AP VSS sky130_fd_pr__res_high_po w=2 l=166
XRL2 VDD AN VSS sky130_fd_pr__res_high_po w=2 l=166

* CLOCK
* the StrongARM still evaluates while CLK is low, so its nfet tail takes the inverted clock
XMC1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STRONGARM
* The preamplifier's outputs sit near VDD, so the StrongARM takes them on an nfet pair. Its kick
* lands on those outputs and not on the sample capacitors.
XM0 T CLKB VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* about 1 mV of offset, divided by the preamplifier's gain
XM1 X1 AP T VSS sky130_fd_pr__nfet_01v8 l=1 w=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XM2 X2 AN T VSS sky130_fd_pr__nfet_01v8 l=1 w=96 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* LATCH
* Long devices, because their mismatch reaches the input through the pair. The pmos are
* low-threshold, because a standard pmos barely regenerates from 1.62 V.
XM3 O1 O2 X1 VSS sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM4 O2 O1 X2 VSS sky130_fd_pr__nfet_01v8 l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM5 O1 O2 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM6 O2 O1 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* RESET
* outputs and both internal nodes are pulled to VDD while CLK is high
XM7 X1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 X2 CLKB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 O1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 O2 CLKB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Both buffers hold the same state until the latch decides, so O1 and O2 see equal loads
* whatever the previous decision was. The SR latch gates alone would load them unequally.
XM11 D1 O1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 D1 O1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 D2 O2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 D2 O2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 S1 D1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 S1 D1 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 R1 D2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM26 R1 D2 VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR LATCH
* NAND latch on the buffered outputs. O1 and then S1 fall when INP is above INN, which sets Q.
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
