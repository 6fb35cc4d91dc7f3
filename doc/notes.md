# Design notes

OPAL subtracts a notched cascode path from a plain one. Both paths share the input pair's gate G, and path B carries a series LC notch (Lf and the 4-bit MIM bank on NT) from its cascode node XB to VSS, so OUTP minus OUTN keeps the wanted tone while blockers cancel. At start-up the calibration loop applies a 2.4 GHz tone, steps the bank and keeps the code of lowest OUTN amplitude, which must land within one LSB of the code of highest gain. The envelope of OUTN is read by a current-mode detector (opal_det), amplified by a mirror stage into ping-pong sample capacitors (opal_gain) and compared by a StrongARM (opal_cmp), and the FSM (opal_cal) sequences all of it.

These notes keep every failure met while bringing the design up, with its cause and its fix or the reason it stays open, and the records of runs made outside CI. Figures are from the schematic at tt unless a corner or the extracted core is named. They come from `signoff sim` runs of the benches, or from scratch decks and sweeps built from the same netlists. The current figures of the rows are given in the Results table of the project overview and are not repeated here.

An entry is fixed, open (not met, or not mended) or undone (a fix that was taken back). A record is a set of runs rather than a failure.

| id | block | status | title |
|---|---|---|---|
| N1 | opal_core | fixed | Load resistors dropped 1 V |
| N2 | opal_core | fixed | Residual gain too low for the noise figure |
| N3 | opal_bias | fixed | Cascode bias left M1 in triode |
| N4 | opal_top | fixed | Notch inductor moved the wrong way |
| N5 | opal_core | fixed | Criterion gap above its budget |
| N6 | opal_core | fixed | Bank trimmed low after the wire loads |
| N7 | opal_cmp | fixed | Standard pfet pair would not turn on |
| N8 | opal_cmp | open | Comparator offset above its budget |
| N9 | opal_cmp | undone | Always-on tail broke the calibration |
| N10 | benches | open | Whole-circuit transient stopped at 5 ps |
| N11 | opal_core | open | Blocker compresses the input pair |
| N12 | opal_core | fixed | Dummy detector load did not match |
| N13 | opal_core | fixed | Wire loads were half of Magic's |
| N14 | opal_cal | fixed | Code 0 was sampled without the strobe's kick |
| N15 | benches | fixed | Noise figure source at 317 K |
| N16 | layout | fixed | First layout cut failed DRC on five rules |
| N17 | layout | fixed | LVS slips of the first layout cut |
| N18 | layout | fixed | Metal 4 over XCXB counted as wiring on XB |
| N19 | benches | fixed | Noise shares of zero on the extracted core |
| N20 | layout | fixed | Wiring on G and NT |
| N21 | opal_det | fixed | Sensing chain passed too little contrast |
| N22 | opal_core | fixed | Dummy load still copied the first detector |
| N23 | opal_gain | fixed | Decision margin at ss_hot |
| N24 | opal_gain | open | Decision margin at the ss_lowrc_hot crossing |
| N25 | opal_det | open | Supply ripple reaches the samples |
| N26 | opal_det | open | Decision margin with a -30 dBm tone |
| N27 | layout | record | Second layout cut |
| N28 | opal_top | record | Crossings of the drawn core |
| N29 | opal_top | record | Thirty mismatch samples at -30 dBm |
| N30 | model | fixed | One cascode admittance missed the gain by 1 dB |
| N31 | model | fixed | Reactance fit lost its capacitance |
| N32 | model | open | Rejection of the model away from 2.4 GHz |
| N33 | model | record | Calibration around the model from -40 to -5 dBm |
| N34 | model | record | Power sweep and blocker spectrum of the model |
| N35 | opal_cal | record | OpenROAD flow of the calibration logic |
| N36 | opal_core | fixed | Gate resistance of the input pair |
| N37 | opal_core | open | Redrawn core lost gain, rejection and noise figure to its wiring |
| N38 | opal_core | fixed | Bank junctions forward-biased at strong tones |
| N39 | opal_core | fixed | Gates at VDD beyond 1.98 V at ff_cold |
| N40 | opal_core | open | Rejection from the source below 4 dB |
| N41 | model | fixed | Model transconductance came from the compared sweep |
| N42 | benches | record | Parallel fingers merged for simulation |
| N43 | layout | record | Third layout cut |
| N44 | layout | fixed | Layout slips of the third cut |
| N45 | opal_top | open | Decision margins on the third cut, and the fifth corner |
| N46 | opal_bias | record | Path current with narrow fingers |
| N47 | opal_det | fixed | Sensing chain drew current after calibration |
| N48 | opal_cal | fixed | Code 0 sampled before the chain had woken |
| N49 | opal_det | open | RF conversion ahead of the detector |
| N50 | opal_gain | record | Gain-stage mirrors compress above 10 uA |
| N51 | opal_top | record | Mismatch samples at -30 dBm, at tt and at the fifth corner |
| N52 | opal_cmp | undone | Preamplified comparator lost the fifth corner at -30 dBm |

## Failures

### N1 Load resistors dropped 1 V
The first loads (res_high_po, 5.73 um by 3 um) measured 244 ohm at 4.1 mA, which left OUTP near 0.8 V and M2 out of saturation. The head resistance of the kit's poly resistor is a large part of a short wide body. We cut the body to 0.7 um, which gives 112 ohm and OUTP near 1.3 V at tt and 1.1 V at ss_hot.

### N2 Residual gain too low for the noise figure
With 200 um cascodes (1/gm2 near 20 ohm) the loaded notch Q was near 6 as planned, but the residual gain was only 0.37 and the noise figure came out at 8.9 dB at the mid code, because M1's noise is multiplied by one over the residual squared. We narrowed M2 to 120 um. The residual rises near 0.5, the noise figure at the trimmed code falls to 7.2 dB, and the rejection at 2.0 GHz drops from 10 dB to 8 dB, which still leaves 4 dB of margin.

### N3 Cascode bias left M1 in triode
VCAS came from a diode replica of M2 at equal density over 5.5 kohm, which put XA at 0.33 V. The replica sits at VSS and sees no body effect, while M2's source sits near 0.45 V. We raised the resistor to 7.9 kohm, so XA and XB sit at 0.44 V at tt and 0.35 V at ss_hot. The lower cascodes of N5 later moved VCAS to a tap on the bias string.

### N4 Notch inductor moved the wrong way
Raising Lf from 29 nH to 31 nH moved the code of 2.4 GHz from 5 to 3, not up, because code 15 holds the most capacitance. Lf of 27 nH puts the highest-gain code at 7 at tt.

### N5 Criterion gap above its budget
The code of lowest OUTN and the code of highest gain sat 0.9 LSB apart at tt in the first cut (lowest OUTN at 6.1, highest gain at 7.0), against a budget of 0.6 LSB. With separate gates the gap fell from 0.88 to 0.55 LSB in a scratch sweep. The first attempts, each a sweep of all 16 codes at tt, changed M2 alone:

| attempt | gap (LSB) | noise figure (dB) | note |
|---|---|---|---|
| M2 200 um, l = 0.15 um | 0.88 | 8.9 | first cut |
| M2 200 um, l = 0.25 um | 0.65 | 9.1 | gain down to 9.7 dB |
| M2 120 um, l = 0.25 um | 0.94 | 7.2 | kept |
| M2 150 um, l = 0.35 um | 1.07 | 7.0 | more Cgs at XB |
| M2 160 um, l = 0.25 um | 0.85 | 7.6 | |
| 2.5 um bank unit (LSB near 3 %) | 0.72 | 7.6 | breaks the rule of one 2 um unit for the LSB |

Once the wire loads came from Magic's coefficients the gap was 0.77 LSB at tt, 0.60 to 0.74 LSB at the other CI corners, 1.17 LSB at ss with low res and cap at 1.62 V and 105 C, and 0.49 to 0.89 LSB over the 30 mismatch samples at tt.

#### Where the gap came from
We split it with scratch AC runs of all 16 codes at 2.4 GHz that save G, XA, XB, OUTP and OUTN, and take both criteria referred to G as well as to RFIN. Figures are at tt on that core, with the bench's three-point parabola.

| part | gap (LSB) | run |
|---|---|---|
| total | 0.77 | bench figure |
| gate voltage | 0.48 | total less the gap referred to G |
| output side | 0.29 | gap referred to G, the same referred to OUTP |
| XB and XA capacitance | 0.23 of the 0.29 | 190 fF taken off both nodes |
| load seen through the cascode | 0.13 of the 0.29 | OUTP and OUTN held at AC ground, of which 0.07 is the 300 fF mixer load |
| 2 fF from G to XA and XB | below 0.02 | couplings removed |

The output-side runs overlap, so their parts do not add up to 0.29 LSB.

The gate term is M1B's Cgd (about 27 fF) carrying the code-dependent XB swing to G. Over the codes |XB/G| moves from 0.53 to 0.80 and its phase from 146 to 174 degrees, so the conductance that M1B adds at G falls from 0.72 mS at code 0 to 0.58 mS at code 8. G sees about 880 ohm, so |G/RFIN| rises by 2.8 % a code at the trim (3.34 at code 0, 3.75 at code 7). The gain peak is flat, so that slope moves it up by about 0.3 LSB and the OUTN minimum down by the rest. Lg from 15 to 20 nH only scales the term (0.64 to 0.21 LSB) while s11 goes from -21 to -5 dB, and no setting nulls it. At ss_hot the split is 0.45 LSB at the gate and 0.30 LSB on the output side.

The output-side term is the phase of the notch residual. OUTN/OUTP traces a circle over the codes whose centre sits 1.7 degrees off the real axis, so the lowest |OUTN| and the highest |OUTP - OUTN| lie 8 degrees apart on it. The circle is swept at 28 degrees a code, which gives 0.30 LSB. XB's capacitance, mostly M2's Cgs, sets that phase.

#### Attempts on the loaded core
Gap in LSB, noise figure and 2.0 GHz rejection in dB. All runs are scratch sweeps of the schematic.

| attempt | gap tt | gap ss_hot | NF ss_hot | rej 2.0 GHz ss_hot | result |
|---|---|---|---|---|---|
| starting point | 0.77 | 0.74 | 8.46 | 5.94 | |
| lower cascode M3 (120 um) between M1 and M2, ideal gate biases of 1.25 V and 1.72 V | 0.43 | 0.67 | 8.22 | 5.76 | gate term 0.06, but M2 had 0.40 V at ss_hot and its ro doubled the output term |
| M2's gates on VDD, M3's on a retuned VCAS | 0.44 | 0.52 | | 5.57 | |
| the same with M3 at 60 or 90 um | 0.38, 0.41 | 0.40, 0.47 | | 3.69, 4.88 | match detuned, rejection lost |
| the same with M2 at l = 0.15, 0.2 or 0.35 um | 0.57, 0.44, 0.62 | 0.48, 0.45, 0.76 | | | no gain |
| M2's gates on VDD, Lg 15.5 nH, XCF 5 um | 0.52 | 0.67 | | 7.90 | |
| and 60 fF more on XB alone | 0.26 | 0.40 | 8.72 | 8.48 | noise figure too high, and PSRR fell to 10.1 dB at ss_cold because VDD reached XB through M2 |
| and 20 fF more on OUTN instead | 0.25 | 0.41 | | 8.61 | |
| M2's gates on VDD through a low-pass with 0.2, 0.46, 0.9, 1.8, 3.6 or 7.3 pF or an ideal capacitor, 60 fF on XB | 0.96 to 0.25 | 1.05 to 0.42 | 6.12 to 8.68 | 6.7 to 7.3 | the gate capacitor trades noise figure against gap |
| 30 to 120 fF from XA to XB | 0.72 to 0.84 | 0.86 to 0.98 | | | worse |
| 1.27 pF on M2's gates, 140 fF MIM on XB, bias from the tapped string | 0.17 | 0.19 | 7.73 | 7.20 | 0.39 LSB at the cap-low crossing |
| the same with M3 at l = 0.2 um | 0.13 | 0.24 | 8.15 | 7.25 | noise figure |
| 1.27 pF on M2's gates, 160 fF MIM on XB | 0.09 | 0.10 | 7.68 | 6.94 | kept |

