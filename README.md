# OPAL

OPAL is a self-tuning, blocker-filtering 2.4 GHz low-noise amplifier on SKY130 for a sensor-node radio. Two equal inductively degenerated cascode paths share one input match and drive a pseudo-differential res_high_po load. Path B carries a series LC notch from its cascode source to VSS, so near resonance OUTN loses the wanted tone while OUTP keeps it, and OUTP minus OUTN is a band-pass. Blockers away from the notch reach both paths alike and cancel in the difference. At start-up a calibration FSM steps the 4-bit notch bank while a 2.4 GHz tone is applied, and keeps the code of lowest OUTN amplitude.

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

The [datasheet](doc/datasheet.md) describes OPAL as an integrator reads it: pins, operating conditions, the calibration sequence and the electrical characteristics over the corners. The [design notes](doc/notes.md) keep every failure met on the way, with its cause and fix, and the records of runs too long for CI. The [design review](doc/design_review.rst) lists the faults found in the plan and in the first cut, with the runs that cover them.

## Results

The core is drawn (`layout/opal_core.tcl`), and `signoff run signoff/opal_core.toml` passes with zero DRC errors, an LVS match, its LEF and its row `core_gain`. "Extracted core" below means that opal_core is the netlist extracted from that layout, with its wiring capacitance and each device's fingers merged (`make pex`), that opal_top adds the estimated gate and route resistance that a capacitance-only extraction cannot see, and that the other blocks are schematics. "Schematic" marks the benches of the gain stage and the comparator, which hold no core. Each figure comes from the final `.ci/run` on a clean clone of this table's commit, at the five corners of the lock (tt, ss_hot, ss_cold, ff_cold and ss_lowrc_hot, which is ss at 1.62 V and 105 C with low res and cap) or at the corners its row names. The mismatch rows take 30 fixed-seed samples at tt.

| row | limit | worst, where | tt | bench | netlist | status |
|---|---|---|---|---|---|---|
| gain (dB) | at least 6 | 10.70, ss_lowrc_hot | 13.39 | `lna` | extracted core | met |
| rejection at 2.0 GHz (dB) | at least 4 | 5.75, ss_hot | 6.44 | `lna` | extracted core | met |
| rejection at 2.8 GHz (dB) | at least 4 | 11.74, tt | 11.74 | `lna` | extracted core | met |
| rejection at 2.0 GHz, mismatch (dB) | at least 4 | 6.22, sample 6 | | `lna` | extracted core | met |
| rejection at 2.8 GHz, mismatch (dB) | at least 4 | 11.07, sample 3 | | `lna` | extracted core | met |
| rejection at 2.0 GHz from the source, own row (dB) | at least 4 | 2.20, ss_hot | 2.90 | `lna` | extracted core | pending |
| rejection at 2.8 GHz from the source, own row (dB) | at least 4 | 8.77, tt | 8.77 | `lna` | extracted core | met |
| noise figure (dB) | at most 9 | 8.61, ss_lowrc_hot | 6.69 | `lna` | extracted core | met |
| PSRR margin, 2.3 to 2.5 GHz (dB) | at least 10 | 35.38, ss_lowrc_hot | 36.75 | `lna` | extracted core | met |
| criterion gap, own row (LSB) | within 0.6 | 0.44, ss_lowrc_hot | -0.02 | `lna` | extracted core | met |
| criterion gap, mismatch, own row (LSB) | within 0.6 | -0.36, sample 19 | | `lna` | extracted core | met |
| input return loss, stretch (dB) | at most -8 | -22.30, ss_lowrc_hot | -27.55 | `lna` | extracted core | met |
| calibrated code error, -20 dBm (LSB) | at most 1 | 1, ff_cold and ss_lowrc_hot | 0 | `cal` | extracted core | met |
| calibration time (us) | at most 2 | 1.84, every corner | 1.84 | `cal` | extracted core | met |
| whole-circuit tone gain after calibration (dB) | at least 6 | 9.92, ss_lowrc_hot | 12.99 | `cal` | extracted core | met |
| decision margin, own row (mV) | at least 4.05 | 0.47, ss_lowrc_hot | 6.07 | `cal` | extracted core | pending |
| calibrated code error, -30 dBm, own row (LSB) | at most 1 | 1, ff_cold and ss_lowrc_hot | 0 | `cal_weak` | extracted core | met |
| decision margin, -30 dBm, own row (mV) | at least 4.05 | 0.05, ss_lowrc_hot | 0.72 | `cal_weak` | extracted core | pending |
| calibrated code error, -10 dBm, own row (LSB) | at most 1 | 1, ff_cold | 0 | `cal_strong` | extracted core | met |
| decision margin, -10 dBm, own row (mV) | at least 4.05 | 6.84, ff_cold | 17.11 | `cal_strong` | extracted core | met |
| calibrated code error with 50 MHz ripple (LSB) | at most 1 | | 0 | `cal_ripple` | extracted core | met |
| calibration time with 50 MHz ripple (us) | at most 2 | | 1.84 | `cal_ripple` | extracted core | met |
| calibrated code error with 55 MHz ripple, own row (LSB) | at most 1 | | 0 | `cal_ripple_55` | extracted core | met |
| calibration time with 55 MHz ripple, own row (us) | at most 2 | | 1.84 | `cal_ripple_55` | extracted core | met |
| bank junction forward bias at -20 dBm, own row (V) | at most 0.3 | 0.025, ss_hot | 0.017 | `bank_swing` | extracted core | met |
| largest voltage on a 1.8 V device of the core at -10 dBm, own row (V) | at most 1.98 | 1.951, ff_cold | 1.766 | `bank_swing` | extracted core | met |
| ringing after a kick (dB) | at most -40 | -95.13, ff_cold | -96.61 | `kick` | extracted core | met |
| power (mW) | at most 24 | | 14.06 | `power` | extracted core | met |
| gain-stage overshoot, own row (%) | at most 5 | 0.0007, ss_hot | 0.00004 | `gain_step` | schematic | met |
| gain-stage settling, own row (ns) | at most 40 | 38.9, ss_hot | 30.7 | `gain_step` | schematic | met |
| comparator offset sigma, own row (mV) | at most 0.5 | | 0.76 | `cmp_offset` | schematic | pending |
| sensing chain current after `done`, own row (uA) | at most 5 | 0.58, ss_hot and ss_lowrc_hot | 0.071 | `sense_off` | schematic | met |
| gain loss under a -15 dBm blocker, stretch (dB) | at most 1 | | 3.51 | `blocker` | extracted core | missed |
| logic bench failures | 0 | | 0 of 201 cases | `logic` (Icarus) | RTL | met |
| unknown outputs after reset | 0 | | 0 | `reset` (Icarus) | RTL | met |
| core gain at the trimmed code, `opal_core.toml` (dB) | at least 6 | 10.91, ss_lowrc_hot | 13.56 | `core` | extracted core | met |
| input P1dB at 2.4 GHz (dBm) | at least -20 | -19.19, ss_cold | -16.88 | `model` | model | met |
| model in-band gain against the extracted core (dB) | within 1 | 0.37, ss_cold | 0.25 | `model` | model and extracted core | met |
| routed violations of the logic's flow | 0 | | 0 | `flow` (OpenROAD) | RTL | met |
| setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | | 2.84 | `flow` (OpenROAD) | RTL | met |
| hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | | 0.11 | `flow` (OpenROAD) | RTL | met |

