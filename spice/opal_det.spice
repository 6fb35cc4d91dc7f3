* OPAL envelope detector
.subckt opal_det VDD VSS IN VBD SA SB VA VB

* INPUT BAND-PASS
* 1 kohm into the divider of Cc and the gate node rolls off near 3.5 GHz against M1's second harmonic
XR1 IN A VSS sky130_fd_pr__res_high_po w=0.69 l=1
XCC A G sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCG G VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* 2 kohm against 210 fF sets the high-pass near 400 MHz, well above a 50 MHz supply ripple
XRG G VBD VSS sky130_fd_pr__res_high_po w=0.35 l=1

* FOLLOWER
* the follower pulls its source up on every peak and the 6 kohm pull-down lets it fall between codes within 5 ns
XMF VDD G S VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRS S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCH S VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PING-PONG SAMPLES
* 500 fF each keeps kT/C noise near 0.1 mV. The comparator's gate charge kicks their common mode
* at every strobe, which the offset bench counts.
XMSA S SA VA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB S SB VB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA VA VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends opal_det
