* OPAL core: two cascoded paths, loads and notch bank
.subckt opal_core VDD VSS G SA SB XB NT VCAS OUTP OUTN B0 B1 B2 B3

* INPUT PAIR
* 16 x 6 um at 4.5 mA gives gm near 30 mS and Cgg near 75 fF a side; the pair is placed in common centroid
XM1A XA G SA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
XM1B XB G SB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22

* CASCODES
* l=0.25 doubles ro against minimum length, which holds the OUTN minimum within 0.7 LSB of the gain peak
* 120 um sets 1/gm2 near 30 ohm, which trades a loaded notch Q near 5 for a residual gain near 0.5 and lower noise
XM2A OUTP VCAS XA VSS sky130_fd_pr__nfet_01v8 l=0.25 w=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM2B OUTN VCAS XB VSS sky130_fd_pr__nfet_01v8 l=0.25 w=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* LOADS
* 112 ohm drops 0.5 V at tt and leaves OUTP above 0.65 V at ss_cold with 0.25 V of swing
XRLA VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.7
XRLB VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.7

* VCAS DECOUPLING
XCCA VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCB VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NOTCH BANK
* One 2 um unit is the LSB, about 2 % of the notch frequency. Each unit sits alone behind its switch, so
* every bottom-plate node reaches VSS through the switch's drain junction.
* Switch width is 4 um a unit: 195 ohm on and 2.8 fF off keeps C15/C0 near 1.9 and the loaded Q above 8.
XC0_0 NT N0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS0 N0 B0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

XC1_0 NT N1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1_1 NT N1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS1 N1 B1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

XC2_0 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_1 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_2 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_3 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS2 N2 B2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

XC3_0 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_1 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_2 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_3 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_4 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_5 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_6 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_7 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS3 N3 B3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* fixed part, 76 fF, sets code 7 near 2.4 GHz with the bench's 27 nH notch inductor
XCF NT VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* DUMMY DETECTOR LOAD
* copies the detector's input network on OUTN, so both loads see the same shunt
* The 2.5 um capacitor stands for the detector's 2 um one plus its follower gate. It matches the
* detector's input admittance at 2.4 GHz within 1 % in susceptance and 2 % in conductance at tt.
XRDP OUTP DA VSS sky130_fd_pr__res_high_po w=0.69 l=1
XCDP DA DG sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGP DG VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XRGP DG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1

.ends opal_core