`lna` trims to code 8 at tt, 5 at ss_hot and ss_cold, and 12 at ff_cold and ss_lowrc_hot, within the bank's 2 to 13 budget. Where the calibration lands one LSB off (ff_cold and ss_lowrc_hot), the code of highest gain is 13 and the OUTN minimum lies between codes 12 and 13. The noise figure meets its row but not the plan's 8.5 dB budget at ss_hot (8.56 dB) and ss_lowrc_hot (8.61 dB). The design notes keep the runs outside CI: the crossings, the -30 dBm mismatch samples, the records on the model, `en` at another clock phase, and the lna figures without the parasitic estimates.

The last clean-clone run of `.ci/run`, on the sources of this commit, took 24 minutes on 8 cores. The whole-circuit calibrations are the longest runs, each one ngspice process on one core, as the benches print in `cpu_s`:

| bench | runs | CPU seconds, all runs |
|---|---|---|
| `cal` | 5 | 2030 |
| `cal_weak` | 5 | 2037 |
| `cal_strong` | 2 | 1584 |
| `cal_ripple` | 1 | 410 |
| `cal_ripple_55` | 1 | 417 |
| `model` | 5 | 272 |
| `bank_swing` | 5 | 290 |
| `lna` | 35 | 149, and about 3 s a run more for the gain plot's wide sweep |
| `blocker` | 1 | 21 |

The plain decks, `flow` (96 s of wall time, 116 s of CPU), the planted faults (272 s), the checks of `opal_core.toml` (27 s), the build and pytest take the rest.

Six planted faults, each a patch under `tests/faults/` that signoff applies to a copy, must fail a row of `signoff/opal.toml`:

| fault | slip | row it fails |
|---|---|---|
| long_load | the OUTN load drawn 8.5 um long in place of 0.85 um, in the netlist and the layout | rejection at 2.0 GHz |
| half_bias | the bias replica drawn as two 2 um fingers, which halves the path current | P1dB of the model |
| swapped_sense | the comparator sense taken for the wrong capacitor | logic bench |
| sync_reset | a sequencer reset taken only at a clock edge | reset test |
| scan_code_kept | a scan cut short leaves the bank on its half-searched code | logic bench |
| det_bias_on | the detector's bias switch held on by VDD in place of SENSE | chain current after calibration (`sense_off`) |