The kept core stacks M3 under M2 in each path, so M1's drain no longer sits on the notch node, and moves M2's gates to VDD through a 12 MHz low-pass. With M1's drain on XB, its Cgd fed the code-dependent XB swing back to the shared gate (the gate term above). M3 is 120 um wide, which holds YA and YB near 30 ohm. At 60 or 90 um their swing reached the gate through M1's Cgd and detuned the match. The 1.27 pF of the low-pass is small on purpose. At 2.4 GHz it is 52 ohm, so both M2 gates follow part of the common XA and XB swing, and that reactance deepens the notch residual (0.9 dB of noise figure at ss_hot against an ideal AC ground, for 0.13 LSB of gap). A 160 fF MIM on XB alone moves the gain peak back onto the OUTN minimum. Without it the gap is 0.76 LSB at tt and 0.87 LSB at ss_hot, and the MIM costs about 1 dB of 2.0 GHz rejection while adding 1.7 dB at 2.8 GHz. VCAS taps the bias string 5.7 kohm above the replica, and the detector bias stays at the top of the string within 6 mV of its old level at every corner. Lg is 15.5 nH.

The kept core gives -0.03 to 0.10 LSB at the CI corners and 0.04 to 0.26 LSB at the three crossings. Over 30 mismatch samples at each of those seven corners it stays within -0.18 to 0.48 LSB, the worst being ff at 1.62 V and 105 C.

### N6 Bank trimmed low after the wire loads
With Magic's wire loads the trim fell to code 5 at tt, 2 at both ss corners and 9 at ff_cold. About 7 fF on NT moves the trim by one code, so an extracted route of 10 to 25 fF would have run the ss corners off the bank. We cut XCF from 6 um to 5 um (76 fF to 54 fF). The trim is now code 8 at tt, 5 at ss_hot and ss_cold, 12 at ff_cold, and 8, 12 and 5 at the three crossings (ff at 1.62 V and 105 C, ss at 1.62 V and 105 C with low res and cap, ff at 1.98 V and -40 C with high res and cap). The recentred bank costs 0.23 dB of noise figure at ss_hot, probably from the switch resistance of the higher code.

On the extracted second layout cut (N27) the 5 um XCF trimmed to code 8 at tt, 5 at both ss corners and 13 at ff_cold, the top of the budget. A smaller XCF moves the trim up, not down, because the bank must then supply more of the notch capacitance. Each attempt is `lna` at the four CI corners on the extracted core, with the code and, in parentheses, the position of lowest OUTN:

| XCF (um) | tt | ss_hot | ss_cold | ff_cold | note |
|---|---|---|---|---|---|
| 5.0 | 8 (8.14) | 5 (4.73) | 5 (5.03) | 13 (12.59) | ff_cold on the edge |
| 4.8 | 9 (8.68) | 5 (5.28) | 6 (5.63) | 13 (13.27) | wrong way |
| 5.2 | 8 (7.55) | 4 (4.19) | 4 (4.46) | 12 (11.94) | |
| 5.1 | 8 (7.88) | 4 (4.43) | 5 (4.77) | 12 (12.26) | kept |

With 5.1 um the three crossings trim to 8, 12 and 5. XCXB, Lg and Lf stay as they were, because the gap stays within 0.16 LSB at every corner and crossing.

### N7 Standard pfet pair would not turn on
The first comparator used a standard pfet_01v8 pair. With the sample capacitors near 0.8 V the pair saw under 1 V of source-gate voltage and barely conducted, so the internal nodes never left VSS and the bisection found no trip point inside 10 mV. We moved the pair to pfet_01v8_lvt, which decides within a few nanoseconds.

### N8 Comparator offset above its budget
The kit's mismatch model gives the low-threshold pfet about 8.6 mV um (Vgs spread of 40 copies at 100 uA, 1.9 mV for 24 um by 1 um and 0.88 mV for 48 um by 2 um), so the pair needs over 1000 um2 a side. Sensitivity runs with a 5 mV gate shift on one device at a time, mismatch off, show that besides the pair only the latch devices reach the input: the latch pmos at 0.24 mV per mV and the latch nmos at 0.14 mV per mV, once both are low-threshold and long.

Three faults held the offset up on the way, and one fix was undone (N9).
- The first NOR latch loaded O1 and O2 by its previous state. Both outputs now drive equal inverters ahead of a NAND latch.
- Standard pfet latch devices barely conducted from X nodes near 1.3 V, so larger ones failed to regenerate within 20 ns and the search found no trip point. Low-threshold latch pmos fixed it.
- The bench first drove the inputs from ideal sources at 0.8 V. The sample capacitors sit near 0.55 V at tt, so the bench now holds its inputs on 500 fF MIM capacitors at that level, as the detector does, and prints the driven offset beside the held one.
- In the whole-circuit run the common mode of the held capacitors jumps at every strobe (by 0.42 V with the 400 um pair), because the clocked tail forms the large pair's channel from nothing. Through mismatch this kick adds about as much offset as the pair itself.

Each attempt is 30 samples of `cmp_offset` at tt. Figures before the third fix are from driven inputs.

| attempt | driven (mV) | held (mV) | note |
|---|---|---|---|
| pair 24 um by 1 um, standard latch pmos 4 um by 0.5 um, inputs at 0.8 V | 3.98 | | first cut |
| pair 192 um by 2 um, tail 2 um by 1 um, inputs at 0.8 V | 0.92 to 1.02 | | |
| pair 400 um by 3 um, tail 8 um by 0.5 um, inputs at 0.8 V | 0.79 | | |
| the same at 0.55 V | 2.43 | | the real common mode |
| low-threshold latch pmos 16 um by 2 um, nmos 8 um by 1 um, pair 192 um by 2 um | 0.57 | 1.13 | clocked tail |
| the same with pair 400 um by 3 um | 0.57 | 1.19 | more kickback |
| the same with pair 288 um by 2 um | 0.62 | 0.81 | kept |
| 2 pF sample capacitors, pairs 192 and 400 um | | 0.95, 0.99 | not taken |
| pair 400 um by 3 um, tail always on, 8 um by 1 um | 0.46 | 0.46 | breaks the calibration |

The kept comparator is the 288 um pair with a clocked tail. It gives 0.73, 0.57 and 1.05 mV held at ss_hot, ss_cold and ff_cold, with the bench's inputs at 0.55 V there too. The row stays open at 0.81 mV. The plan's fallback, a gain stage ahead of the sample capacitors, would lower the offset against the code contrast rather than the offset itself.

A preamplifier ahead of the StrongARM, which keeps the latch's kick off the sample capacitors, was then built and taken back (N52). Each attempt is 30 samples of `cmp_offset` at tt, held on the 7.3 pF sample capacitors at 0.35 V (`signoff sim`, schematic):

| attempt | preamplifier | StrongARM | held (mV) | note |
|---|---|---|---|---|
| 1 | low-threshold pfet pair 640 um by 2 um, resistor loads | pfet pair 64 um by 1 um | 1.59 | the StrongARM's own offset, referred through a gain of about 3 |
| 1b | the same | pfet pair 288 um by 2 um | 0.487 | `gain_step` 43.0 ns at ss_hot against 40: 3 pF of input load slows the gain stage |
| 2 | native nfet pair 1200 um by 0.9 um with native cascodes, 27 kohm loads | nfet pair 48 um by 1 um | 0.453 | |
| 3 | the same | nfet pair 96 um by 1 um | 0.402 | met the row, taken back (N52) |

The native pair's gate-source voltage is near zero or below, so its tail sits at or above the input level, and the stage worked from 0.30 to 1.1 V of common mode at tt and ff_cold, and 0.30 to 0.90 V at ss_hot and ss_lowrc_hot (scratch sweeps of the comparator, schematic); its gain was still 5.6 at 0.18 V at ss_lowrc_hot. The kit models the native device only up to 0.9 um long, so its area comes from width; its thick oxide loads each sample capacitor with about 1.4 pF, against 3 pF for the pfet pair of attempt 1. The cascodes hold the pair's drains still: without them the Miller charge raised the input capacitance to 2.3 pF, and a tracking sample coupled 16 % into the held one. With them it coupled 6.4 to 8.2 %, the mechanism of N9 about six times weaker. Its bias ran from SENSE, and a bench of its own gave its wake-up (46 to 74 ns over the corners), decision time (1.7 to 4.2 ns) and current (20 to 41 uA on, under 0.15 uA off). The StrongARM on the sample capacitors stays, and the row stays open at 0.76 mV.

The search is exact to its 1.2 uV step once the latch pmos are low-threshold. A mismatch-free comparator then gave the same trip point at every time step and reltol tried. With standard latch pmos it moved between -0.52 and +0.13 mV, because the slow regeneration was sensitive to the integration steps.

### N9 Always-on tail broke the calibration
An always-on tail removed most of the kick of N8 and gave 0.46 mV held at tt and 0.43 to 0.50 mV at the other corners. It broke the calibration, which then kept code 0 at tt. With the pair always conducting, its gate capacitance (several pF) ties each held capacitor (500 fF) to the shared tail node, so the held sample follows the sample being tracked on the other capacitor, and the held best lost 6 to 13 mV at each strobe. The bench holds both inputs at once and cannot show this. Ending the strobe at the rising edge, before the next sample tracks, did not help. We went back to the clocked tail.

### N10 Whole-circuit transient stopped at 5 ps
The calibration transient at a 5 ps step stopped at 0.301 us with "timestep too small" on the DAC bridge that drives code bit 0. The same deck runs at 4 ps and at 8 ps, and neither a 100 ohm series resistor after the bridge, longer bridge edges nor `minbreak` helped. The stop stays unexplained. We compare 8 ps with 4 ps, which checks the integration warp more strictly than 5 ps would.

### N11 Blocker compresses the input pair
The stretch row asks for at most 1 dB of in-band gain loss under a -15 dBm blocker at 2.0 GHz. The first cut loses 2.52 dB at tt, referred to the source (2.10 dB referred to the pin, the input match taking the rest). The blocker reaches the shared gate unfiltered, because the notch acts only after M1, and the output common mode falls by 66 mV under it. A -20 dBm blocker costs 0.52 dB, so the 1 dB point is near -18 dBm. More source degeneration helps linearity but costs gain and noise figure. Each attempt is `blocker` and `lna` at tt. The 0.4 nH row is from the final CI run, the others from a scratch copy made before the dummy detector load was resized by 0.5 um:

