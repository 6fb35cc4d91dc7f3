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
| SENSE | input | sensing chain enable, high to bias the detector and the gain stage |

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
| sense | output | 1 | to SENSE, high from `en` rising until `done` |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 105 | C |
| reference current IREF | | 100 | | uA |
| source impedance | | 50 | | ohm |
| load per output (mixer) | | 300 | | fF |
| calibration clock | | 20 | | MHz |
| calibration tone at 2.4 GHz, available at RFIN | -20 | -20 | -10 | dBm |

## Calibration

The receiver applies the tone, holds `rst_n` high and raises `en`. `sense` rises with `en` itself, ahead of the synchroniser, and biases the detector and the gain stage through pin SENSE. After the synchroniser's two clocks and one idle clock, opal_cal strobes the comparator once with no sample, so that every sample recovers from a strobe alike, and code 0 is held 250 to 300 ns after `en` rises, once the chain has settled. It then sets code 0 and lets sample capacitor A track the detector for one clock, and holds it as the best sample. For each code from 1 to 15 it sets the code, lets the free capacitor track for one clock, holds it, strobes the comparator from the falling clock edge, and at the next rising edge keeps the new code when its sample is lower. After code 15 the best code is driven and `done` rises, and `sense` falls, so the sensing chain draws only leakage while the LNA is in use. A tie keeps the earlier code.

| event | clocks after en is sampled high | time at 20 MHz |
|---|---|---|
| code 0 tracks | 4 | 0.2 us |
| each further code | 2 | 0.1 us |
| done rises | 36 | 1.8 us (1.84 us from `en` in bench `cal`, with `en` 37.5 ns ahead of the clock edge that samples it) |

The bank holds the trimmed code for as long as `en` stays high. At a mode change:

| change | effect |
|---|---|
| `en` falls before `done` | the scan stops, the bank returns to code 7 and `done` stays low |
| `en` falls after `done` | the trimmed code is kept and `done` falls |
| `rst_n` low | code 7, `done` low, sample switches open |
| `en` rises again | a new scan from code 0 |

Because `en` passes the synchroniser, a fall less than three clocks before `done` lets the scan finish and keeps its code.

In the nominal runs, with the tone from -30 to -10 dBm, the kept code lies within one LSB of the highest-gain code at every corner. At tt, ss_hot and ss_cold it is the highest-gain code itself. At ff_cold and ss_lowrc_hot the OUTN minimum lies between codes 12 and 13, and the loop keeps 12 where the gain peaks at 13.

The decision margin is the smallest difference between the two samples that the comparator decides among the codes within two of the kept code. The table gives it with the code error (LSB) and the decisions that went against the sign of their difference, from the final `.ci/run` on a clean clone (benches `cal`, `cal_weak`, `cal_strong`, `cal_ripple` and `cal_ripple_55`, extracted core). The rows ask for at least 4.05 mV, five times the comparator's offset budget.

| tone, available at RFIN | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot |
|---|---|---|---|---|---|
| -10 dBm | 17.11 mV, 0 | | | 6.84 mV, 1 | |
| -20 dBm | 6.07 mV, 0 | 2.18 mV, 0 | 8.68 mV, 0 | 1.33 mV, 1 | 0.47 mV, 1 |
| -30 dBm | 0.72 mV, 0 | 0.27 mV, 0 | 1.20 mV, 0 | 0.14 mV, 1 | 0.05 mV, 1 (10 of 15 decisions against their sign) |
| -20 dBm, 20 mV of 50 MHz ripple on VDD | 6.08 mV, 0 | | | | |
| -20 dBm, 20 mV of 55 MHz ripple on VDD | 1.00 mV, 0 | | | | |

Only the -10 dBm row and the -20 dBm figures at tt and ss_cold hold 4.05 mV. Where the margin is a few tenths of a mV, the code is decided by the comparator's offset (0.76 mV sigma held on the sample capacitors at tt, bench `cmp_offset`, 30 samples, schematic) and by chance, so an unlucky part can land further off than one LSB there. Mismatch records of the whole circuit with -30 dBm (`make cal-mismatch` and `make cal-mismatch-lowrc`, extracted core, design notes N51): of 30 samples at tt, 21 keep the highest-gain code and 9 keep the code one below it; of 10 samples at ss_lowrc_hot, one lands one LSB off and the others 2 to 12 LSB off, so a -30 dBm tone fails at that corner (sample 10 keeps code 1 with 5.29 dB of gain), and the tone must be at least -20 dBm.

The sensing chain (detector, gain stage and comparator) draws its current only while `sense` is high. Its own blocks, on a supply of their own at the operating point of opal_top (bench `sense_off`, schematic, final `.ci/run`):

