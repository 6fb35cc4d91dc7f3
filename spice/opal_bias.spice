* OPAL bias
.subckt opal_bias VDD VSS IREF VG VCAS VBD VDRV

* INPUT PAIR REPLICA
* One 2 um finger against the pair's 64 fingers of 1.5 um sets 3.3 mA a path at tt. A 1.5 um finger matches
* the pair's fingers but sets more current than the cascodes hold at 1.62 V with the 120 ohm loads.
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR IREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* 20 kohm keeps the bias path out of the input match
XRG IREF VG VSS sky130_fd_pr__res_high_po w=0.35 l=20

* CASCODE BIAS
* the PMOS mirror feeds a stack that sits on VSS, so a VDD ripple barely moves VCAS
XMN1 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP1 VT PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* VCAS taps the string 5.7 kohm above a cascode replica, which puts M1's drains near 0.35 V at tt and
* 0.25 V at ss_cold
XRCT VT VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=1.15
XRC VCAS VC VSS sky130_fd_pr__res_high_po w=0.35 l=4.8
XMC VC VC VSS VSS sky130_fd_pr__nfet_01v8 l=0.25 w=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
XCC VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DETECTOR BIAS
* the top of the cascode string through an 18 MHz low-pass
XRD VT VBD VSS sky130_fd_pr__res_high_po w=0.35 l=10
XCD VBD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* BANK DRIVER RAIL
* The bank switches' gate buffers run 3 % below VDD, so that an on switch keeps its gate within 1.98 V of
* a drain that the notch current pulls below VSS at the fast corner's 1.98 V. 4 pF carries the gate
* charge of a code change, and 2.9 kohm refills it with a 12 ns time constant.
XRDH VDD VDRV VSS sky130_fd_pr__res_high_po w=0.35 l=3.3
XRDL VDRV VSS VSS sky130_fd_pr__res_high_po w=0.35 l=106
XCDR VDRV VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends opal_bias
