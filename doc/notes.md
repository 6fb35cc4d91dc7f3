# Design notes

Each entry is a failure met while bringing up the first cut, with its cause and the fix. Figures are from the schematic at tt unless a corner is named, from the AC sweep of the `lna` bench or the scratch sweep that preceded it.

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
