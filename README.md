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

The core is drawn (`layout/opal_core.tcl`), and `signoff run signoff/opal_core.toml` passes with zero DRC errors, an LVS match and its row `core_gain`. "Extracted core" below means that opal_core is the netlist extracted from that layout, with its wiring capacitance, and that the other blocks are schematics; "schematic" marks the benches of the gain stage and the comparator, which hold no core. Each figure comes from `signoff sim signoff/opal.toml BENCH` (or `signoff/opal_core.toml` for `core`) at the four CI corners tt, ss_hot, ss_cold and ff_cold, or at the corners its row names, on the sources of this table's commit; `.ci/run` makes the same runs. The mismatch rows take 30 fixed-seed samples at tt.

| row | limit | worst, where | tt | bench | netlist | status |
|---|---|---|---|---|---|---|
| gain (dB) | at least 6 | 12.89, ss_hot | 13.45 | `lna` | extracted core | met |
| rejection at 2.0 GHz (dB) | at least 4 | 6.49, ss_hot | 7.35 | `lna` | extracted core | met |
| rejection at 2.8 GHz (dB) | at least 4 | 12.19, ff_cold | 12.70 | `lna` | extracted core | met |
| rejection at 2.0 GHz, mismatch (dB) | at least 4 | 6.78, sample 28 | | `lna` | extracted core | met |
| rejection at 2.8 GHz, mismatch (dB) | at least 4 | 12.06, sample 30 | | `lna` | extracted core | met |
| noise figure (dB) | at most 9 | 7.54, ss_hot | 6.17 | `lna` | extracted core | met |
| PSRR margin, 2.3 to 2.5 GHz (dB) | at least 10 | 33.94, ss_hot | 35.32 | `lna` | extracted core | met |
| criterion gap, own row (LSB) | within 0.6 | -0.07, ss_cold | 0.06 | `lna` | extracted core | met |
| criterion gap, mismatch, own row (LSB) | within 0.6 | 0.19, sample 30 | | `lna` | extracted core | met |
| input return loss, stretch (dB) | at most -8 | -21.03, ff_cold | -26.46 | `lna` | extracted core | met |
| calibrated code error, -20 dBm (LSB) | at most 1 | 0, every corner | 0 | `cal` | extracted core | met |
| calibration time (us) | at most 2 | 1.75, every corner | 1.75 | `cal` | extracted core | met |
| whole-circuit tone gain after calibration (dB) | at least 6 | 12.53, ss_hot | 13.30 | `cal` | extracted core | met |
| decision margin, own row (mV) | at least 4.05 | 4.62, ss_hot | 12.25 | `cal` | extracted core | met |
| calibrated code error, -30 dBm, own row (LSB) | at most 1 | 0, every corner | 0 | `cal_weak` | extracted core | met |
| calibrated code error, -10 dBm, own row (LSB) | at most 1 | | 0 | `cal_strong` | extracted core | met |
| decision margin, -30 dBm, own row (mV) | at least 4.05 | 0.44, ss_hot | 1.34 | `cal_weak` | extracted core | pending |
| decision margin, -10 dBm, own row (mV) | at least 4.05 | | 24.82 | `cal_strong` | extracted core | met |
| calibrated code error with 50 and 55 MHz ripple (LSB) | at most 1 | | 0 | `cal_ripple` | extracted core | met |
| calibration time with ripple (us) | at most 2 | | 1.75 | `cal_ripple` | extracted core | met |
| ringing after a kick (dB) | at most -40 | -94.14, ff_cold | -96.35 | `kick` | extracted core | met |
| power (mW) | at most 24 | | 17.47 | `power` | extracted core | met |
| gain-stage overshoot, own row (%) | at most 5 | 0.0007, ss_hot | 0.00004 | `gain_step` | schematic | met |
| gain-stage settling, own row (ns) | at most 40 | 38.9, ss_hot | 30.7 | `gain_step` | schematic | met |
| comparator offset sigma, own row (mV) | at most 0.5 | | 0.76 | `cmp_offset` | schematic | pending |
| gain loss under a -15 dBm blocker, stretch (dB) | at most 1 | | 2.79 | `blocker` | extracted core | missed |
| logic bench failures | 0 | | 0 of 191 cases | `logic` (Icarus) | RTL | met |
| unknown outputs after reset | 0 | | 0 | `reset` (Icarus) | RTL | met |
| core gain at the trimmed code, `opal_core.toml` (dB) | at least 6 | 13.29, ff_cold | 13.72 | `core` | extracted core | met |
| input P1dB at 2.4 GHz (dBm) | at least -20 | -19.21, ss_hot | -17.31 | `model` | model | met |
| model in-band gain against the extracted core (dB) | within 1 | 0.13, ff_cold | 0.05 | `model` | model and extracted core | met |
| routed violations of the logic's flow | 0 | | 0 | `flow` (OpenROAD) | RTL | met |
| setup slack, slow and fast corners, 5 % derate (ns) | at least 0 | | 3.00 | `flow` (OpenROAD) | RTL | met |
| hold slack, slow and fast corners, 5 % derate (ns) | at least 0 | | 0.11 | `flow` (OpenROAD) | RTL | met |

