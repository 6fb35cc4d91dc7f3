# OPAL: self-tuning blocker-filtering 2.4 GHz LNA on SKY130

OPAL is a low-noise amplifier for the 2.4 GHz receiver of a sensor-node radio. Two equal inductively degenerated cascode paths share one input match. Path B carries a series LC notch from its cascode source to VSS, so near the notch OUTN loses the wanted signal while OUTP keeps it, and the mixer sees OUTP minus OUTN as a band-pass. A blocker away from the notch reaches both paths alike and cancels in the difference. The notch capacitor is a 4-bit bank. At start-up a calibration state machine (opal_cal) steps the bank while a 2.4 GHz tone is applied at RFIN, an envelope detector on OUTN samples each code, and a comparator keeps the code of lowest OUTN amplitude.

```
 RFIN - Cdc - Lg -+- G -------+--------------+
                  Rbig       M1A - Ls_a      M1B - Ls_b
                  |           | XA            | XB - Lf - NT - bank[3:0] - VSS
      IREF - opal_bias - VCAS - M2A          M2B
                              |               |
                    OUTP -- RLA - VDD - RLB -- OUTN -- opal_det -- opal_gain -- VA, VB -- opal_cmp -- CMP
                     |  (300 fF mixer load per side)                                                    |
                     +- dummy detector load                            code[3:0], sample, strobe -- opal_cal (FSM)
```

The core (input pair, cascodes, loads and bank) is drawn in Magic. The inductors are lumped models with Q = 10 at 2.4 GHz and sit outside the drawn core.

## Pins of opal_top

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RFIN | input | RF input, 50 ohm, AC-coupled on chip through 4 pF |
| IREF | input | bias reference, 100 uA sunk from VDD |
| OUTP | output | path A output, to the mixer (300 fF) |
| OUTN | output | path B (notched) output, to the mixer (300 fF) and the detector |
| CODE0 to CODE3 | input | notch bank code, CODE0 the LSB, CMOS levels from opal_cal |
| SAMPA, SAMPB | input | detector sample switches A and B, high to track |
| STRB | input | comparator strobe, high to evaluate |
| CMP | output | comparator decision, high when sample A is above sample B |

## Ports of opal_cal

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | 20 MHz clock |
| rst_n | input | 1 | asynchronous reset, active low |
| en | input | 1 | calibration enable, synchronised on chip by two flops |
| cmp | input | 1 | from CMP |
| code | output | 4 | to CODE3 to CODE0 |
| samp_a, samp_b | output | 1 each | to SAMPA and SAMPB |
| strobe | output | 1 | to STRB |
| done | output | 1 | high once the trimmed code is set |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| reference current IREF | | 100 | | uA |
| source impedance | | 50 | | ohm |
| load per output (mixer) | | 300 | | fF |
| calibration clock | | 20 | | MHz |
| calibration tone at 2.4 GHz, available at RFIN | -30 | -20 | -10 | dBm |

## Calibration

The receiver applies the tone, holds `rst_n` high and raises `en`. Two clocks later opal_cal strobes the comparator once with no sample, so that every sample recovers from a strobe alike. It then sets code 0 and lets sample capacitor A track the detector for one clock, and holds it as the best sample. For each code from 1 to 15 it sets the code, lets the free capacitor track for one clock, holds it, strobes the comparator from the falling clock edge, and at the next rising edge keeps the new code when its sample is lower. After code 15 the best code is driven and `done` rises. A tie keeps the earlier code.

| event | clocks after en is sampled high | time at 20 MHz |
|---|---|---|
| code 0 tracks | 3 | 0.15 us |
| each further code | 2 | 0.1 us |
| done rises | 35 | 1.75 us |

The bank holds the trimmed code for as long as `en` stays high. At a mode change:

| change | effect |
|---|---|
| `en` falls before `done` | the scan stops, the bank returns to code 7 and `done` stays low |
| `en` falls after `done` | the trimmed code is kept and `done` falls |
| `rst_n` low | code 7, `done` low, sample switches open |
| `en` rises again | a new scan from code 0 |

Because `en` passes the synchroniser, a fall less than three clocks before `done` lets the scan finish and keeps its code.

With the tone from -30 to -10 dBm the kept code is the highest-gain code at every corner (benches `cal_weak`, `cal` and `cal_strong`, extracted core). Below -20 dBm the smallest difference that the comparator decides falls under five times its offset sigma (0.44 mV at ss_hot with -30 dBm), so with an unlucky comparator the code can land one LSB low. Thirty mismatch samples at tt with -30 dBm kept the highest-gain code in 26 and one code below it in 4 (design notes, N29). The plot below shows a calibration of the whole circuit at tt (`make plot-calibration`, from `signoff sim signoff/opal.toml cal --corner tt` on the extracted core, -20 dBm tone).

![calibration trace](plots/calibration.png)

## Electrical characteristics

Conditions are those of the table above, with the -20 dBm tone for calibration. Min and max are taken over the four sign-off corners tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 105 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_cold (ff, 1.98 V, -40 C, low R and C), and typ is tt. The corner of each extreme is given in parentheses.

"Calibrated" rows take the worst of the trimmed code and the codes within one LSB of the highest-gain code, because calibration may keep any of them. "Untrimmed" rows hold the bank at code 7, where reset leaves it. Gain is from the RFIN pin to OUTP minus OUTN at 2.4 GHz. Rejection is the gain at 2.4 GHz less the gain at the stated frequency.

