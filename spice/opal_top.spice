* OPAL top level
.subckt opal_top VDD VSS RFIN IREF OUTP OUTN CODE0 CODE1 CODE2 CODE3 SAMPA SAMPB STRB CMP

* INPUT MATCH
* 4 pF of DC block and 15.5 nH resonate the pair's gate capacitance at 2.4 GHz with 0.4 nH of degeneration
XCDC0 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC1 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC2 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC3 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLG GL GI opal_ind l=15.5n q=10
XLSA SAI VSS opal_ind l=0.4n q=10
XLSB SBI VSS opal_ind l=0.4n q=10

* NOTCH INDUCTOR
XLF XBI NTI opal_ind l=27n q=10

* PARASITIC ESTIMATES
* The core is extracted with capacitance only, so the resistance of its gates and buses, and each route
* of this level outside the core, is estimated here. Gates follow R_poly W_f / (3 L n_f) + R_contact / n_f
* with 48.2 ohm/sq and 152 ohm a poly contact, because the kit's generator contacts each finger at one end.
* Metal takes Magic's sheet and via figures, and route capacitance its area and fringe coefficients.

* G from Lg: 80 um of 3 um metal 5 (0.029 * 80 / 3 = 0.77 ohm) and a via3 and via4 stack of 8 cuts (0.47 ohm),
* 240 um2 at 6.32 aF and 160 um of edge at 38.85 aF (7.7 fF, half at each end)
RPARGR GI GR 1.24
CPARGI GI VSS 3.85f
CPARGR GR VSS 3.85f
* M1A and M1B gates in parallel, each 48.2 * 1.5 / (3 * 0.15 * 64) + 152 / 64 = 4.89 ohm
RPARGM1 GR G 2.44

* SA and SB to Ls: 20 um of 5 um metal 5 (0.12 ohm) and the via stack (0.47 ohm), with the core's source bus
RPARSA SA SAI 0.84
RPARSB SB SBI 0.84

* XB and NT to Lf: 80 um of 2 um metal 5 each (1.16 ohm), a via stack (0.47 ohm) and the core's stub or bus,
* 160 um2 and 160 um of edge (7.2 fF, half at each end)
RPARXB XB XBI 1.88
CPARXB XB VSS 3.6f
CPARXBI XBI VSS 3.6f
RPARNT NTI NT 1.88
CPARNTI NTI VSS 3.6f
CPARNT NT VSS 3.6f

* cascode gates from their decoupled bias nodes
* M3A and M3B in parallel, each 48.2 * 3 / (3 * 0.15 * 40) + 152 / 40 = 11.83 ohm
RPARG3 VCAS G3 5.92
* M2A and M2B in parallel, each 48.2 * 3 / (3 * 0.25 * 40) + 152 / 40 = 8.62 ohm
RPARG2 VG2 G2 4.31

* OUTN to the detector: 30 um of 0.5 um metal 3 (2.8 ohm, 2.65 fF), which matches OUTP's extracted route
* to its dummy load inside the core
RPAROUTN OUTN OUTND 2.8
CPAROUTN OUTND VSS 2.65f

* CORE AND BIAS
XCORE VDD VSS G SA SB XB NT VCAS G3 VG2 G2 OUTP OUTN B0 B1 B2 B3 opal_core
XBIAS VDD VSS IREF G VCAS VBD VDRV opal_bias

* DETECTOR AND COMPARATOR
XDET VDD VSS OUTND VBD DRAIN opal_det
XGAIN VDD VSS DRAIN SWA SWB VA VB opal_gain
XCMP VDD VSS VA VB CK Q opal_cmp

* LOGIC INTERFACE
* the code buffers run from the bank driver rail
XBUF0 CODE0 VSS VSS VDRV VDRV B0 sky130_fd_sc_hd__buf_4
XBUF1 CODE1 VSS VSS VDRV VDRV B1 sky130_fd_sc_hd__buf_4
XBUF2 CODE2 VSS VSS VDRV VDRV B2 sky130_fd_sc_hd__buf_4
XBUF3 CODE3 VSS VSS VDRV VDRV B3 sky130_fd_sc_hd__buf_4
XBUFA SAMPA VSS VSS VDD VDD SWA sky130_fd_sc_hd__buf_4
XBUFB SAMPB VSS VSS VDD VDD SWB sky130_fd_sc_hd__buf_4
* the StrongARM evaluates while its clock is low, so the strobe is inverted
XINVS STRB VSS VSS VDD VDD CK sky130_fd_sc_hd__inv_4
XBUFC Q VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_4
.ends opal_top
