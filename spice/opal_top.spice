* OPAL top level
.subckt opal_top VDD VSS RFIN IREF OUTP OUTN CODE0 CODE1 CODE2 CODE3 SAMPA SAMPB STRB CMP

* INPUT MATCH
* 4 pF of DC block and 15.5 nH resonate the pair's gate capacitance at 2.4 GHz with 0.4 nH of degeneration
XCDC0 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC1 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC2 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC3 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLG GL G opal_ind l=15.5n q=10
XLSA SA VSS opal_ind l=0.4n q=10
XLSB SB VSS opal_ind l=0.4n q=10

* NOTCH INDUCTOR
XLF XB NT opal_ind l=27n q=10

* CORE AND BIAS
XCORE VDD VSS G SA SB XB NT VCAS OUTP OUTN B0 B1 B2 B3 opal_core
XBIAS VDD VSS IREF G VCAS VBD opal_bias

* DETECTOR AND COMPARATOR
XDET VDD VSS OUTN VBD DRAIN opal_det
XGAIN VDD VSS DRAIN SWA SWB VA VB opal_gain
XCMP VDD VSS VA VB CK Q opal_cmp

* LOGIC INTERFACE
XBUF0 CODE0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__buf_4
XBUF1 CODE1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__buf_4
XBUF2 CODE2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__buf_4
XBUF3 CODE3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__buf_4
XBUFA SAMPA VSS VSS VDD VDD SWA sky130_fd_sc_hd__buf_4
XBUFB SAMPB VSS VSS VDD VDD SWB sky130_fd_sc_hd__buf_4
* the StrongARM evaluates while its clock is low, so the strobe is inverted
XINVS STRB VSS VSS VDD VDD CK sky130_fd_sc_hd__inv_4
XBUFC Q VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_4
.ends opal_top