The source column says which netlist made each figure. "Extracted core" means that opal_core is the netlist extracted from its layout with its wiring capacitance and the other blocks are schematics. "Model" is the Verilog-A model, fitted at each corner to block runs on the extracted core. Every figure is from `signoff run signoff/opal.toml`, as `.ci/run` makes it, on the circuit of this release (bench named in the last column).

| parameter | min | typ | max | unit | source | bench |
|---|---|---|---|---|---|---|
| gain, calibrated | 12.89 (ss_hot) | 13.45 | 13.45 (tt) | dB | extracted core | lna |
| gain, untrimmed | 10.11 (ff_cold) | 13.50 | 13.50 (tt) | dB | extracted core | lna |
| gain of the 2.4 GHz tone after calibration, whole circuit | 12.53 (ss_hot) | 13.30 | 13.30 (tt) | dB | extracted core | cal |
| rejection at 2.0 GHz, calibrated | 6.49 (ss_hot) | 7.35 | 8.38 (ff_cold) | dB | extracted core | lna |
| rejection at 2.0 GHz, untrimmed | 5.13 (ss_cold) | 8.70 | 8.70 (tt) | dB | extracted core | lna |
| rejection at 2.8 GHz, calibrated | 12.19 (ff_cold) | 12.70 | 13.63 (ss_cold) | dB | extracted core | lna |
| rejection at 2.8 GHz, untrimmed | 4.11 (ff_cold) | 12.70 | 17.18 (ss_cold) | dB | extracted core | lna |
| noise figure, calibrated | 5.30 (ff_cold) | 6.17 | 7.54 (ss_hot) | dB | extracted core | lna |
| noise figure, untrimmed | 6.17 (tt) | 6.17 | 8.11 (ss_hot) | dB | extracted core | lna |
| input return loss S11 | -31.85 (ss_hot) | -26.46 | -21.03 (ff_cold) | dB | extracted core | lna |
| gain from input over gain from VDD, 2.3 to 2.5 GHz | 33.94 (ss_hot) | 35.32 | 35.32 (tt) | dB | extracted core | lna |
| input 1 dB compression point at 2.4 GHz | -19.2 (ss_hot) | -17.3 | -16.2 (ff_cold) | dBm | model | model |
| gain loss under a -15 dBm blocker at 2.0 GHz | | 2.79 | | dB | extracted core | blocker |
| supply power, comparator clocked, IREF included | | 17.47 | | mW | extracted core | power |
| calibration time, en to done | 1.751 | 1.751 | 1.751 | us | extracted core | cal |
| trimmed code | 4 (ss_hot) | 8 | 12 (ff_cold) | | extracted core | lna |
| calibrated code less highest-gain code | 0 | 0 | 0 | LSB | extracted core | cal |
| ringing after a 50 ps kick into G, late over early | -96.35 (ss_hot) | -95.22 | -94.14 (ff_cold) | dB | extracted core | kick |

The trimmed code moves from 4 at ss_hot to 12 at ff_cold, which is what the calibration is for. Untrimmed, the 2.8 GHz rejection at ff_cold falls to 4.1 dB and the gain to 10.1 dB.

![gain against frequency for every code at tt](plots/gain_by_code.png)

Gain from the available input to OUTP minus OUTN for the 16 codes at tt on the extracted core (`make plot-gain`, from the lna bench). Code 8, the trimmed code, is drawn bold. Referred to the available input, the gain at 2.4 GHz is 0.3 dB above the gain from the pin.

![gain, rejection and noise figure by corner](plots/corners.png)

Gain, noise figure and rejection at the trimmed code at each corner on the extracted core (`make plot-corners`, from the lna bench). These are the trimmed code's own values, so they lie above the calibrated rows of the table, which take the worst of three codes.

![compression of the model](plots/compression.png)

Compression of the model at 2.4 GHz at each corner (`make plot-compression`, from the model bench). The model takes the compression of its input stage from a power sweep of path A on the extracted core at the same corner.

## Model

`model/opal_lna.va` is a Verilog-A model of the LNA from RFIN to OUTP and OUTN, with the four code inputs. It is compiled with OpenVAF and runs in ngspice. Its parameters are fitted at each corner from block runs on the extracted core: the input match as a series RLC, the loads as parallel RC, the cascode pair as a symmetric two-port from a test current into XB with the notch opened, the notch as a series RLC whose capacitance and loss are linear in the four code bits, and a tanh compression of the input stage. Its in-band gain at the code of its own lowest OUTN agrees with the extracted core at that code within 0.13 dB at every corner, against the specification's 1 dB (bench `model`).

With the model in place of the LNA and the rest of the circuit on transistors, the calibration at tt keeps the highest-gain code from -35 to -5 dBm and one code below it at -40 dBm (`make model-tones`, design notes, N33).

The model is fitted at 2.4 GHz only. Away from the tone its rejection differs from that of the extracted core (10.3 dB against 8.2 dB at 2.0 GHz and 11.1 dB against 14.4 dB at 2.8 GHz at tt, bench `model`), so its records at other frequencies are estimates.

## Layout

![opal_core layout](opal_core_layout.png)

The drawn core passes the kit's DRC with zero errors and matches its schematic in LVS (`signoff run signoff/opal_core.toml`).

## Calibration logic

opal_cal goes through the stock OpenROAD flow on sky130hd at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The routed block has no violation, 3.00 ns of setup slack and 0.11 ns of hold slack at 20 MHz (bench `flow`).