| Ls each side | gain loss (dB) | gain (dB) | noise figure (dB) | 2.0 GHz rejection (dB) |
|---|---|---|---|---|
| 0.4 nH | 2.52 | 11.67 | 7.27 | 8.04 |
| 0.6 nH | 1.85 | 9.97 | 7.83 | 7.35 |
| 0.8 nH | 1.36 | 8.57 | 8.30 | 6.84 |

At 0.8 nH the noise figure rises by 1 dB at tt, and ss_hot, already at 8.25 dB with 0.4 nH, would then be near or past 9 dB, so we kept 0.4 nH. Neither corner was run with the larger inductors. The stretch row stays missed, and its current figure is given under Results.

### N12 Dummy detector load did not match
The dummy network on OUTP had a 3 um capacitor where the detector has 2 um plus its follower gate, so OUTP saw about 2.3 fF more than OUTN at 2.4 GHz. A scratch AC run of both networks at tt showed the detector's input at 0.323 mS and 8.4 fF, the 3 um dummy at 10.7 fF and a 2 um one at 6.5 fF. A 2.5 um capacitor gives 8.4 fF within 1 %, and the criterion gap at tt fell from 0.95 to 0.92 LSB. The second detector needed a new dummy (N22).

### N13 Wire loads were half of Magic's
The estimated wire loads used 0.05 fF/um, while Magic's tech file gives metal 3 12.37 aF/um2 of area and 41 aF/um of each edge, about 90 aF/um for a 0.5 um route. We rescaled every load from the 150 um by 120 um floor plan and added 2 fF from G to each of XA and XB (60 um side by side at 1 um, about 30 aF/um). In `lna` at tt the trimmed code fell from 6 to 5, the 2.0 GHz rejection from 7.24 to 6.52 dB and the input match detuned to -13.2 dB. The bank and the match were retuned with the rest of the core (N5, N6).

### N14 Code 0 was sampled without the strobe's kick
The strobe lasted a whole clock and ended 25 ns into the next track. When the comparator's tail turned off it pulled the tracking capacitor down, and codes 0 and 1 were tracked without that pull, so code 0's sample sat about 4 mV low. The strobe now lasts the second half of the hold and ends on the rising edge that starts the next track, and a dummy strobe in an extra clock ends as code 0 starts to track. Every sample now starts its track as a strobe ends. The extra clock moves `done` from 1.70 to 1.75 us after `en` (`cal` at tt). The logic bench checks the strobe's length, its count (17) and that every track begins at a strobe's end.

### N15 Noise figure source at 317 K
The bench gave the 50 ohm source `temp=16.85` to hold it at 290 K, but ngspice 45 adds that value to 300.15 K, so the source made the noise of 317 K and the figure read about 0.08 dB high. The figure is now computed from the noise contributions, F = 1 + (total - source) / (4 k T0 R |H|^2) with T0 = 290 K, so the source's own temperature drops out and the instance parameter is gone. At tt the noise figure moved from 7.60 to 7.53 dB (`lna`, schematic with the new wire loads).

The core bench carried the same parameter on its source until the second layout cut. That bench runs no noise analysis, so dropping it changed no figure. It now takes the input match and the notch inductor from `spice/opal_top.spice`, so Lg and Lf are set in one place.

### N16 First layout cut failed DRC on five rules
The core is drawn by `layout/opal_core.tcl` from the kit's Magic generators, with every wire painted in the script. The first cut drew the earlier paths with one cascode, and as Magic first wrote it, it failed DRC on five rules. The bank's bottom plates stood 0.64 um apart side by side and 0.44 um apart in a column, against 1.2 um between separate plates (capm.2b), and several capm sat closer than 1.34 um to a neighbour's metal 3 (capm.11), among them XCGP 0.6 um from XCDP and the two VCAS capacitors 1 um apart. Via pads of 0.48 um squares broke the 0.24 um2 minimum on metal 3, and the finger vias lacked 0.085 um of metal 1 in one direction. We merged each bank column into one metal 3 plate, set separate plates 1.2 um apart, moved XCGP 1.4 um and the VCAS capacitors 1.5 um apart, padded every via by 0.1 um and carried the finger metal past each via.

### N17 LVS slips of the first layout cut
Two slips of the first cut were caught by LVS. The metal 3 strap under XCF stopped at the top edge of the VSS rail, so no via2 landed and the fixed capacitor floated (this is now the planted layout fault). The via2 joining the gate bars was drawn 0.26 um wide, below the 0.28 um that Magic needs for a cut, so the top gate bar floated and half of the pair's fingers formed separate devices.

### N18 Metal 4 over XCXB counted as wiring on XB
On the second layout cut (N27), with XCXB's full top contact, XB carried 10.6 fF to VSS against XA's 2.2 fF, because Magic counts the metal 4 over a MIM as wiring. `ccov 25` cut it to 6.3 fF. A contact at the plate's near edge (`ccov +25`) gave 5.3 fF, and was not kept, so that every MIM in the bank area has the same centred contact. The remaining 4 fF of asymmetry is worth about 0.016 LSB of gap.

### N19 Noise shares of zero on the extracted core
On the extracted core the `lna` bench printed a noise share of 0 for every core device, because Magic numbers the devices finger by finger. The bench now matches each extracted device to its schematic instance by the three nets it touches, and the shares agree with the schematic's (M1A 25.0 %, M1B 10.8 %, M2B 5.9 %, RLA 6.5 % at tt).

### N20 Wiring on G and NT
Magic puts more on NT and G than the estimated wire loads assumed. Removing the NT and bank-node wiring from the extracted netlist moves the code of lowest OUTN from 4.5 to 7.4, and removing the wiring on G raises the 2.0 GHz rejection by 1.9 dB. Two contributions come from the kit's generators. Magic counts the metal 4 contact over each MIM unit as wiring from NT to the bottom plate (0.51 fF a unit with full contacts, 0.30 fF with `ccov 25`), and it couples the source and drain fingers of each device by sidewall (18 fF from XB to OUTN across M2B, 18 fF from XB to SB across M1B), which no schematic load carried. The finger coupling scales with the total width, not the finger split.

| attempt | G (fF) | NT (fF) | lowest OUTN (code) | 2.0 GHz rejection (dB) | note |
|---|---|---|---|---|---|
| metal 1 gate straps on three guard rings, full MIM contacts | 23.5 | 19.8 | 4.52 | 8.61 | first clean cut |
| one metal 3 gate strap, `ccov 50` | 19.4 | 15.4 | 4.93 | 9.21 | |
| `ccov 25` on the bank units and XCF | 19.4 | 13.6 | 5.10 | 9.29 | kept |
| gate bars in metal 2 | 19.8 | 13.6 | 5.10 | 9.20 | the bar beside the XA bus added 1 fF from G to XA |

On the first cut's kept layout the `lna` bench at tt trims to code 5 (highest gain at 6), the same codes as the schematic with its estimated wire loads, and the core bench trims to code 2 at both ss corners, the low end of the 2 to 13 budget. In a scratch run of the core bench on the extracted netlist, XCF at 5.4 um in place of 6 um (about 14 fF less) moved the code of lowest OUTN from 5.1 to 7.1 at tt. The ss corners were not run with it. The second cut keeps these choices and puts 19.3 fF on G and 15.0 fF on NT, and its trim was recentred by XCF (N6).

### N21 Sensing chain passed too little contrast
The first detector was a strong-inversion source follower whose source voltage was sampled. Its shift was square-law and tiny at the calibration tone, 0.1 mV for 20 mV of OUTN and 0.63 mV for 50 mV (scratch deck at tt, OUTN driven through 112 ohm and 300 fF). In `cal` at tt the smallest difference at the comparator among the decisions within two codes of the kept code was 0.80 mV, against 0.81 mV of comparator offset sigma.

The new chain reads current. A weak-inversion follower on OUTN, behind a two-section high-pass near 350 MHz, charges a hold capacitor on the tone's peaks, and a pfet trough follower adds the negative peak so that M1's second harmonic cancels. Their summed current (about 1.5 uA at rest) is mirrored about 125 times (three mirrors of 5) into a 370 ohm load (`opal_gain`), which drives two 7.3 pF sample capacitors through transmission gates. The mirrors' offset is common to both samples. The sample capacitors are now about twice the comparator's gate capacitance while it evaluates, where they were a tenth of it. The gain stage has no feedback loop and its own bench (`gain_step`) shows a step response with no overshoot that settles within 0.5 mV in 27 ns at tt.

The first cuts of the new chain, run on the earlier core (gap 0.77 LSB at tt), landed within one LSB at every CI corner with -20 and -30 dBm, with margins of 11.7 mV at tt, 4.1 mV at ss_hot, 4.4 mV at ss_cold and 2.9 mV at ff_cold at -20 dBm. At -10 dBm ff_cold kept code 8 against a reference of 10. Those runs are scratch runs of `cal`, `cal_weak` and `cal_strong` on that core and are not the figures of the rows. The comparator's offset seen from the 7.3 pF capacitors held at 0.35 V is the `cmp_offset` figure under Results.

### N22 Dummy load still copied the first detector
The dummy detector load on OUTP was still the network of the first detector (8.4 fF and 0.323 mS at 2.4 GHz at tt). The earlier figure for the new detector, 6.59 fF and 0.128 mS, was taken without the trough branch. A scratch AC run of the whole new detector, biased at the operating point of the top at tt (VBD 1.45 V, OUTN 1.33 V), gives 10.95 fF and 0.117 mS, so the dummy designed to 6.59 fF would have been 4.4 fF off, worse than the old one. The drawn dummy now copies the entry capacitor (3.6 um MIM) and its 9 um return, and stands for the peak and trough branches with one 5.94 um MIM, one 0.69 by 9 um res_high_po and a 2 um MIM for both follower gates. It gives 11.06 fF and 0.115 mS at tt, and 11.05 fF and 0.110 mS against the detector's 10.53 fF and 0.121 mS at ss_hot (scratch AC runs, schematic). Drawn left of VCAS at OUTP's height, it passes DRC and LVS. In `lna` on the extracted core at tt the gain rose from 13.06 dB, the 2.0 GHz rejection from 7.05 dB and the noise figure fell from 6.37 dB, to the tt figures under Results, where the criterion gap is given too (`signoff sim`).

### N23 Decision margin at ss_hot
The margin among the decisions near the kept code is the OUTN curvature times the distance of the OUTN minimum from the midpoint between two codes. At ss_hot on the drawn core the minimum sat at 4.77, so codes 4 and 5 differed by only 3.81 mV at the comparator against the row's 4.05 mV (`cal`, 370 ohm load, old dummy). No choice of the core puts the minimum near a whole code at every corner, so the margin has to come from the gain in front of the comparator.

| attempt | gain stage | dummy | margin at ss_hot | other corners | run |
|---|---|---|---|---|---|
| 1 | first voltage-mode detector | first | 0.80 mV at tt | | `cal` at tt, first core |
| 2 | current mode, mirrors into 370 ohm | first | 3.81 mV | 10.1 to 12.7 mV | `cal`, drawn core |
| 3 | mirrors into 462 ohm (XRO 2.8 um long) | matched | 4.62 mV | 5.56 mV at ff_cold, 12.2 at tt, 15.4 at ss_cold | `cal`, drawn core |