`lna` trims to code 8 at tt, 4 at ss_hot, 5 at ss_cold and 12 at ff_cold, within the bank's 2 to 13 budget. Outside CI, the crossings, the -30 dBm tone, thirty mismatch samples of the calibration and the records on the model are kept in the design notes, with the one row missed at a crossing.

The longest runs of CI are the whole-circuit calibrations, each one ngspice process on one core: about 510 s of CPU at a corner for `cal` and `cal_weak`, 1090 s for `cal_strong` at tt, as the benches print in `cpu_s` (`signoff sim`, this commit). `lna` takes about 7 s a run, 34 runs in all, and writes a wide sweep for the gain plot in about 3 s more. `model` takes about 45 s at a corner and `flow` about 95 s on two cores.

Five planted faults, each a patch under `tests/faults/` that signoff applies to a copy, must fail a row of `signoff/opal.toml`:

| fault | slip | row it fails |
|---|---|---|
| long_load | the OUTN load drawn 7 um long in place of 0.7 um, in the netlist and the layout | rejection at 2.0 GHz |
| half_bias | the bias replica drawn as two 2 um fingers, which halves the path current | P1dB of the model |
| swapped_sense | the comparator sense taken for the wrong capacitor | logic bench |
| sync_reset | a sequencer reset taken only at a clock edge | reset test |
| scan_code_kept | a scan cut short leaves the bank on its half-searched code | logic bench |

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
| `make model-tones`, `model-sweep`, `model-spectrum` | the records on the model at tt: calibration from -40 to -5 dBm, a power sweep, and 1 us with a blocker |
| `make flow` | opal_cal through the OpenROAD flow into `build/flow` |
| `make plots` | the datasheet's plots and the layout picture |
| `make layout` | draws opal_core with Magic from `layout/opal_core.tcl` and writes `build/gds/opal_core.gds` |

The project needs the `signoff` command, which judges every figure against the locked limits in `signoff/opal.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet, which `.ci/run` prints.

Other tools: ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus Verilog, Magic, OpenVAF, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, GNU make, and Python 3 with the packages of `requirements.txt`. The SKY130 PDK is read from `$PDK_ROOT`.

## Blocks

| block | file | contents |
|---|---|---|
| opal_core | `spice/opal_core.spice`, drawn in `layout/opal_core.tcl` | both cascoded paths, loads, VCAS decoupling, notch bank with its switches, XA stub, dummy detector load |
| opal_bias | `spice/opal_bias.spice` | mirror from the 100 uA reference, gate, cascode and detector bias |
| opal_det | `spice/opal_det.spice` | two-section high-pass from OUTN, weak-inversion follower whose current is the envelope, its bias and cascode |
| opal_gain | `spice/opal_gain.spice` | three current mirrors into a 462 ohm load, transmission-gate switches, two 7.3 pF ping-pong sample capacitors |
| opal_cmp | `spice/opal_cmp.spice` | PMOS-input StrongARM with buffered SR latch |
| opal_ind | `spice/opal_ind.spice` | lumped inductor with series loss for Q = 10 at 2.4 GHz |
| opal_top | `spice/opal_top.spice` | all of the above with Cdc, Lg, Ls, Lf and the standard-cell buffers |
| opal_cal | `rtl/opal_cal.sv` | calibration FSM, 20 MHz |

The benches are under `benches/` (plain ngspice decks, and Python command benches that write their decks), the measurement code under `opal/`, and its tests under `tests/`. The pins of opal_top and the ports of opal_cal are tabled in the datasheet. The Verilog-A model is `model/opal_lna.va`, fitted by `opal/fit.py`, and the logic's flow is under `flow/`.

## Open items

`signoff/pending` lists what is not met, two own rows marked pending in the Results table: the comparator offset and the decision margin with a -30 dBm tone. The calibrated code stays within one LSB in both cases. The blocker stretch row is missed and gates nothing.
