# Design notes

Each entry is a failure met while bringing up the first cut, with its cause and the fix. Figures are from the schematic at tt unless a corner is named. They come from `signoff sim` runs of the `lna`, `cmp_offset` and `cal` benches, or from scratch decks and sweeps built from the same netlists.

## Load resistors dropped 1 V
The first loads (res_high_po, 5.73 um by 3 um) measured 244 ohm at 4.1 mA, which left OUTP near 0.8 V and M2 out of saturation. The head resistance of the kit's poly resistor is a large part of a short wide body. We cut the body to 0.7 um, which gives 112 ohm and OUTP near 1.3 V at tt and 1.1 V at ss_hot.

## Residual gain too low for the noise figure
With 200 um cascodes (1/gm2 near 20 ohm) the loaded notch Q was near 6 as planned, but the residual gain was only 0.37 and the noise figure came out at 8.9 dB at the mid code, because M1's noise is multiplied by one over the residual squared. We narrowed M2 to 120 um. The residual rises near 0.5, the noise figure at the trimmed code falls to 7.2 dB, and the rejection at 2.0 GHz drops from 10 dB to 8 dB, which still leaves 4 dB of margin.

## Cascode bias left M1 in triode
VCAS came from a diode replica of M2 at equal density over 5.5 kohm, which put XA at 0.33 V. The replica sits at VSS and sees no body effect, while M2's source sits near 0.45 V. We raised the resistor to 7.9 kohm, so XA and XB sit at 0.44 V at tt and 0.35 V at ss_hot.

## Notch inductor moved the wrong way
Raising Lf from 29 nH to 31 nH moved the code of 2.4 GHz from 5 to 3, not up, because code 15 holds the most capacitance. Lf of 27 nH puts the highest-gain code at 7 at tt.

## Criterion gap above its budget
The code of lowest OUTN and the code of highest gain sit 0.9 LSB apart at tt (lowest OUTN at 6.1, highest gain at 7.0), against a budget of 0.6 LSB. The gap comes from the reactive part of the cascode's source impedance (the 300 fF load seen through ro2, and the capacitance at XB) and from M1B's Cgd, which returns the code-dependent XB swing to the shared gate. With separate gates the gap fell from 0.88 to 0.55 LSB in a scratch sweep. Attempts so far, each a sweep of all 16 codes at tt:

| attempt | gap (LSB) | noise figure (dB) | note |
|---|---|---|---|
| M2 200 um, l = 0.15 um | 0.88 | 8.9 | first cut |
| M2 200 um, l = 0.25 um | 0.65 | 9.1 | gain down to 9.7 dB |
| M2 120 um, l = 0.25 um | 0.94 | 7.2 | kept |
| M2 150 um, l = 0.35 um | 1.07 | 7.0 | more Cgs at XB |
| M2 160 um, l = 0.25 um | 0.85 | 7.6 | |
| 2.5 um bank unit (LSB near 3 %) | 0.72 | 7.6 | breaks the rule of one 2 um unit for the LSB |

The gap stays under one LSB, so an ideal comparator lands within one code of the highest-gain code. It is open until the criterion budget is met.

## Standard pfet pair would not turn on
The first comparator used a standard pfet_01v8 pair. With the sample capacitors near 0.8 V the pair saw under 1 V of source-gate voltage and barely conducted, so the internal nodes never left VSS and the bisection found no trip point inside 10 mV. We moved the pair to pfet_01v8_lvt, which decides within a few nanoseconds.

## Comparator offset above its budget
The kit's mismatch model gives the low-threshold pfet about 8.6 mV um (Vgs spread of 40 copies at 100 uA, 1.9 mV for 24 um by 1 um and 0.88 mV for 48 um by 2 um), so the pair needs over 1000 um2 a side. Sensitivity runs with a 5 mV gate shift on one device at a time, mismatch off, show that besides the pair only the latch devices reach the input: the latch pmos at 0.24 mV per mV and the latch nmos at 0.14 mV per mV, once both are low-threshold and long.

Three faults held the offset up on the way, and a fourth fix was undone.
- The first NOR latch loaded O1 and O2 by its previous state. Both outputs now drive equal inverters ahead of a NAND latch.
- Standard pfet latch devices barely conducted from X nodes near 1.3 V, so larger ones failed to regenerate within 20 ns and the search found no trip point. Low-threshold latch pmos fixed it.
- The bench first drove the inputs from ideal sources at 0.8 V. The sample capacitors sit near 0.55 V at tt, so the bench now holds its inputs on 500 fF MIM capacitors at that level, as the detector does, and prints the driven offset beside the held one.
- In the whole-circuit run the common mode of the held capacitors jumps at every strobe (by 0.42 V with the 400 um pair), because the clocked tail forms the large pair's channel from nothing. Through mismatch this kick adds about as much offset as the pair itself.
- An always-on tail removed most of the kick and gave 0.46 mV held at tt and 0.43 to 0.50 mV at the other corners. It broke the calibration, which then kept code 0 at tt. With the pair always conducting, its gate capacitance (several pF) ties each held capacitor (500 fF) to the shared tail node, so the held sample follows the sample being tracked on the other capacitor, and the held best lost 6 to 13 mV at each strobe. The bench holds both inputs at once and cannot show this. Ending the strobe at the rising edge, before the next sample tracks, did not help. We went back to the clocked tail.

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

The search is exact to its 1.2 uV step once the latch pmos are low-threshold: a mismatch-free comparator then gave the same trip point at every time step and reltol tried. With standard latch pmos it moved between -0.52 and +0.13 mV, because the slow regeneration was sensitive to the integration steps.