With attempt 3 the loop keeps the highest-gain code at all four CI corners (error 0). The samples' common level rises by a quarter, to about 0.35 to 0.5 V at -20 dBm. The gain stage's settling within 0.5 mV at ss_hot (`gain_step`, under Results) then comes closest to its 40 ns row, the thinnest margin of the chain.

With the 462 ohm load the samples near the kept code sit at 0.35 V at the ss corners and 0.40 V at tt and ff_cold (`cal` waveforms). At tt the comparator's offset is 0.70 mV sigma at 0.40 V, below its figure at 0.35 V under Results, and from a driven source it is 0.81 mV at 0.35 V and 0.73 mV at 0.40 V. Each is 30 samples of `cmp_offset`, those at 0.40 V with the bench's common mode set on a scratch edit. The bench stays at 0.35 V, the larger figure.

### N24 Decision margin at the ss_lowrc_hot crossing
`cal_margin` is 1.27 mV at ss_lowrc_hot against 4.05 mV (N28). The loop still keeps the highest-gain code there, 12. The OUTN minimum sits on code 12 (12.00), yet codes 11 and 13 differ from it by only 1.27 and 1.44 mV, because the whole curve is shallow. The one-code contrast is 3.0 % against 4.7 % at tt, with the bank near its top, where the switch resistance lowers the notch's Q, and the 462 ohm load is 409 ohm there against 541 ohm at ss_hot (scratch operating points of the resistor). Three times the gain would be needed, so this crossing is listed here and not kept as a CI corner. A wrong decision between 12 and its neighbours lands within one LSB of the gain peak at 12.18.

### N25 Supply ripple reaches the samples
In `cal_ripple` at tt both runs keep the highest-gain code, 8. With 50 MHz ripple, coherent with the hold, the margin is 12.4 mV, as without ripple. With 55 MHz, where successive holds see opposite phases, each difference moves by about 12.5 mV against the run without ripple, up for one code and down for the next, so the 20 mV peak of ripple on VDD reaches the difference of A and B almost undivided, and the decision of code 8 against code 7 has only 0.64 mV (`signoff sim`, extracted core). A wrong decision there would keep code 7, one LSB from the gain peak. No row judges the margin under ripple, and the path from VDD through the detector's bias and the gain stage's pfet mirrors is not mended.

### N26 Decision margin with a -30 dBm tone
The loop keeps the highest-gain code at -30 dBm at every CI corner (`cal_weak`, extracted core), but the margins are small. They are 1.95 mV at ss_cold and 0.89 mV at ff_cold, and those at tt and ss_hot are under Results, against 4.62 to 15.4 mV at -20 dBm. At ss_cold one decision went against the sign of its sampled difference. At the crossing ss_lowrc_hot every difference is below 1.5 mV, six of the fifteen decisions go against their sign, and the loop still ends on code 12, the highest-gain code, which is luck more than margin (`signoff sim` of `cal_weak` on the copy with the crossings).

The followers work in weak inversion, where the rise of their current is about square in the tone's amplitude while the amplitude is small against n times the thermal voltage. 10 dB less tone then gives about ten times less difference, which matches the margins at ss_hot with the -20 and -30 dBm tones. Holding five offset sigmas at -30 dBm needs about ten times the conversion at that level, from RF gain ahead of the detector or from a detector that stays linear in the tone's amplitude. Neither is built.

Three attempts on the sensing chain were run at ss_hot with the -30 dBm tone (`signoff sim signoff/opal.toml cal_weak --corner ss_hot` on copies with the change, extracted core). None reached the row, and none landed.

| attempt | change | margin at ss_hot (mV) | cost |
|---|---|---|---|
| as built | | 0.44 | |
| 1 | gain-stage load doubled (XRO l = 5.6, 924 ohm) | 0.73 | `gain_settle` 54.8 ns at ss_hot against its 40 ns |
| 2 | peak follower's rest current doubled (XMPB w = 2) | 0.48 | the follower leaves weak inversion and gains little |
| 3 | both | 0.78 | as attempt 1 |

Doubling the load gains 1.65 times and doubling the follower's current 1.1 times, against the 9.2 times that ss_hot needs, and the load is bound by the gain stage's settling. The row is out of reach of the sensing chain as drawn, and needs RF gain ahead of the detector.

Row `cal_margin` judges the -20 dBm tone of the locked rows, and rows `cal_weak_margin` (every corner, missed and pending) and `cal_strong_margin` (tt, met) judge the ends of the tone range.

## Records

### N27 Second layout cut
The second cut draws the circuit with the lower cascodes. M3 stands on the pair and M2 on M3, and each pair of devices is mirrored about the centre on a shared guard ring, so both cascode stages share the pair's axis. The rest of the first cut's floor plan is kept (`doc/opal_core_layout.png`). The core measures 90.6 um by 74.3 um. Figures in this entry are from the core bench (`signoff sim signoff/opal_core.toml core --corner tt`) or from `signoff extract` on the drawn core, at tt, unless another run is named.

| part | drawn as | place |
|---|---|---|
| M1A, M1B | 8 units of 4 fingers of 6 um, ABBA, a 2-finger dummy at each end | centre, on the VSS rail |
| M3A, M3B | 12 fingers of 10 um, l = 0.15 um, gate on VCAS | on the pair |
| M2A, M2B | 12 fingers of 10 um, l = 0.25 um, gate on VG2 | on M3 |
| XRLA, XRLB | 5.73 um by 0.7 um | on M2, VDD rail over their top pads |
| XRG2 | 0.35 um by 10 um, on its side | right of M2B, level with M2's upper gate bar |
| XCXB, XCG2 | 8.8 um and 25 um MIM on one bottom plate | above the bank, tied to VSS through XCF's plate |
| XCCA, XCCB | 30 um MIM | below the VSS rail |
| bank, switches, XCF (5.1 um) | as in the first cut | right of the pair, beside path B |
| dummy detector load | three MIMs in a row with their resistors below, a copy of the second detector's input | left of VCAS, at the height of OUTP |

YA and YB run in metal 3 from the pair's drain buses to M3's sources, and XA and XB from M3's drains to M2's sources. Each pair of runs is mirrored, and XA and XB each carry an equal metal 3 stub between the rings of M3 and M2 out past M2's ring. XB's stub ends at the XB pin, where a metal 4 tab reaches XCXB's top plate, and XA's ends open. VCAS sits on M3's lower gate bar, which runs out to both decoupling capacitors as before. VG2 sits on both of M2's gate bars, and the upper bar runs on to the near end of XRG2, from where metal 4 reaches XCG2's top plate. The dummy load's sizes are Tcl variables, and its drawing follows OUTP's height.

The second cut passed Magic's full rules, the KLayout deck and LVS (37 devices and 14 ports) at its first run. The planted layout fault still cuts XCF's strap to the rail, which now leaves the plate that XCF shares with XCXB and XCG2 floating, and LVS reports three bottom plates off VSS. The long OUTN load is planted in the layout as well as the netlist again, since `lna` simulates the extracted core, and it fails the 2.0 GHz rejection at two of the four corners (2.94 dB at ff_cold).

Magic extracts the following capacitance on the main nets, summed over every capacitor on the net (`signoff extract`):

| net | total (fF) | largest parts (fF) |
|---|---|---|
| G | 19.3 | VSS 8.5, SA 2.8, YA 2.7, SB 2.4, YB 2.3 |
| YA | 49.3 | XA 19.9, SA 16.3, VCAS 3.1, VSS 2.9 |
| YB | 49.6 | XB 19.9, SB 17.6, VCAS 3.1, VSS 2.4 |
| XA | 46.5 | YA 19.9, OUTP 17.8, VG2 4.1, VCAS 2.3, VSS 2.2 |
| XB | 50.5 | YB 19.9, OUTN 17.8, VSS 6.3, VG2 4.1, VCAS 2.3 |
| NT | 15.0 | N3 4.9, VSS 4.2, N2 2.3, VG2 1.6, N1 1.2 |
| OUTP | 25.1 | XA 17.8, VG2 3.4, VSS 3.0 |
| OUTN | 23.4 | XB 17.8, VG2 3.4, VSS 1.5 |
| SA | 30.2 | YA 16.3, VSS 5.4, SB 3.9, G 2.8 |
| SB | 29.7 | YB 17.6, VSS 4.1, SA 3.9, G 2.4 |
| VG2 | 82.1 | VSS 64.9, XB 4.1, XA 4.1, OUTN 3.4, OUTP 3.4 |

The large couplings between YA, XA and OUTP (and their B twins) are the finger sidewalls of M3 and M2. Most of VG2's capacitance is the metal 4 over XCG2, which only adds to the decoupling.

Two problems were met on the way, a contact that Magic counted as wiring on XB (N18) and noise shares of zero on the extracted core (N19).

Every opal_core row of `signoff/opal.toml` now runs on the extracted core, the mismatch rows included, where each finger draws its own mismatch. `lna` on the extracted core, with XCF at 5.1 um:

| corner | gap (LSB) | code | gain (dB) | 2.0 GHz rej. (dB) | 2.8 GHz rej. (dB) | NF (dB) | s11 (dB) | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.05 | 8 | 13.25 | 7.36 | 12.74 | 6.22 | -26.5 | 36.5 |
| ss_hot | 0.03 | 4 | 12.56 | 7.54 | 10.77 | 7.77 | -31.8 | 35.5 |
| ss_cold | -0.10 | 5 | 13.07 | 6.69 | 13.79 | 5.89 | -28.0 | 36.7 |
| ff_cold | 0.05 | 12 | 12.81 | 8.41 | 12.19 | 5.34 | -21.0 | 35.8 |
| ff, 1.62 V, 105 C | 0.11 | 8 | 12.37 | 7.61 | 12.67 | 7.63 | -33.4 | 35.5 |
| ss, 1.62 V, 105 C, low res and cap | 0.16 | 12 | 11.06 | 8.38 | 12.02 | 7.91 | -24.5 | 35.6 |
| ff, 1.98 V, -40 C, high res and cap | 0.01 | 5 | 14.51 | 6.79 | 12.67 | 5.17 | -21.0 | 35.9 |

The highest-gain code equals the trimmed code everywhere. Over 30 mismatch samples the gap stays within -0.13 to 0.24 LSB at tt, -0.29 to 0.25 LSB over the four CI corners and -0.17 to 0.38 LSB at the crossings. The core bench gives 13.52, 13.23, 13.62 and 13.08 dB at tt, ss_hot, ss_cold and ff_cold, trimmed to codes 8, 4, 5 and 12.

The whole-circuit calibration on the extracted core (`cal` at tt, once) keeps code 8, the code of highest gain, in 1.75 us, with 13.10 dB of tone gain and 1.12 mV at its closest decision.

### N28 Crossings of the drawn core
Each block's shortest bench was run once outside CI at the three crossings, on the extracted core, with `signoff sim` on a copy of the configuration whose corners are ff at 1.62 V and 105 C (ff_hot_lv), ss at 1.62 V and 105 C with low res and cap (ss_lowrc_hot), and ff at 1.98 V and -40 C with high res and cap (ff_highrc_cold). Slow and cold is the CI corner ss_cold.