| SENSE | tt | ss_hot | ss_cold | ff_cold | ss_lowrc_hot | unit |
|---|---|---|---|---|---|---|
| high, during calibration | 853 | 708 | 543 | 1071 | 826 | uA |
| low, after `done` | 0.071 | 0.580 | 0.007 | 0.023 | 0.580 | uA |

The chain's own noise on a sample is estimated with ngspice's `.noise` about the operating point with no tone, from 1 MHz (slower noise is common to two samples 100 ns apart) to 10 GHz, with OUTN held by an ideal source (bench `chain_noise`, `signoff sim signoff/opal.toml chain_noise` at each corner, schematic). ngspice has no periodic noise analysis, so the figure is an estimate: 1.21 mV rms at tt, 1.11 at ss_hot, 0.88 at ss_cold, 1.27 at ff_cold and 1.03 at ss_lowrc_hot. The difference of two samples carries about 1.4 times that, 1.2 to 1.8 mV rms, which is of the order of the -20 dBm margins and well above every -30 dBm margin. The transient runs behind the margins above carry no noise, so they do not show its effect.

The plot below shows a calibration of the whole circuit at tt (`make plot-calibration`, from `signoff sim signoff/opal.toml cal --corner tt` on the extracted core, -20 dBm tone).

![calibration trace](plots/calibration.png)

## Electrical characteristics

