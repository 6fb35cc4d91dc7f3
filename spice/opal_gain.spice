* OPAL detector gain stage
.subckt opal_gain VDD VSS DRAIN SA SB VA VB

* CURRENT GAIN
* Three mirrors of 5 each carry the follower's current to OUT at about 125 times. Their offset is
* common to both samples, so only the comparator's offset counts against the contrast.
XMP1 DRAIN DRAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1O N2 DRAIN VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMN2 N2 N2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2O P3 N2 VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=10 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMP3 P3 P3 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3O OUT P3 VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.5 w=40 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
* 462 ohm drives the 7.3 pF samples with a 3.4 ns time constant at tt
XRO OUT VSS VSS sky130_fd_pr__res_high_po w=2.85 l=2.8

* SAMPLE SWITCHES
XINA_N SAN SA VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINA_P SAN SA VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINB_N SBN SB VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINB_P SBN SB VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAN OUT SA VA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSAP OUT SAN VA VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XSBN OUT SB VB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XSBP OUT SBN VB VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=60 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* PING-PONG SAMPLES
* 7.3 pF each, so the comparator's gate charge (about 3 pF while it evaluates) moves them little
XCA0 VA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA1 VA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA2 VA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCA3 VA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB0 VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB1 VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB3 VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends opal_gain