| bench | ff_hot_lv | ss_lowrc_hot | ff_highrc_cold |
|---|---|---|---|
| `lna`: gain, 2.0 GHz rejection, noise figure (dB) | 12.56, 7.52, 7.58 | 11.29, 8.38, 7.84 | 14.69, 6.83, 5.13 |
| `lna`: trimmed code, criterion gap (LSB) | 8, 0.12 | 12, 0.18 | 5, 0.04 |
| `kick`: ringing (dB) | -96.3 to -94.3 over the three | | |
| `gain_step`: settling (ns) | 28.7 to 34.2 over the three, no overshoot | | |
| `power` (mW) | 15.16 | 15.45 | 22.82 |
| `cmp_offset`: sigma of 30 samples (mV) | 0.96 | 0.81 | 0.65 |
| `cal` at -20 dBm: code error, margin (mV) | 0, 6.16 | 0, 1.27 | 0, 27.0 |

Every row is met at the crossings except two:
- `cmp_offset` misses its 0.5 mV as it does at tt, and is 0.96 mV at ff_hot_lv. It stays pending at tt (N8).
- `cal_margin` misses its 4.05 mV at ss_lowrc_hot, where the loop still keeps the highest-gain code (N24).

### N29 Thirty mismatch samples at -30 dBm
Every sample of `make cal-mismatch` (`cal_weak` at tt with 30 fixed-seed mismatch samples, extracted core, the other blocks on their schematics). Each row gives the kept code, the highest-gain code of that sample, the code error, the smallest decision margin and the decisions that went against the sign of their sampled difference.

| sample | kept | highest gain | error (LSB) | margin (mV) | wrong decisions |
|---|---|---|---|---|---|
| 1 | 8 | 8 | 0 | 1.12 | 0 |
| 2 | 8 | 8 | 0 | 1.23 | 0 |
| 3 | 8 | 8 | 0 | 1.46 | 0 |
| 4 | 8 | 8 | 0 | 0.91 | 0 |
| 5 | 8 | 8 | 0 | 1.34 | 0 |
| 6 | 8 | 8 | 0 | 1.37 | 0 |
| 7 | 8 | 8 | 0 | 1.44 | 0 |
| 8 | 8 | 8 | 0 | 1.27 | 0 |
| 9 | 8 | 8 | 0 | 1.28 | 0 |
| 10 | 8 | 8 | 0 | 1.35 | 0 |
| 11 | 8 | 8 | 0 | 1.29 | 0 |
| 12 | 8 | 8 | 0 | 1.15 | 0 |
| 13 | 8 | 8 | 0 | 1.18 | 0 |
| 14 | 8 | 8 | 0 | 1.42 | 0 |
| 15 | 8 | 8 | 0 | 1.46 | 0 |
| 16 | 8 | 8 | 0 | 1.07 | 0 |
| 17 | 8 | 8 | 0 | 1.32 | 0 |
| 18 | 8 | 8 | 0 | 1.15 | 0 |
| 19 | 8 | 8 | 0 | 1.29 | 0 |
| 20 | 8 | 8 | 0 | 1.10 | 0 |
| 21 | 8 | 8 | 0 | 1.34 | 0 |
| 22 | 7 | 8 | 1 | 0.62 | 1 |
| 23 | 7 | 8 | 1 | 0.71 | 1 |
| 24 | 7 | 8 | 1 | 0.72 | 2 |
| 25 | 8 | 8 | 0 | 1.13 | 0 |
| 26 | 8 | 8 | 0 | 1.41 | 0 |
| 27 | 8 | 8 | 0 | 1.31 | 0 |
| 28 | 8 | 8 | 0 | 1.49 | 0 |
| 29 | 8 | 8 | 0 | 1.31 | 0 |
| 30 | 7 | 8 | 1 | 0.73 | 1 |

Twenty-six samples keep the highest-gain code and four (22, 23, 24 and 30) keep code 7, one LSB below it, each after one or two wrong decisions. No sample is off by more than one LSB. The margins, 0.62 to 1.49 mV, are below the 4.05 mV of the rows, as at the corners (N26).

## Model and flow

### N30 One cascode admittance missed the gain by 1 dB

The first model fed each path's current into its own cascode source, an admittance taken from a test current into XB with the notch opened. At tt the model's in-band gain came out 1.03 dB below the extracted core's at code 8 (12.68 against 13.71 dB, bench `model` run by hand), just outside the specification's 1 dB. Even with the measured impedances, that form put path B's residual at 0.577 of path A against the core's 0.511.

The cause is the shared upper cascode gate VG2, whose small capacitor deliberately lets both M2 gates follow part of the common XA and XB swing, which deepens the notch residual. The same test current moves XA by 13 % of XB. The fix models the two cascode sources as a symmetric two-port, with self and cross admittances and self and cross output transfers, all taken from that one test current (XB, XA, OUTP and OUTN). The predicted residual became 0.522 and the gain error 0.05 dB at tt. At the four CI corners it is 0.03 to 0.13 dB (`signoff sim signoff/opal.toml model`, extracted core).

### N31 Reactance fit lost its capacitance

The series RLC fit solves X omega = omega^2 L - 1/C by least squares. With the columns unscaled, omega^2 is near 2e20 against 1, and numpy's solver dropped the second column below its cut-off, so the fit gave 0.53 nH and no capacitor for the input match. Scaling each column to unit norm before the solve fixed it (15.4 nH and 282 fF at tt). A known-answer case in the model tests holds it.

### N32 Rejection of the model away from 2.4 GHz

The model's parameters are taken at 2.4 GHz. At tt and code 8 its rejection is 10.3 dB at 2.0 GHz against the extracted core's 8.2 dB, and 11.1 dB at 2.8 GHz against 14.4 dB (bench `model`). Path B's residual against path A is also about 5 degrees off the core's at every frequency, even with the measured impedances, which points to an asymmetry between the paths that the symmetric two-port leaves out. Away from the tone, figures from the model are estimates. A fit of the pair at each frequency is the next step.

### N33 Calibration around the model from -40 to -5 dBm

`make model-tones` runs the whole calibration at tt with the model in place of the match, the inductors and the core, and with the bias, detector, gain stage, comparator, buffers on transistors and the FSM through d_cosim. The model is fitted first at tt, as in the `model` bench. The transistors' highest-gain code is 8. Every run took 1.751 us from `en` to `done`, and no decision went against its sign.

| tone (dBm) | code | error (LSB) | margin (mV) | tone gain after done (dB) |
|---|---|---|---|---|
| -40 | 7 | 1 | 0.06 | 13.32 |
| -35 | 8 | 0 | 0.10 | 13.87 |
| -30 | 8 | 0 | 0.91 | 13.83 |
| -25 | 8 | 0 | 2.94 | 13.70 |
| -20 | 8 | 0 | 7.51 | 13.33 |
| -15 | 8 | 0 | 15.10 | 12.30 |
| -10 | 8 | 0 | 19.76 | 9.99 |
| -5 | 8 | 0 | 16.43 | 6.18 |

The code holds within one LSB over the whole range, but the margin is under the own rows' 4.05 mV below -20 dBm (N26). The margin at -20 dBm is 7.51 mV on the model against 12.25 mV on the extracted core, so the model's OUTN contrast is lower than the transistors'. The tone gain falls above -15 dBm as the input stage compresses.

### N34 Power sweep and blocker spectrum of the model

`make model-sweep` sweeps the model at tt and code 8 from -40 to 0 dBm at 2.4 GHz. The gain from the available input is 14.07 dB small-signal, 13.52 dB at -20 dBm, 12.49 dB at -15 dBm, 10.17 dB at -10 dBm, 6.37 dB at -5 dBm and 1.72 dB at 0 dBm, and the input 1 dB compression point is -17.24 dBm. A power sweep of the extracted core by hand put path A's compression point near -18 dBm, with OUTP clipping near 0.7 V peak.

`make model-spectrum` runs 1 us of the model at tt with a -15 dBm blocker at 2.0 GHz beside a -40 dBm tone. The tone's gain falls by 2.64 dB, against 2.79 dB on the extracted core in the `blocker` bench. On OUTP minus OUTN the tone is at -38.4 dBV, the blocker at -18.7 dBV (2.65 dB of gain from the pin), the third-order products at 1.6 GHz at -65.2 dBV and at 2.8 GHz at -86.2 dBV, and the blocker's second harmonic at -89.2 dBV. The spectrum is written to the run folder.

### N35 OpenROAD flow of the calibration logic

`make flow` takes opal_cal through the stock flow on sky130hd with the slow and fast Liberty and a 5 % derate. It routes with no violation. With the `sense` output and the lead-in state of N48 it leaves 2.84 ns of setup slack (slow, cmp to code[0]; 3.00 ns before them) and 0.11 ns of hold slack (fast, en_meta to en_sync), in 85 to 97 s on two cores. The flow buffers every port with a delay cell, which is harmless at 20 MHz.

## The core as silicon sees it

The release's extraction held capacitance only, so every resistance of the gates and wiring was missing from the figures, and the rejection rows were referred to the pin. These entries record what the third layout cut and the parasitic estimates in opal_top changed. Unless an entry names another run, figures are `lna` on the extracted core with the estimates (`signoff sim signoff/opal.toml lna`, five corners, `--samples 0`), on the sources of the commit that added the entry.

### N36 Gate resistance of the input pair
The kit's Magic generator contacts each finger at one end below l = 0.26 um. The release drew M1A and M1B as 16 fingers of 6 um, about 50 ohm of gate a side (R_poly W_f / (3 L n_f) + R_contact / n_f, 48.2 ohm/sq and 152 ohm a contact), 25 ohm at G for both sides. Nothing in the simulated netlist carried it. We redrew the pair as 64 fingers of 1.5 um a side (4.89 ohm), M3 as 40 fingers of 3 um (11.83 ohm) and M2 as 40 fingers of 2.25 um (7.42 ohm), and gave each cascode pair a gate pin of its own (G3, G2), so that every gate resistance enters opal_top at a port of the core as a labelled estimate with its arithmetic.

### N37 Redrawn core lost gain, rejection and noise figure to its wiring
The first drawing of the narrow fingers (two rows of ABBA units of 16 fingers) put 63 fF of wiring on G against 19 fF before, and 107 to 112 fF on YA and YB against 49 fF. With the match unchanged (Lg 15.5 nH) the gain fell to 10.56 dB at tt, the 2.0 GHz rejection to 2.78 dB at tt and the noise figure rose to 9.39 dB at ss_lowrc_hot, because the input resonance moved below the tone. Lg of 13.5 nH recentres the match (S11 -26.7 dB at tt). The second pass strapped the cascode gates with metal 3 and 4 plates (about 1 ohm of metal) and drew the bank's bias resistors, which added about 24 fF to XA and XB and moved the trim down to code 2 at ss_hot. The noise figure then reached 9.07 to 9.23 dB at ss_lowrc_hot, past the 9 dB row.

We split the loss with scratch runs at ss_lowrc_hot, each with one change to the extracted netlist or the top level:

| change | noise figure (dB) | gain (dB) |
|---|---|---|
| as drawn, Lg 13.5 nH, XCF 4.6 um | 9.23 | 9.78 |
| all parasitic estimates removed | 8.60 | 10.71 |
| gate estimates removed (3.7 ohm) | 8.91 | 10.50 |
| XB and NT route estimates removed | 9.02 | 10.06 |
| SA and SB estimates removed | 9.21 | 9.87 |
| cascode gate estimates removed | 9.27 | 9.67 |
| 20 fF less from G to VSS, Lg 14.5 nH | 9.13 | 9.58 |
| cascode plates' couplings cut to a third | 9.26 | 9.80 |
| VG2 at VDD (XRG2L removed) | 9.60 | 9.31 |
| VG2 at 0.90 VDD | 9.58 | 9.24 |
| code buffers on VDD in place of VDRV | 9.21 | 9.81 |
| path current up 20 % (replica 2.4 um) | 9.22 | 9.74 |
| loads 120 ohm (l = 0.85 um) | 9.14 | 10.25 |
| loads 120 ohm and M2 90 um | 8.61 | 10.64 |

The fix has three parts. The route estimates now follow a floor plan with the inductors beside the core and 60 um of wide metal 5 to each (G 0.75 ohm, XB 0.66 ohm, NT 0.95 ohm with the core's own bus and strap, against 1.24 and 1.88 ohm before). M2 is 90 um, which lowers the notch's loaded Q, raises the residual gain and cuts M1's multiplied noise. The loads are 120 ohm. XCF is 4.6 um, which puts the trim at codes 5 to 12. Moving XCXB clear of VG2's via stack was needed once M2's fingers were short (N44).

| corner | gain (dB) | 2.0 GHz rej. (dB) | 2.8 GHz rej. (dB) | NF (dB) | S11 (dB) | code | gap (LSB) |
|---|---|---|---|---|---|---|---|
| tt | 13.39 | 6.43 | 11.75 | 6.69 | -27.6 | 8 | -0.02 |
| ss_hot | 11.91 | 5.75 | 12.61 | 8.56 | -24.2 | 5 | 0.21 |
| ss_cold | 13.47 | 5.92 | 12.99 | 6.12 | -27.2 | 5 | -0.03 |
| ff_cold | 12.97 | 6.81 | 13.60 | 5.66 | -29.8 | 12 | 0.17 |
| ss_lowrc_hot | 10.69 | 6.85 | 12.96 | 8.61 | -22.3 | 12 | 0.43 |

These are the final CI run's figures (`.ci/run` on a clean clone), with XCF's strap widened (N43).

The same netlist with every estimate removed (a scratch copy of opal_top) gives the figures below, so the estimates cost 0.3 to 0.5 dB of noise figure and 0.6 to 0.8 dB of gain:

| corner | gain (dB) | 2.0 GHz rej. (dB) | NF (dB) | code |
|---|---|---|---|---|
| tt | 13.99 | 7.13 | 6.32 | 9 |
| ss_hot | 12.44 | 6.57 | 8.27 | 6 |
| ss_cold | 14.06 | 6.74 | 5.84 | 6 |
| ff_cold | 13.73 | 7.99 | 5.26 | 14 |
| ss_lowrc_hot | 11.43 | 7.96 | 8.14 | 14 |

The noise figure meets the 9 dB row with 0.39 dB to spare at ss_lowrc_hot, but misses the plan's budget of 8.5 dB at ss_hot (8.56 dB) and ss_lowrc_hot (8.61 dB). We keep it open against the budget.

### N38 Bank junctions forward-biased at strong tones
With a -10 dBm tone NT swings near 2.8 V peak to peak, and an off unit's bottom plate follows it through its MIM at about 0.75 of the swing, so the switch's drain junction was forward-biased. `bank_swing` measured 0.32 to 0.45 V of forward bias at -20 dBm over the corners and up to 1.9 uA through an off switch, on the schematic. A first fix held each plate at NT through 100 kohm, which put the resistor straight across the notch whenever its switch was on, and the noise figure at ss_lowrc_hot rose from 8.25 to 8.64 dB (schematic). Each plate is now held at VBANK (0.4 VDD from a 100 kohm divider) through 200 kohm, which an on switch shorts to VSS. On the extracted core the largest forward bias at -20 dBm is 0.010 to 0.025 V and the off switches carry under 0.3 nA.

### N39 Gates at VDD beyond 1.98 V at ff_cold
At ff_cold VDD is 1.98 V, so a gate tied to VDD is at the limit before any signal. M2's gates sat at VDD through XRG2 and followed about 70 mV of the common XA and XB swing, which gave 2.055 V from gate to bulk with a -10 dBm tone. The on bank switches had their gates at VDD from the code buffers while the notch current pulled their drains 15 to 19 mV below VSS, which gave 1.999 V. XRG2L now holds VG2 at 0.95 VDD, and the code buffers run from VDRV, a rail 3 % below VDD in opal_bias. `bank_swing` gives at most 1.95 V at ff_cold on the extracted core. VG2 at 0.95 VDD also gave the lowest noise figure of the three levels tried (N37).

### N40 Rejection from the source below 4 dB
The own rows `rej_src_2g0` and `rej_src_2g8` take rejection from the available source. The input match passes more of the source at 2.0 GHz than at 2.4 GHz (0.757 against 0.518 of the source's voltage on the release), so the source-referred rejection at 2.0 GHz is about 3.5 dB below the pin-referred one. It is 2.19 dB at ss_hot and 3.37 dB at best (ff_cold) on the drawn core in the final CI run, while 2.8 GHz has 8.8 dB or more. Three attempts, each `lna` on an extracted core with one change:

| attempt | rej. from the source at 2.0 GHz (dB) | cost |
|---|---|---|
| match centred above the tone, Lg 13.5, 12 and 11.5 nH (first redrawn core) | ss_hot 1.67, 3.11, 3.25; ss_lowrc_hot 3.54, 4.08, 4.19 | S11 up to -8.7 dB, NF at ss_lowrc_hot 9.08 dB |
| higher notch Q, M2 160 um | ss_hot 2.63, ss_lowrc_hot 3.70 | NF 9.00 and 9.27 dB |
| higher input Q, M1 72 um with Lg 14.5 and 15.5 nH | ss_hot 3.84 and 3.54, ss_lowrc_hot 4.75 and 4.50 | NF at ss_lowrc_hot 9.02 dB at 14.5 nH |

Each lever that sharpens the selectivity seen from the antenna costs noise figure, which has 0.4 dB left against its row at the hot corners. The notch's inductor has Q 10, and its loaded Q near 5 gives the 5.7 to 6.9 dB seen at the pin, while the match (input Q near 1.5) gives back about 3.5 dB of it. Meeting 4 dB at ss_hot would need about 2 dB more selectivity, and none of the changes tried gets there within the noise-figure row. `rej_src_2g0` stays pending with these three attempts.

### N41 Model transconductance came from the compared sweep
`opal/fit.py` took the path transconductance from OUTP over RFIN of the same 16-code sweep whose differential gain `model_gain` compares, so only the residual OUTN over OUTP was really tested, and `p1db` rested on the same value. The fit now takes the match, `gm` and the pair's compression from a block run of the pair alone: the top level flattened, the drawn core's XA given a port, and XA and XB held by 1 uF through 0 V sensors, so the operating point is the core's own. A second run draws a 2.4 GHz test current from XA and fits a one-sided output limit (`osat`, `osharp`). The notch is cut at the core's XB port, so that the route estimates of opal_top are fitted with it. Three slips met on the way:
- With the estimates in opal_top, fitting the inductor alone and the bank from NT missed RPARXB and RPARNT, which gave 0.25 to 0.30 dB of error. Cutting at XB fixed it.
- A compression fit on the pair alone left out the output's clipping, so the model's P1dB was 0.9 dB optimistic at tt (-16.44 against -17.30 dBm on the first drawn core). A symmetric output limit then counted cutoff twice (-17.76 dBm). Limiting only OUTP's fall, where M2 and M3 leave saturation, gave -17.19 dBm.
- signoff heads a project's own extraction "extracted by the project" above a second comment line, so `is_extracted` took the merged netlist (N42) for the schematic. It now reads the whole comment block.

Agreement before and after, at the model's own trimmed code, on two cores (`model` bench, `signoff sim`):

| core | corner | error before (dB) | error after (dB) | p1db after (dBm) |
|---|---|---|---|---|
| release (16 fingers) | tt | +0.05 | -0.05 | -17.19 |
| release | ss_hot | +0.09 | -0.04 | -19.85 |
| release | ff_cold | -0.13 | -0.20 | -15.86 |
| release | ss_lowrc_hot | -0.11 | -0.25 | -18.96 |
| first redrawn core | tt | +0.26 | -0.08 | -15.87 |
| first redrawn core | ss_hot | +0.30 | -0.07 | -17.80 |
| first redrawn core | ss_lowrc_hot | +0.24 | -0.26 | -18.02 |

The model's P1dB on the first redrawn core was 0.3 to 0.7 dB optimistic against the transistors' own (worked out from a power sweep) at four corners, and 1.5 dB at ff_cold. OUTN compresses less than OUTP in the core, and the model's linear notch cannot show that. Not checked further.

### N42 Parallel fingers merged for simulation
Magic extracts one device a finger, so the third cut's core extracts as 407 devices, 326 of them nfet fingers. `make pex` runs `signoff extract` and `opal/extraction.py`, which merges the fingers that share model, length, gate, bulk and the pair of source and drain nets into one device of nf fingers, with the junction areas summed by net. signoff matches the merged netlist against the schematic before every run (`extracted` in `signoff/opal.toml`), and it keeps every wiring capacitor. On the release's core the merged netlist gave 13.42 dB of gain and 6.21 dB of noise figure at tt, against 13.45 and 6.17 dB finger by finger (`lna`). `cal` at tt took 351 s of CPU on the first redrawn core, merged, against 510 s finger by finger on the release's smaller core. Each merged device draws one mismatch sample for its whole width, where each finger drew its own before.

### N43 Third layout cut
The third cut draws the narrow fingers of N36 and the bank bias of N38 (`doc/opal_core_layout.png`). The core measures 113.5 um by 88.5 um, and `signoff run signoff/opal_core.toml` passes (DRC in both decks, LVS, the LEF and the core bench at five corners).

| part | drawn as |
|---|---|
| M1A, M1B | two rows of ABBA units of 16 fingers of 1.5 um, four units a side, a 2-finger dummy at each row's end; each column is one side in both rows |
| G | a metal 1 and 2 strap in a 2.6 um gap between the centre columns, 258 via1 cuts, the pin on metal 2 |
| SA, SB | metal 3 and 4 buses 3 um wide with the pins at their centres |
| M3A, M3B and M2A, M2B | 40 fingers of 3 um and 40 of 2.25 um, mirrored on shared rings, gates strapped by metal 3 and 4 plates with a via stack in every gap |
| XA, XB | metal 2, 3 and 4 plates between the stages, with equal stubs; XB's ends at its pin and XCXB |
| XRB0 to XRB3, XRBH, XRBL | segments of 0.35 um res_high_po joined in series by metal 1, below the VSS rail under their switches |
| XRG2L | 11 segments of 18 um under XCG2 |

Resistance of the drawn metal and vias, with Magic's sheet and via figures:

| net | end to end (ohm) | arithmetic |
|---|---|---|
| G, pin to the farther bar | 0.24 | metal 1 and 2 in parallel, a via1 every 0.32 um |
| G3, G2, pin to the farthest gate contact | 0.98, 0.94 | plates of 0.0235 ohm/sq and two stacks (lumped 0.25 and 0.16) |
| SA, SB | 0.24 | bus 0.0235 x 14.2 / 3 = 0.11, via2 0.06, strips 0.30 for a column, two columns in parallel |
| XA, XB | 0.19 | 0.0198 ohm/sq x 23.3 / 2.4, 60 via2 and 60 via3 |
| NT | 0.48 | bus 0.047 x 29.95 / 4 = 0.35 and XCF's strap 0.047 x 3.75 / 1.4 = 0.13 (0.35 at 0.5 um in the second pass) |
| bank VSS rail | 0.17 | metal 1 to 4 in parallel, 4 um, 29 um |

The gate bars along the pair's fingers add a lumped 0.64 ohm to side A, which is in the outer columns, and 0.18 ohm to side B. One estimate at G cannot show that asymmetry, so RPARGM1 takes their mean.

Extracted capacitance of the main nets, from `signoff extract` on the second pass (M2 then 40 fingers of 3 um):

| net | total (fF) | largest parts (fF) |
|---|---|---|
| G | 60.9 | VSS 27.0, SB 11.0, SA 8.6, YB 7.1, YA 7.0 |
| YA, YB | 119.6, 124.6 | XA or XB 31.2, SA or SB 24.9, YB to YA 20.0, G3 19 |
| XA, XB | 104.1, 108.1 | YA or YB 31.2, OUTP or OUTN 27.4, G2 21.4, G3 18.8 |
| NT | 14.9 | VSS 5.3, N3 5.0, N2 2.3 |
| OUTP, OUTN | 52.8, 50.4 | XA or XB 27.4, G2 17.8 |
| SA, SB | 58.6, 59.6 | YA or YB 24.9, the other source bus 14.4 |

About 27 fF of G's capacitance is the 0.3 um gate bars and the poly heads of 128 fingers, which a wider centre gap did not move. The 20 fF between YA and YB is the two paths' drain tracks side by side.

### N44 Layout slips of the third cut
- A metal 4 join between XCCA's and XCCB's top plates crossed XCCA's own bottom-plate strip and shorted VCAS to VSS. The top plates now join in metal 5.
- The first series bridges of the segmented resistors joined the wrong ends, which shorted a segment at each bank node, and LVS counted 25 resistors for 53. The bridges now alternate.
- A via2 drawn at 0.26 um, under the 0.28 um minimum, writes no cut, and metal 3 painted over a drawn via2 erases it. Together they left XRG2L's lower end floating. The stack is 0.32 um and the metal 3 is painted first.
- Three spacing errors against wide metal (rail gaps, cascode plates, VG2's stack by XCG2) were moved clear.
- With M2's fingers at 2.25 um, VG2's via stack at XRG2's near end fell to XCXB's height, 0.76 um from its bottom plate against 1.2 um (capm.2b, capm.11). XCXB is now placed from that stack as well as from XB's stub.

### N45 Decision margins on the third cut, and the fifth corner
The lock added the corner ss_lowrc_hot (ss, 1.62 V, 105 C, low res and cap), where the release's calibration had kept the right code by a 0.12 mV margin at -30 dBm. On the third cut every binding row holds there, and the calibration lands within one LSB of the highest-gain code at every corner and tone level, but the decision margins fell. The 90 um upper cascodes of N37 lower the notch's Q, so the OUTN curve is shallower, and at ff_cold and ss_lowrc_hot the OUTN minimum sits between codes 12 and 13 (criterion gap 0.16 and 0.43 LSB), where the two codes' samples nearly tie. Figures from the final CI run (`.ci/run` on a clean clone):

| bench | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|
| `cal` margin (mV), code error (LSB) | 6.08, 0 | 2.18, 0 | 8.69, 0 | 1.33, 1 | 0.47, 1 |
| `cal_weak` margin (mV), code error (LSB) | 0.72, 0 | 0.27, 0 | 1.20, 0 | 0.14, 1 | 0.05, 1 |
| `cal_strong` margin (mV), code error (LSB) | 17.1, 0 | | | 6.83, 1 | |

At ss_lowrc_hot with -30 dBm, 10 of the 15 decisions went against their sign. `cal_ripple` at 50 MHz kept code 8 with 6.07 mV, and at 55 MHz code 9, one above the highest-gain code, with 0.46 mV. `cal_margin` and `cal_weak_margin` stay pending until the sensing chain gains RF conversion ahead of its square-law detector.

The first `cal_weak` run at ff_cold stopped ngspice at its last point with a timestep too small. With `en` moved to 212.5 ns the run ended at 2.3125 us, half a step past the 8 ps grid. The run now ends on a half-clock edge, 2.325 us.

`en` now rises at 212.5 ns, between a rising and a falling clock edge, where it rose on a rising edge before. `make cal-phase` raises it at 237.5 ns instead, between a falling and a rising edge. At tt it kept code 8, the same code, with 5.65 mV of margin against 5.65 mV in the run with `en` at 212.5 ns on the same sources, and `done` came 1.764 us after `en` against 1.789 us (`signoff sim`, one commit before XCF's strap was widened).

### N46 Path current with narrow fingers
The bias replica is one 2 um finger, which set about 4.3 mA a path against the pair's 6 um fingers. Against 64 fingers of 1.5 um it sets 3.3 mA at tt (OUTP at 1.405 V over the 120 ohm load, an operating point of the final CI run's `lna` deck), and the power at tt fell from 17.47 to 14.06 mW. A replica of one 1.5 um finger, which matches the pair's fingers, raised the current, but the cascodes then left saturation at 1.62 V: `lna` on the extracted core gave a noise figure of 9.83 dB at ss_hot and 9.90 dB at ss_lowrc_hot, and 8.8 dB of gain at ss_lowrc_hot (scratch copy). We kept the 2 um replica. The pair's current now follows the narrow-width difference between the replica and the pair's fingers over the corners, which every row runs through.

## The sensing chain

The entries below follow the sensing chain from margins of a few tenths of a mV towards the 4.05 mV of rows `cal_margin`, `cal_weak_margin` and `cal_strong_margin`, with the chain turned off once `done` is high.

### N47 Sensing chain drew current after calibration
The detector, the gain stage and the comparator were biased for as long as VDD was up, about 0.9 mA at tt, which a radio in use pays for nothing. opal_cal now drives `sense` (`en` and not `done`), which reaches the chain as pin SENSE through a standard-cell buffer. In opal_det a switch in series with XRQ cuts the reference current and every mirror fed from PQ. That alone left 16 to 50 uA: with SENSE low the trough follower's gate and source both sit at VDD, its low-threshold channel still leaks several nA, and the gain stage's three mirrors multiply it about 125 times. Switches in both sources of its nmos mirror cut it. The StrongARM draws no static current once its clock holds it in reset. Bench `sense_off` runs the chain's own blocks on a supply of their own with SENSE low and high (row `sense_off_ua`, at most 5 uA), and the planted fault `det_bias_on`, which ties the detector's switch to VDD, fails that row. Turning the followers off changes the detector's input little: at 2.4 GHz it is 10.97 fF and 0.116 mS with SENSE high and 10.78 fF and 0.120 mS with SENSE low at tt, and the largest change over the corners is 0.32 fF and 0.005 mS, at ss_hot (scratch AC deck of opal_det alone, VBD 1.45 V, OUTN 1.33 V, `signoff sim` on a copy, schematic). The passive dummy on OUTP (11.06 fF and 0.115 mS at tt, N22) therefore copies both states within 0.3 fF, against the 313 fF that OUTN carries, and the criterion-gap rows, which `lna` runs with SENSE low, are not rerun with SENSE high.

### N48 Code 0 sampled before the chain had woken
With the chain enabled only from the synchronised `en`, code 0 would have tracked about 50 ns after the chain turned on, while the follower's bias alone needs 60 to 80 ns to settle. `sense` is taken from the pin `en` ahead of the synchroniser, and opal_cal spends one idle clock (state LEAD) before its priming strobe, so code 0 is held 250 to 300 ns after `en` rises, whatever its phase against the clock. `done` comes one clock later than before, 1.84 us after `en` in `cal` at tt (1.79 us before), within the 2 us row. The logic bench checks `sense` in every mode change.

### N49 RF conversion ahead of the detector
The followers of opal_det read OUTN in weak inversion, where their current rises about as the square of the tone's amplitude, so the contrast at the comparator falls tenfold for 10 dB less tone (N26). Holding 4.05 mV at -30 dBm at ss_lowrc_hot needs about 35 times the difference there. Conversion was tried in a scratch harness: a 2.4 GHz source through 50 ohm into OUTN's 300 fF and route, the candidate stage, a detector and opal_gain with SENSE high, 250 ns of transient at an 8 ps step, and the change of the sample for a tone 2 % larger (d2). OUTN carries 26 to 47 mV at -30 dBm, 83 to 150 mV at -20 dBm and 260 to 470 mV at -10 dBm over the corners, and the whole circuit's margin in `cal` came out at about 1.5 to 1.75 times d2 at tt, 1.15 at ss_hot, 3 at ss_cold, 0.5 at ff_cold and 0.8 at ss_lowrc_hot, so d2 stands for the margin up to a factor of each corner. All figures are scratch runs on schematics, not runs of the rows.

d2 (mV) of the chain as built, at the OUTN amplitude given:

| corner | 26 mV | 47 mV | 83 mV | 150 mV | 260 mV | 470 mV |
|---|---|---|---|---|---|---|
| tt | 0.13 | 0.41 | 1.23 | 3.71 | 7.63 | 11.56 |
| ss_hot | 0.13 | 0.41 | 1.25 | 2.75 | 6.79 | 5.14 |
| ss_cold | 0.15 | 0.48 | 1.47 | 4.47 | 9.06 | 7.26 |
| ff_cold | 0.11 | 0.36 | 1.10 | 3.27 | 6.94 | 15.50 |
| ss_lowrc_hot | 0.06 | 0.21 | 0.63 | 1.99 | 4.12 | 5.20 |

Attempts, d2 (mV) at the same six amplitudes:

| attempt | stage ahead of the detector | tt | ss_lowrc_hot | note |
|---|---|---|---|---|
| 1 | two resistive-load differential limiters, a copy of opal_det on each | 0.24, 0.76, 2.10, 2.82, 3.30, 1.63 | 0.03, 0.11, 0.30, 0.70, 1.21, 1.32 | single-ended gain of 0.6 a stage at 2.4 GHz |
| 2 | one common-source stage (gain 2.7 at tt, 2.2 at ss_lowrc_hot) and a copy of opal_det | 0.78, 2.27, 5.16, 6.56, 2.37, 0.89 | 0.23, 0.69, 1.68, 2.54, 1.98, 0.91 | the strong end is lost |
| 3 | attempt 2 with a diode clamp on the gain stage's load | 0.73, 1.97, 3.35, 2.77, 1.00, 0.40 | | worse at every level |
| 4 | limiter taps into detectors weighted for a logarithmic law | 0.57, 1.72, 3.58, 6.30, 4.29, 1.81 | 0.13, 0.40, 0.83, 1.79, 2.10, 1.47 | |
| 5 | common-source stage (16 um, 0.78 mA) and two limiters (0.22 mA tails), the last load tapped at 0.6 into opal_det, gain-stage mirrors widened (N50) | 1.66, 2.78, 3.57, 3.91, 8.51, 6.80 | 0.24, 0.73, 1.59, 2.43, 5.13, 10.73 | 2.2 to 3 mA more while SENSE is high |

Attempt 5 at the other corners: ss_hot 0.62, 1.51, 2.61, 3.76, 8.01, 7.27; ss_cold 0.98, 2.57, 3.51, 4.36, 10.04, 10.64; ff_cold 3.46, 4.46, 4.11, 4.04, 7.79, 6.10. Scaled by the corners' factors above, it would hold -30 dBm at tt and ss_cold, come near 0.9 mV at ss_hot and stay far off at ss_lowrc_hot, while ff_cold at -10 dBm would fall to about 3 mV and lose the met row `cal_strong_margin` (6.83 mV on the third cut). Its samples also reach 1.4 to 1.5 V, above the comparator's input range. A tap at 0.45 gave the same trade. None landed.

Analysis. The -30 dBm rows need a difference of at least 4.05 mV from a 2 % step of the tone at ss_lowrc_hot, where the contrast between the two nearest codes is about 1.7 %, and about 0.7 % at ff_cold, where the OUTN minimum falls between codes 12 and 13 (N45). With a detector whose sample follows the logarithm of the amplitude, that asks for 240 mV a neper at ss_lowrc_hot and 585 mV a neper at ff_cold, so the 26 to 470 mV of OUTN amplitude would span about 0.7 V of sample voltage at ss_lowrc_hot and more at ff_cold, beyond the samples' 0.3 to 0.9 V range at the slow corners. Resistive-load stages give only 1.2 to 2.7 a stage at 2.4 GHz at the slow corners, so the gain needed at -30 dBm limits at -10 dBm, and opal_det stays square-law up to about 260 mV. A tuned stage would need an inductor beside Lg and Lf, and its centre would move with the corners as the notch's does. `cal_margin` and `cal_weak_margin` stay in `signoff/pending` with these attempts and the figures of N45 and N51; the ff_cold rows are bound by where the OUTN minimum falls between two codes.

### N50 Gain-stage mirrors compress above 10 uA
In attempt 2 of N49 the detector's current passed 10 uA, and opal_gain's mirrors left saturation: DRAIN fell to 0.57 V, N2 to 1.41 V and P3 to 0.39 V (scratch run at tt, schematic). The same compression is the likely reason that d2 of the chain as built falls between 260 and 470 mV of OUTN at ss_hot and ss_cold; no run isolated it there. Widening the mirrors (wm1 and wm2 two to four times, wm3 twice) alone gave d2 of 0.13, 0.43, 1.32, 3.98, 8.36 and 17.52 mV at tt and 0.07, 0.23, 0.69, 2.23, 4.86 and 11.99 mV at ss_lowrc_hot at the six amplitudes of N49, the same at the weak end. It was not landed, because the weak end is what the open rows need, and `gain_step` was not run on the wider mirrors.

### N51 Mismatch samples at -30 dBm, at tt and at the fifth corner
`make cal-mismatch` (`cal_weak` at tt, 30 fixed-seed mismatch samples) and `make cal-mismatch-lowrc` (`cal_weak` at ss_lowrc_hot, 10 samples), on the third layout cut, extracted core, the other blocks on their schematics, with the PMOS StrongARM of the final CI run. Each row gives the kept code, the highest-gain code of that sample, the code error, the smallest decision margin and the decisions that went against the sign of their sampled difference.

At tt:

| sample | kept | highest gain | error (LSB) | margin (mV) | wrong decisions |
|---|---|---|---|---|---|
| 1 | 8 | 8 | 0 | 0.76 | 0 |
| 2 | 8 | 8 | 0 | 0.73 | 0 |
| 3 | 8 | 8 | 0 | 0.73 | 0 |
| 4 | 7 | 8 | 1 | 0.14 | 3 |
| 5 | 7 | 8 | 1 | 0.11 | 2 |
| 6 | 8 | 8 | 0 | 0.60 | 0 |
| 7 | 8 | 8 | 0 | 0.79 | 0 |
| 8 | 7 | 8 | 1 | 0.15 | 2 |
| 9 | 8 | 8 | 0 | 0.64 | 0 |
| 10 | 7 | 8 | 1 | 0.08 | 4 |
| 11 | 8 | 8 | 0 | 0.79 | 0 |
| 12 | 7 | 8 | 1 | 0.11 | 3 |
| 13 | 8 | 8 | 0 | 0.63 | 0 |
| 14 | 8 | 8 | 0 | 0.81 | 0 |
| 15 | 8 | 8 | 0 | 0.60 | 0 |
| 16 | 8 | 8 | 0 | 0.83 | 0 |
| 17 | 7 | 8 | 1 | 0.14 | 3 |
| 18 | 8 | 8 | 0 | 0.62 | 0 |
| 19 | 8 | 8 | 0 | 0.66 | 0 |
| 20 | 7 | 8 | 1 | 0.14 | 2 |
| 21 | 8 | 8 | 0 | 0.79 | 0 |
| 22 | 8 | 8 | 0 | 0.66 | 0 |
| 23 | 8 | 8 | 0 | 0.76 | 0 |
| 24 | 8 | 8 | 0 | 0.73 | 0 |
| 25 | 8 | 8 | 0 | 0.80 | 0 |
| 26 | 8 | 8 | 0 | 0.80 | 0 |
| 27 | 7 | 8 | 1 | 0.13 | 2 |
| 28 | 8 | 8 | 0 | 0.80 | 0 |
| 29 | 7 | 8 | 1 | 0.18 | 4 |
| 30 | 8 | 8 | 0 | 0.58 | 0 |

Twenty-one samples keep the highest-gain code and nine (4, 5, 8, 10, 12, 17, 20, 27 and 29) keep code 7, one LSB below it, each after two to four wrong decisions. No sample is off by more than one LSB. The margins of the samples that keep code 8 are 0.58 to 0.83 mV, and those of the others 0.08 to 0.18 mV. On the release's core four of thirty kept code 7 (N29), with margins of 0.62 to 1.49 mV; the margins here are about half of those, as the third cut's flatter OUTN curve (N45) would give.

At ss_lowrc_hot, with the tone's gain at the kept code and at the highest-gain code:

| sample | kept | highest gain | error (LSB) | margin (mV) | wrong decisions | gain kept (dB) | gain highest (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 11 | 13 | 2 | 0.03 | 5 | 10.67 | 10.56 |
| 2 | 8 | 13 | 5 | 0.25 | 13 | 9.56 | 10.71 |
| 3 | 11 | 13 | 2 | 0.01 | 12 | 10.26 | 11.34 |
| 4 | 11 | 13 | 2 | 0.03 | 12 | 10.16 | 11.07 |
| 5 | 9 | 13 | 4 | 0.29 | 11 | 10.21 | 11.16 |
| 6 | 12 | 13 | 1 | 0.04 | 10 | 11.02 | 10.28 |
| 7 | 11 | 13 | 2 | 0.02 | 7 | 10.14 | 11.04 |
| 8 | 8 | 13 | 5 | 0.32 | 13 | 9.50 | 10.25 |
| 9 | 8 | 13 | 5 | 0.28 | 14 | 9.89 | 10.68 |
| 10 | 1 | 13 | 12 | 0.17 | 14 | 5.29 | 10.82 |

Every sample lands off the one-LSB window but sample 6, and sample 10 keeps code 1, 12 LSB off with 5.29 dB of gain. The margins there are 0.01 to 0.32 mV against 0.76 mV of comparator offset sigma, so the comparator's mismatch decides most comparisons. The nominal run, in the final CI run, keeps code 12 with 10 of 15 decisions against their sign and meets `cal_weak_code` by chance. With the preamplified comparator of N52 the same ten samples landed 1 to 4 LSB off, and the nominal run 3 LSB off.

In the final CI run `cal_ripple` at 50 MHz kept code 8 with 6.08 mV and `cal_ripple_55` at 55 MHz kept code 8 with 1.00 mV, where the third cut's run of N45 had kept code 9 with 0.46 mV.

### N52 Preamplified comparator lost the fifth corner at -30 dBm
With the preamplifier of N8 (attempt 3), `cal_weak` at ss_lowrc_hot kept code 10 where the highest-gain code is 13, 3 LSB off against the 1 LSB of the locked row `cal_weak_code`, with 7 of 15 decisions against the sign of the sampled difference (`signoff sim signoff/opal.toml cal_weak --corner ss_lowrc_hot`, extracted core). Each of those 7 decisions judged the new sample not lower, and each decision that kept a new code had at least 0.46 mV at the inputs. The samples sit near 0.24 V there. Ten mismatch samples at that corner (`make cal-mismatch-lowrc`) kept codes 9 to 12, 1 to 4 LSB off, and thirty at tt (`make cal-mismatch`) kept code 8 in 20 and code 7 in 10, with the margins of the samples that kept 8 between 0.55 and 0.80 mV. At tt, ss_hot and ff_cold the nominal runs stayed within one LSB (`cal` at tt 5.37 mV, `cal_weak` at ss_hot 0.18 mV and 1 LSB, `cal_strong` at ff_cold 8.00 mV and 1 LSB). With the PMOS StrongARM on the same sources, the nominal run at ss_lowrc_hot keeps code 12, 1 LSB off, with 10 of 15 decisions against their sign, which favour the held sample too.

On the comparator alone at ss_lowrc_hot (scratch decks through `signoff sim` on a copy, schematic): the preamplifier's gain is 5.6 from 0.18 to 0.45 V of common mode, so the samples' level is inside its range. Its step response reaches 92 % in 20 ns and 99.7 % in 40 ns, a time constant near 10 ns. A deck that holds A while B tracks from an earlier level moved the trip point by 7.8 % of that level's difference, and the held capacitor's own voltage moved by as much (the coupling of N8), so there the comparator followed its inputs. A rerun of that `cal_weak` with the comparator's internal nodes saved (`signoff sim` on a copy of the preamplifier's commit) shows the cause. When a sample switch opens at the end of a track, its capacitor steps down by about 5 mV (va fell from 0.2476 to 0.2421 V at 801 ns), and the strobe comes only 25 ns later, from the falling edge. The preamplifier's output settles with a time constant near 10 ns there, so at the strobe it still holds part of that step: for the decision at 826 ns its output difference was +1.57 mV while the samples differed by -0.084 mV (gain 5.5), and the StrongARM followed the output. The residue always makes the sample just released look higher, so it favours the held best, by about 0.4 mV at ss_lowrc_hot. The comparator-only deck above tracked through an ideal switch with no such step, which is why it did not show this. The preamplifier was taken back, because the nominal run of a locked row failed with it, and `cmp_offset` stays open. A preamplifier that settles a 5 mV step to under 0.1 mV of input within 25 ns (a time constant under about 6 ns at ss_lowrc_hot, for example the 48 um StrongARM pair of attempt 2 with twice the current on half the load) should remove the bias. A bench row for that settling should guard it. One such variant was run on a copy and not landed: the StrongARM pair at 48 um by 1 um, the tail at four times the reference and the loads at half length (83 um). `cmp_offset` gave 0.485 mV over 30 samples at tt, and `cal_weak` at ss_lowrc_hot kept code 12 with no decision against its sign, where both comparators above had 7 and 10 (`signoff sim` on the copy, extracted core). Its other rows, its current, `gain_step` and the other corners were not run. Under mismatch the preamplifier did better at this corner than the PMOS StrongARM, which lands 1 to 12 LSB off there (N51).