Conditions are those of the table above, with the -20 dBm tone for calibration. Min and max are taken over the five sign-off corners tt (1.80 V, 27 C), ss_hot (ss, 1.62 V, 105 C, high R and C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_cold (ff, 1.98 V, -40 C, low R and C) and ss_lowrc_hot (ss, 1.62 V, 105 C, low R and C), and typ is tt. The corner of each extreme is given in parentheses.

"Calibrated" rows take the worst of the trimmed code and the codes within one LSB of the highest-gain code, because calibration may keep any of them. "Untrimmed" rows hold the bank at code 7, where reset leaves it. Gain is from the RFIN pin to OUTP minus OUTN at 2.4 GHz. Rejection is the gain at 2.4 GHz less the gain at the stated frequency, referred either to the RFIN pin or to the available source, where the input match's own tilt counts as it does for a blocker from the antenna.

The source column says which netlist made each figure. "Extracted core" means that opal_core is the netlist extracted from its layout with its wiring capacitance, that the estimated gate and route resistance of opal_top is included, and that the other blocks are schematics. "Model" is the Verilog-A model, fitted at each corner to block runs on the extracted core. Every figure is from the final `.ci/run` (`signoff run signoff/opal.toml` on a clean clone) of this release (bench named in the last column).

| parameter | min | typ | max | unit | source | bench |
|---|---|---|---|---|---|---|
| gain, calibrated | 10.70 (ss_lowrc_hot) | 13.39 | 13.47 (ss_cold) | dB | extracted core | lna |
| gain, untrimmed | 8.85 (ss_lowrc_hot) | 13.39 | 13.39 (tt) | dB | extracted core | lna |
| gain of the 2.4 GHz tone after calibration, whole circuit | 9.92 (ss_lowrc_hot) | 12.99 | 12.99 (tt) | dB | extracted core | cal |
| rejection at 2.0 GHz from the pin, calibrated | 5.75 (ss_hot) | 6.44 | 6.85 (ss_lowrc_hot) | dB | extracted core | lna |
| rejection at 2.0 GHz from the pin, untrimmed | 4.98 (ss_hot) | 7.64 | 7.85 (ss_lowrc_hot) | dB | extracted core | lna |
| rejection at 2.0 GHz from the source, calibrated | 2.20 (ss_hot) | 2.90 | 3.37 (ff_cold) | dB | extracted core | lna |
| rejection at 2.0 GHz from the source, untrimmed | 1.40 (ss_hot) | 4.16 | 4.45 (ff_cold) | dB | extracted core | lna |
| rejection at 2.8 GHz from the pin, calibrated | 11.74 (tt) | 11.74 | 13.59 (ff_cold) | dB | extracted core | lna |
| rejection at 2.8 GHz from the pin, untrimmed | 4.98 (ff_cold) | 11.74 | 16.93 (ss_cold) | dB | extracted core | lna |
| rejection at 2.8 GHz from the source, calibrated | 8.77 (tt) | 8.77 | 10.69 (ff_cold) | dB | extracted core | lna |
| noise figure, calibrated | 5.66 (ff_cold) | 6.69 | 8.61 (ss_lowrc_hot) | dB | extracted core | lna |
| noise figure, untrimmed | 6.41 (ss_cold) | 6.69 | 10.25 (ss_lowrc_hot) | dB | extracted core | lna |
| input return loss S11 | -29.76 (ff_cold) | -27.55 | -22.30 (ss_lowrc_hot) | dB | extracted core | lna |
| gain from input over gain from VDD, 2.3 to 2.5 GHz | 35.38 (ss_lowrc_hot) | 36.75 | 36.75 (tt) | dB | extracted core | lna |
| input 1 dB compression point at 2.4 GHz | -19.2 (ss_cold) | -16.9 | -16.1 (ff_cold) | dBm | model | model |
| gain loss under a -15 dBm blocker at 2.0 GHz | | 3.51 | | dB | extracted core | blocker |
| supply power, comparator clocked, IREF included | | 14.06 | | mW | extracted core | power |
| calibration time, en to done | 1.839 | 1.839 | 1.839 | us | extracted core | cal |
| trimmed code | 5 (ss_hot, ss_cold) | 8 | 12 (ff_cold, ss_lowrc_hot) | | extracted core | lna |
| calibrated code less highest-gain code | 0 | 0 | 1 (ff_cold, ss_lowrc_hot) | LSB | extracted core | cal |
| smallest decision margin at the comparator, -20 dBm | 0.47 (ss_lowrc_hot) | 6.07 | 8.68 (ss_cold) | mV | extracted core | cal |
| forward bias of a bank junction, -20 dBm tone | 0.010 (ff_cold) | 0.017 | 0.025 (ss_hot) | V | extracted core | bank_swing |
| largest voltage on a 1.8 V device of the core, -10 dBm tone | 1.59 (ss_lowrc_hot) | 1.77 | 1.95 (ff_cold) | V | extracted core | bank_swing |
| ringing after a 50 ps kick into G, late over early | -98.31 (ss_hot) | -96.61 | -95.13 (ff_cold) | dB | extracted core | kick |

The trimmed code moves from 5 at the ss corners to 12 at the corners with low passives, which is what the calibration is for. Untrimmed, the 2.8 GHz rejection at ff_cold falls to 5.0 dB and the noise figure at ss_lowrc_hot rises to 10.3 dB.

The rejection from the source at 2.0 GHz stays below 4 dB at every corner. The input match passes more of the source at 2.0 GHz than at 2.4 GHz, which takes about 3.5 dB from the rejection at the pin (design notes, N40).

![gain against frequency for every code at tt](plots/gain_by_code.png)

Gain from the available input to OUTP minus OUTN for the 16 codes at tt on the extracted core (`make plot-gain`, from the lna bench). Code 8, the trimmed code, is drawn bold.

![gain, rejection and noise figure by corner](plots/corners.png)

Gain, noise figure and rejection at the trimmed code at each corner on the extracted core (`make plot-corners`, from the lna bench). These are the trimmed code's own values, so they lie above the calibrated rows of the table, which take the worst of three codes.

![compression of the model](plots/compression.png)

Compression of the model at 2.4 GHz at each corner (`make plot-compression`, from the model bench). The model takes the compression of its input stage from tone runs of the input pair alone on the extracted core at the same corner.

## Model

`model/opal_lna.va` is a Verilog-A model of the LNA from RFIN to OUTP and OUTN, with the four code inputs. It is compiled with OpenVAF and runs in ngspice. Its parameters are fitted at each corner from block runs on the extracted core, never from the sweep that it is compared with: the input match as a series RLC and the pair's transconductance and tanh compression from the pair alone driving held cascode sources, an output limit from a test current at XA, the loads as parallel RC, the cascode pair as a symmetric two-port, and the notch branch from the core's XB port as a series RLC whose capacitance and loss are linear in the four code bits. Its in-band gain at the code of its own lowest OUTN agrees with the extracted core at that code within 0.37 dB at every corner, against the specification's 1 dB (bench `model`).

With the release's model in place of the LNA and the rest of the circuit on transistors, the calibration at tt kept the highest-gain code from -35 to -5 dBm and one code below it at -40 dBm (`make model-tones`, design notes, N33). That record was not made again with this release's fit.

The model is fitted at 2.4 GHz only. Away from the tone its rejection differs from that of the extracted core (design notes, N32 and N41), so its records at other frequencies are estimates.

## Layout

![opal_core layout](opal_core_layout.png)

The drawn core measures 113.5 um by 88.5 um. It passes the kit's DRC with zero errors, matches its schematic in LVS and has a LEF that signoff's check accepts (`signoff run signoff/opal_core.toml`). The input pair is drawn as two rows of common-centroid units of 1.5 um fingers, so that its gate resistance, which the capacitance-only extraction does not see, stays near 4.9 ohm a side. That resistance and the routes to the inductors are entered in opal_top as labelled estimates.

## Calibration logic

opal_cal goes through the stock OpenROAD flow on sky130hd at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The routed block has no violation, 2.84 ns of setup slack and 0.11 ns of hold slack at 20 MHz (bench `flow`).