## Whole-circuit transient stopped at 5 ps
The calibration transient at a 5 ps step stopped at 0.301 us with "timestep too small" on the DAC bridge that drives code bit 0. The same deck runs at 4 ps and at 8 ps, and neither a 100 ohm series resistor after the bridge, longer bridge edges nor `minbreak` helped. We compare 8 ps with 4 ps, which checks the integration warp more strictly than 5 ps would.

## Blocker compresses the input pair
The stretch row asks for at most 1 dB of in-band gain loss under a -15 dBm blocker at 2.0 GHz. The first cut loses 2.52 dB at tt, referred to the source (2.10 dB referred to the pin, the input match taking the rest). The blocker reaches the shared gate unfiltered, because the notch acts only after M1, and the output common mode falls by 66 mV under it. A -20 dBm blocker costs 0.52 dB, so the 1 dB point is near -18 dBm. More source degeneration helps linearity but costs gain and noise figure. Each attempt is `blocker` and `lna` at tt. The 0.4 nH row is from the final CI run, the others from a scratch copy made before the dummy detector load was resized by 0.5 um:

| Ls each side | gain loss (dB) | gain (dB) | noise figure (dB) | 2.0 GHz rejection (dB) |
|---|---|---|---|---|
| 0.4 nH | 2.52 | 11.67 | 7.27 | 8.04 |
| 0.6 nH | 1.85 | 9.97 | 7.83 | 7.35 |
| 0.8 nH | 1.36 | 8.57 | 8.30 | 6.84 |

At 0.8 nH the noise figure rises by 1 dB at tt, and ss_hot, already at 8.25 dB with 0.4 nH, would then be near or past 9 dB, so we kept 0.4 nH. Neither corner was run with the larger inductors. The stretch row stays missed.

## Dummy detector load did not match
The dummy network on OUTP had a 3 um capacitor where the detector has 2 um plus its follower gate, so OUTP saw about 2.3 fF more than OUTN at 2.4 GHz. A scratch AC run of both networks at tt showed the detector's input at 0.323 mS and 8.4 fF, the 3 um dummy at 10.7 fF and a 2 um one at 6.5 fF. A 2.5 um capacitor gives 8.4 fF within 1 %, and the criterion gap at tt fell from 0.95 to 0.92 LSB.

## Drawn core
The core is drawn by `layout/opal_core.tcl` from the kit's Magic generators, with every wire painted in the script. Figures in this section are from the core bench (`signoff sim signoff/opal_core.toml core --corner tt`) or from `signoff extract` on the drawn core, at tt.

The first cut that Magic wrote failed DRC on five rules. The bank's bottom plates stood 0.64 um apart side by side and 0.44 um apart in a column, against 1.2 um between separate plates (capm.2b), and several capm sat closer than 1.34 um to a neighbour's metal 3 (capm.11), among them XCGP 0.6 um from XCDP and the two VCAS capacitors 1 um apart. Via pads of 0.48 um squares broke the 0.24 um2 minimum on metal 3, and the finger vias lacked 0.085 um of metal 1 in one direction. We merged each bank column into one metal 3 plate, set separate plates 1.2 um apart, moved XCGP 1.4 um and the VCAS capacitors 1.5 um apart, padded every via by 0.1 um and carried the finger metal past each via.

Two slips were caught by LVS. The metal 3 strap under XCF stopped at the top edge of the VSS rail, so no via2 landed and the fixed capacitor floated (this is now the planted layout fault). The via2 joining the gate bars was drawn 0.26 um wide, below the 0.28 um that Magic needs for a cut, so the top gate bar floated and half of the pair's fingers formed separate devices.

## Wiring on G and NT
Magic puts more on NT and G than the estimated wire loads assumed. Removing the NT and bank-node wiring from the extracted netlist moves the code of lowest OUTN from 4.5 to 7.4, and removing the wiring on G raises the 2.0 GHz rejection by 1.9 dB. Two contributions come from the kit's generators. Magic counts the metal 4 contact over each MIM unit as wiring from NT to the bottom plate (0.51 fF a unit with full contacts, 0.30 fF with `ccov 25`), and it couples the source and drain fingers of each device by sidewall (18 fF from XB to OUTN across M2B, 18 fF from XB to SB across M1B), which no schematic load carried. The finger coupling scales with the total width, not the finger split.

| attempt | G (fF) | NT (fF) | lowest OUTN (code) | 2.0 GHz rejection (dB) | note |
|---|---|---|---|---|---|
| metal 1 gate straps on three guard rings, full MIM contacts | 23.5 | 19.8 | 4.52 | 8.61 | first clean cut |
| one metal 3 gate strap, `ccov 50` | 19.4 | 15.4 | 4.93 | 9.21 | |
| `ccov 25` on the bank units and XCF | 19.4 | 13.6 | 5.10 | 9.29 | kept |
| gate bars in metal 2 | 19.8 | 13.6 | 5.10 | 9.20 | the bar beside the XA bus added 1 fF from G to XA |

On the kept layout the `lna` bench at tt trims to code 5 (highest gain at 6), the same codes as the schematic with its estimated wire loads, and the core bench trims to code 2 at both ss corners, the low end of the 2 to 13 budget. In a scratch run of the core bench on the extracted netlist, XCF at 5.4 um in place of 6 um (about 14 fF less) moved the code of lowest OUTN from 5.1 to 7.1 at tt. The ss corners were not run with it.