In `signoff/opal_core.toml` the drawn core carries a sixth: the metal 3 strap under the fixed notch capacitor stops short of the VSS rail, which leaves its bottom plate floating and fails LVS.

## Commands

`make` alone lists the targets. The first two below install the Python packages of `requirements.txt` themselves.

| command | what it does |
|---|---|
| `make cal-tt` | the whole circuit on transistors calibrating itself at tt, with the FSM co-simulated (about 9 CPU minutes) |
| `make test` | the pytest cases of the measurement code, the model's fits, the plots, the flow's reports and the logic, which `.ci/run` calls |
| `make signoff` | the whole sign-off of `signoff/opal.toml` |
| `make cal-step` | the calibration at a 4 ps step, against the 8 ps of sign-off |
| `make cal-mismatch` | thirty fixed-seed mismatch samples of the calibration at tt with the -30 dBm tone |
| `make cal-mismatch-lowrc` | ten fixed-seed mismatch samples of the same at ss_lowrc_hot |
| `make model-tones`, `model-sweep`, `model-spectrum` | the records on the model at tt: calibration from -40 to -5 dBm, a power sweep, and 1 us with a blocker |
| `make flow` | opal_cal through the OpenROAD flow into `build/flow` |
| `make plots` | the datasheet's plots and the layout picture |
| `make layout` | draws opal_core with Magic from `layout/opal_core.tcl` and writes `build/gds/opal_core.gds` and its LEF |
| `make pex` | extracts the drawn core and merges each device's fingers into `build/pex/opal_core.spice`, the netlist that `signoff/opal.toml` simulates |
| `make cal-phase` | the calibration at tt with `en` at another phase of the clock |

The project needs the `signoff` command, which judges every figure against the locked limits in `signoff/opal.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet, which `.ci/run` prints.

Other tools: ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus Verilog, Magic, OpenVAF, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, and Python 3 with the packages of `requirements.txt`. The SKY130 PDK is read from `$PDK_ROOT`.

## Blocks

| block | file | contents |
|---|---|---|
| opal_core | `spice/opal_core.spice`, drawn in `layout/opal_core.tcl` | both cascoded paths, loads, VCAS and VG2 decoupling, notch bank with its switches and plate bias, XA stub, dummy detector load |
| opal_bias | `spice/opal_bias.spice` | mirror from the 100 uA reference, gate, cascode and detector bias, the bank driver rail |
| opal_det | `spice/opal_det.spice` | two-section high-pass from OUTN, weak-inversion follower whose current is the envelope, its bias and cascode, and the switches that turn it off with SENSE low |
| opal_gain | `spice/opal_gain.spice` | three current mirrors into a 462 ohm load, transmission-gate switches, two 7.3 pF ping-pong sample capacitors |
| opal_cmp | `spice/opal_cmp.spice` | PMOS-input StrongARM with buffered SR latch |
| opal_ind | `spice/opal_ind.spice` | lumped inductor with series loss for Q = 10 at 2.4 GHz |
| opal_top | `spice/opal_top.spice` | all of the above with Cdc, Lg, Ls, Lf, the standard-cell buffers, and the estimated gate and route resistance that the extraction cannot see |
| opal_cal | `rtl/opal_cal.sv` | calibration FSM, 20 MHz |

The benches are under `benches/` (plain ngspice decks, and Python command benches that write their decks), the measurement code under `opal/`, and its tests under `tests/`. The pins of opal_top and the ports of opal_cal are tabled in the datasheet. The Verilog-A model is `model/opal_lna.va`, fitted by `opal/fit.py`, and the logic's flow is under `flow/`.

## Open items

`signoff/pending` lists what is not met, each with its figures and attempts: the comparator offset, the decision margins at -20 dBm (ss_hot, ff_cold and ss_lowrc_hot) and at -30 dBm (every corner), and the rejection at 2.0 GHz from the source. It also lists the decision margin under supply ripple, an own row not built yet. The calibrated code stays within one LSB in every nominal run; mismatch samples at -30 dBm land at most one LSB off at tt (9 of 30 one LSB off) but 1 to 12 LSB off at ss_lowrc_hot, where the comparator's offset decides most comparisons (design notes, N51); one of the ss_lowrc_hot samples keeps code 1 with 5.29 dB of gain, so the calibration tone is specified from -20 dBm. The chain's noise, estimated at 0.9 to 1.3 mV rms on a sample, is of the order of the margins (datasheet, Calibration). The blocker stretch row is missed and gates nothing.
