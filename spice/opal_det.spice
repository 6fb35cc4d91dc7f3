* OPAL envelope detector
.subckt opal_det VDD VSS IN VBD SENSE DRAIN

* BIAS
* VBD carries no DC current, because it is the filtered cascode bias of the core
XMQ PQ VBD SQ VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ SQ SR VSS sky130_fd_pr__res_high_po w=0.35 l=79
* SENSE low cuts the reference current, and with it every mirror from PQ. The switch's
* on-resistance is about 0.1 % of XRQ.
XMSQ SR SENSE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPQ PQ PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* FOLLOWER GATE BIAS
* A copy of the follower and its source resistor sits at about 1.5 uA, so the follower rests
* near 15 mV above VSS and its current can grow several times over with the tone.
XMPB GB PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB GB GB RB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB RB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
* 1.5 uA charges this in under 100 ns after power-up
XCGB GB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CASCODE BIAS
* about 0.45 V over a diode, which leaves the follower's drain near 0.45 V at every corner
XMPC GC PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRC GC GCD VSS sky130_fd_pr__res_high_po w=0.35 l=60
XMCB GCD GCD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGC GC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* INPUT HIGH-PASS
* Two sections, each near 350 MHz, take 20 mV of supply ripple on OUTN down to about 0.1 mV at
* the gate. The 29 fF entry keeps the load on OUTN near 11 fF and 0.12 mS at 2.4 GHz and tt.
XC1 IN N1 sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
* XR1 returns to VSS so that the ripple current through XC1 stays out of GB
XR1 N1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
XC2 N1 GD sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XR2 GD GB VSS sky130_fd_pr__res_high_po w=0.35 l=9

* FOLLOWER
* The follower charges XCS on the tone's peaks, and XRS discharges it in 5 ns between codes.
* Its current, not its source voltage, is the output.
XMD DC GD SD VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS SD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
XCS SD VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
* the cascode keeps the drain still, because the follower's short channel turns drain ripple into current
XMC DRAIN GC DC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TROUGH FOLLOWER BIAS
* a VDD-referenced copy of the trough follower, fed by a 1.5 uA sink
XMPB2 NB2 PQ VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 NB2 NB2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNQ2 GPB NB2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB VDD SPB VSS sky130_fd_pr__res_high_po w=0.35 l=9
XMBP GPB GPB SPB VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* decoupled to VDD, so the trough follower's gate rides on the supply ripple like its source resistor
XCGP GPB VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TROUGH FOLLOWER
* The peak follower alone reads the positive peak, which M1's second harmonic moves by several mV
* a code as its phase turns with the notch. The trough follower reads the negative peak, and the
* sum of both currents cancels the second harmonic.
XC2P N1 GP sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XR2P GP GPB VSS sky130_fd_pr__res_high_po w=0.35 l=9
XMDP DP GP SP VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRSP VDD SP VSS sky130_fd_pr__res_high_po w=0.35 l=9
XCSP SP VDD sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XMNDP DP DP SDP VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS DRAIN DP SNS VSS sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* With SENSE low the trough follower's gate and source both sit at VDD, and its low-threshold
* channel still leaks several nA, which the gain stage's mirrors would turn into several uA.
* Switches in both sources of its mirror cut the leak. They are scaled as the mirror, so their
* small drops leave its ratio alone.
XMSDP SDP SENSE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSNS SNS SENSE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends opal_det
