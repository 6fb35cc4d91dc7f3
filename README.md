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
| logic bench failures | 0 | | 0 of 146 cases | `logic` (Icarus) | RTL | met |
| unknown outputs after reset | 0 | | 0 | `reset` (Icarus) | RTL | met |
| core gain at the trimmed code, `opal_core.toml` (dB) | at least 6 | 13.29, ff_cold | 13.72 | `core` | extracted core | met |
| P1dB, model gain error | | | | | | not built |
| flow violations, setup and hold slack | | | | | | not built |

`lna` trims to code 8 at tt, 4 at ss_hot, 5 at ss_cold and 12 at ff_cold, within the bank's 2 to 13 budget. Outside CI, the crossings, the -30 dBm tone and thirty mismatch samples of the calibration are recorded in `doc/notes.md`, with the one row missed at a crossing: the decision margin is 1.27 mV at ss at 1.62 V and 105 C with low res and cap, where the loop still keeps the highest-gain code.

The longest runs of CI are the whole-circuit calibrations, each one ngspice process on one core: about 510 s of CPU at a corner for `cal` and `cal_weak`, 1090 s for `cal_strong` at tt, as the benches print in `cpu_s` (`signoff sim`, this commit). `lna` takes about 7 s a run, 34 runs in all.

Three planted faults, each a patch under `tests/faults/` that signoff applies to a copy, must fail a row: the OUTN load drawn 7 um long in place of 0.7 um fails the 2.0 GHz rejection, the comparator sense taken for the wrong capacitor fails the logic bench, and a sequencer reset taken only at a clock edge fails the reset test. In `signoff/opal_core.toml` the drawn core carries a fourth: the metal 3 strap under the fixed notch capacitor stops short of the VSS rail, which leaves its bottom plate floating and fails LVS.

## Commands

| command | what it does |
|---|---|
| `make cal-tt` | the whole circuit on transistors calibrating itself at tt, with the FSM co-simulated (about 3.5 CPU minutes) |
| `make test` | the pytest cases of the measurement code and the logic, which `.ci/run` calls |
| `make signoff` | the whole sign-off of `signoff/opal.toml` |
| `make cal-step` | the calibration at a 4 ps step, against the 8 ps of sign-off |
| `make cal-mismatch` | thirty fixed-seed mismatch samples of the calibration at tt with the -30 dBm tone, recorded in `doc/notes.md` |
| `make layout` | draws opal_core with Magic from `layout/opal_core.tcl` and writes `build/gds/opal_core.gds` |
| `make layout-png` | redraws `doc/opal_core_layout.png` from that GDS |

The project needs the `signoff` command, which judges every figure against the locked limits in `signoff/opal.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of what is not met or not built yet, which `.ci/run` prints.

Other tools: ngspice 45 with d_cosim, Verilator (through `ngspice vlnggen`), Icarus Verilog, GNU make and Python 3 with numpy, scipy and pytest. The SKY130 PDK is read from `$PDK_ROOT`.

## Blocks

| block | file | contents | ports |
|---|---|---|---|
| opal_core | `spice/opal_core.spice`, drawn in `layout/opal_core.tcl` | both cascoded paths, loads, VCAS decoupling, notch bank with its switches, XA stub, dummy detector load | VDD VSS G SA SB XB NT VCAS OUTP OUTN B0 B1 B2 B3 |
| opal_bias | `spice/opal_bias.spice` | mirror from the 100 uA reference, gate, cascode and detector bias | VDD VSS IREF VG VCAS VBD |
| opal_det | `spice/opal_det.spice` | two-section high-pass from OUTN, weak-inversion follower whose current is the envelope, its bias and cascode | VDD VSS IN VBD DRAIN |
| opal_gain | `spice/opal_gain.spice` | three current mirrors into a 462 ohm load, transmission-gate switches, two 7.3 pF ping-pong sample capacitors | VDD VSS DRAIN SA SB VA VB |
| opal_cmp | `spice/opal_cmp.spice` | PMOS-input StrongARM with buffered SR latch | VDD VSS INP INN CLK Q |
| opal_ind | `spice/opal_ind.spice` | lumped inductor with series loss for Q = 10 at 2.4 GHz | A B (l, q) |
| opal_top | `spice/opal_top.spice` | all of the above with Cdc, Lg, Ls, Lf and the standard-cell buffers | VDD VSS RFIN IREF OUTP OUTN CODE0..3 SAMPA SAMPB STRB CMP |
| opal_cal | `rtl/opal_cal.sv` | calibration FSM, 20 MHz | clk rst_n en cmp code[3:0] samp_a samp_b strobe done |

The benches are under `benches/` (plain ngspice decks, and Python command benches that write their decks), the measurement code under `opal/`, and its tests under `tests/`. The design notes and the design review, both under `doc/`, keep every failure met on the way and every fault found in the plan, with the run that covers it.

## Not built yet

The Verilog-A model, the OpenROAD flow of the FSM and the planted fault on the model. Each has a row in `signoff/pending`. The model's bench must take its reference gain from the extracted opal_core netlist at each corner and fail when that netlist is absent.
