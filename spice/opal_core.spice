* OPAL core
.subckt opal_core VDD VSS G SA SB XB NT VCAS G3 VG2 G2 OUTP OUTN B0 B1 B2 B3

* INPUT PAIR
* 96 um at 4.2 mA gives gm near 30 mS and Cgg near 75 fF a side, placed in common centroid
* 64 fingers of 1.5 um, each contacted at one end, hold the gate to 4.9 ohm a side
XM1A YA G SA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=64 ad=13.92 as=14.355 pd=114.56 ps=118.14
XM1B YB G SB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=96 nf=64 ad=13.92 as=14.355 pd=114.56 ps=118.14

* CASCODES
* M3 keeps the notch node XB off M1's drain, whose Cgd would carry the code-dependent XB swing to the gate
* 120 um holds YA and YB near 30 ohm, low enough that their swing does not detune the match
* 40 fingers of 3 um hold each gate near 12 ohm
XM3A XA G3 YA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
XM3B XB G3 YB VSS sky130_fd_pr__nfet_01v8 l=0.15 w=120 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
* l=0.25 doubles ro against minimum length, which keeps the output load from reaching XB through M2
* 90 um sets 1/gm2 near 40 ohm, which trades notch Q for a residual gain above 0.5 and lower noise, once the
* drawn core's wiring and the route estimates are counted
* 40 fingers of 2.25 um hold each gate near 7.4 ohm
XM2A OUTP G2 XA VSS sky130_fd_pr__nfet_01v8 l=0.25 w=90 nf=40 ad=13.05 as=13.7025 pd=101.6 ps=106.68
XM2B OUTN G2 XB VSS sky130_fd_pr__nfet_01v8 l=0.25 w=90 nf=40 ad=13.05 as=13.7025 pd=101.6 ps=106.68

* LOADS
* 120 ohm drops 0.54 V at tt and leaves OUTP above 0.6 V at ss_cold with 0.25 V of swing
XRLA VDD OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=0.85
XRLB VDD OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=0.85

* UPPER CASCODE GATE
* VDD through a 12 MHz low-pass, so M2's drain-source voltage is its own Vgs less the load drop at any supply
* XCG2 is small on purpose. Its 52 ohm at 2.4 GHz lets both M2 gates follow part of the common XA and XB
* swing, which deepens the notch residual and saves about 1 dB of noise figure.
XRG2 VDD VG2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
* 20 times XRG2 below it holds VG2 at 0.95 VDD, so that M2's gate stays within 1.98 V of its bulk at the
* fast corner's 1.98 V with the tone's 70 mV on G2
XRG2L VG2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=198
XCG2 VG2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* VCAS DECOUPLING
XCCA VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCB VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* NOTCH BANK
* One 2 um unit is the LSB, about 2 % of the notch frequency. Each unit sits alone behind its switch, so
* every bottom-plate node reaches VSS through the switch's drain junction.
* Switches of 4 um a unit (195 ohm on, 2.8 fF off) keep C15/C0 near 1.9 and the loaded Q above 8.
* An off plate follows NT through its MIM at about 0.75 of NT's swing, which is near 2.8 V peak to peak
* at -10 dBm. Each plate is therefore held at VBANK through its own resistor, so that an off plate
* swings about a mean of 0.5 to 0.65 V rather than VSS and keeps its switch's drain junction reverse-biased.
* 200 kohm (218 um of 0.35 um) is nearly 30 times the LSB unit's 7 kohm, which keeps the bank's Q at code 0
* above 50, and adds 4 fF of poly to each plate. An on switch shorts its resistor to VSS, so the
* resistors cost no Q at high codes.

XC0_0 NT N0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS0 N0 B0 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRB0 N0 VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=218

XC1_0 NT N1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1_1 NT N1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS1 N1 B1 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRB1 N1 VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=218

XC2_0 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_1 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_2 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2_3 NT N2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS2 N2 B2 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XRB2 N2 VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=218

XC3_0 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_1 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_2 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_3 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_4 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_5 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_6 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3_7 NT N3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS3 N3 B3 VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
XRB3 N3 VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=218

* VBANK sits at 0.4 VDD unloaded (60 and 40 kohm, 18 uA at tt). Each on bit draws 3.6 uA through its
* resistor, which pulls VBANK to 0.53 V with three bits on. An off plate may sit anywhere from about
* 0.15 to 1.05 V, to stay within 0.3 V of forward bias at -20 dBm and within 1.98 V at -10 dBm.
XRBH VDD VBANK VSS sky130_fd_pr__res_high_po w=0.35 l=64.7
XRBL VBANK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.8

* fixed part, 46 fF, centres the extracted core's trim at codes 5 to 12 over the corners with the 27 nH notch inductor
* About 7 fF on NT moves the trim by one code.
XCF NT VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

* GAIN PEAK ALIGNMENT
* XB's own capacitance puts the gain peak 0.65 to 0.75 LSB above the OUTN minimum, and 160 fF on XB
* alone moves it back. Path A must not get a copy.
XCXB XB VSS sky130_fd_pr__cap_mim_m3_1 w=8.8 l=8.8

* DUMMY DETECTOR LOAD
* copies the detector's input network on OUTN, so both loads see the same shunt
* XCDP and XRDA are the detector's entry capacitor and its return. XCDG and XRDG stand for the peak
* and trough branches side by side (twice the capacitor, half the resistor), and XCGG for both
* followers' gates.
XCDP OUTP DA sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
XRDA DA VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9
XCDG DA DG sky130_fd_pr__cap_mim_m3_1 w=5.94 l=5.94
XRDG DG VSS VSS sky130_fd_pr__res_high_po w=0.69 l=9
XCGG DG VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends opal_core
