* OPAL top level
.subckt opal_top VDD VSS RFIN IREF OUTP OUTN CODE0 CODE1 CODE2 CODE3 SAMPA SAMPB STRB CMP SENSE

* INPUT MATCH
* 4 pF of DC block and 15.5 nH resonate the pair's gate capacitance at 2.4 GHz with 0.4 nH of degeneration
XCDC0 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC1 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC2 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCDC3 RFIN GL sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XLG GL GI opal_ind l=13.5n q=10
XLSA SAI VSS opal_ind l=0.4n q=10
XLSB SBI VSS opal_ind l=0.4n q=10

* NOTCH INDUCTOR
XLF XBI NTI opal_ind l=27n q=10

* PARASITIC ESTIMATES
* The core is extracted with capacitance only, so the resistance of its gates and buses, and each route
* of this level outside the core, is estimated here. Gates follow R_poly W_f / (3 L n_f) + R_contact / n_f
* with 48.2 ohm/sq and 152 ohm a poly contact, because the kit's generator contacts each finger at one end.
* Metal takes Magic's sheet and via figures, and route capacitance its area and fringe coefficients.

* The inductors stand beside the core with their terminals facing its pins, so each RF route is 60 um
* or less of wide metal 5, reached through 32-cut via stacks (via2 3.41, via3 3.41, via4 0.38 ohm a cut).

* G from Lg: 60 um of 6 um metal 5 (0.029 * 60 / 6 = 0.29 ohm), the via2 to via4 stack (0.22 ohm) and the
* core's strap from its pin to the bars (0.24 ohm), 360 um2 at 6.32 aF and 120 um of edge at 38.85 aF
* (7.0 fF, half at each end)
RPARGR GI GR 0.75
CPARGI GI VSS 3.5f
CPARGR GR VSS 3.5f
* M1A and M1B gates in parallel, each 48.2 * 1.5 / (3 * 0.15 * 64) + 152 / 64 = 4.89 ohm, and the bars
* along the fingers, lumped 0.64 ohm for side A in the outer columns and 0.18 ohm for side B
RPARGM1 GR G 2.65

* SA and SB to Ls: 20 um of 5 um metal 5 (0.12 ohm), the via3 and via4 stack (0.12 ohm) and the core's
* source bus to its farther finger row (0.24 ohm)
RPARSA SA SAI 0.48
RPARSB SB SBI 0.48

* XB and NT to Lf: 60 um of 5 um metal 5 each (0.35 ohm) and the via3 and via4 stack (0.12 ohm), with the
* core's XB stub (0.19 ohm) or NT bus and strap to XCF (0.48 ohm), 300 um2 and 130 um of edge
* (7.0 fF, half at each end)
RPARXB XB XBI 0.66
CPARXB XB VSS 3.5f
CPARXBI XBI VSS 3.5f
RPARNT NTI NT 0.95
CPARNTI NTI VSS 3.5f
CPARNT NT VSS 3.5f

* cascode gates from their decoupled bias nodes
* M3A and M3B in parallel, each 48.2 * 3 / (3 * 0.15 * 40) + 152 / 40 = 11.83 ohm, and their plate and
* via stacks, lumped 0.25 ohm
RPARG3 VCAS G3 6.17
* M2A and M2B in parallel, each 48.2 * 2.25 / (3 * 0.25 * 40) + 152 / 40 = 7.42 ohm, with 0.16 ohm of plate
RPARG2 VG2 G2 3.87

* OUTN to the detector: 30 um of 0.5 um metal 3 (2.8 ohm, 2.65 fF), which matches OUTP's extracted route
* to its dummy load inside the core
RPAROUTN OUTN OUTND 2.8
CPAROUTN OUTND VSS 2.65f

* CORE AND BIAS
XCORE VDD VSS G SA SB XB NT VCAS G3 VG2 G2 OUTP OUTN B0 B1 B2 B3 opal_core
XBIAS VDD VSS IREF G VCAS VBD VDRV opal_bias

* DETECTOR AND COMPARATOR
XDET VDD VSS OUTND VBD SEN DRAIN opal_det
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
* the sensing chain is biased only while SENSE is high
XBUFS SENSE VSS VSS VDD VDD SEN sky130_fd_sc_hd__buf_4
* the StrongARM evaluates while its clock is low, so the strobe is inverted
XINVS STRB VSS VSS VDD VDD CK sky130_fd_sc_hd__inv_4
XBUFC Q VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_4
.ends opal_top
