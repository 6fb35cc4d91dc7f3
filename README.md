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

The core is drawn (`layout/opal_core.tcl`) and `signoff run signoff/opal_core.toml` passes DRC, LVS and its row `core_gain`. Every opal_core row of `signoff/opal.toml` now runs on the extracted core, and the mismatch rows and the rest of the circuit on the schematic. In the last CI run on a clean clone every row of `signoff/opal.toml` was met except the own row `cal_margin` (3.81 mV at ss_hot against 4.05 mV, 10.1 to 12.7 mV elsewhere) and the rows listed in `signoff/pending`. On the extracted core at tt `lna` gives 13.06 dB of gain, 7.05 dB of rejection at 2.0 GHz, 6.37 dB of noise figure and a criterion gap of -0.06 LSB, and `cal` keeps the highest-gain code (error 0) with 10.1 mV of decision margin (`signoff sim` at tt). The table below holds the figures of the first cut, all from the schematic, and is kept for comparison until the next release table is written.

| row | limit | result | where | status |
|---|---|---|---|---|
| gain (dB) | at least 6 | 10.40 | ff_cold (11.67 at tt) | met |
| rejection at 2.0 GHz (dB) | at least 4 | 7.20 | ss_hot | met |
| rejection at 2.8 GHz (dB) | at least 4 | 12.20 | ss_hot | met |
| rejection at 2.0 GHz, 30 mismatch samples (dB) | at least 4 | 6.80 | tt | met |
| rejection at 2.8 GHz, 30 mismatch samples (dB) | at least 4 | 11.99 | tt | met |
| noise figure (dB) | at most 9 | 8.25 | ss_hot (7.27 at tt) | met |
| PSRR margin, 2.3 to 2.5 GHz (dB) | at least 10 | 40.4 | ss_hot | met |
| calibrated code error (LSB) | at most 1 | 1 | every corner | met |
| calibration time (us) | at most 2 | 1.70 | every corner | met |
| calibrated code error with 50 and 55 MHz ripple (LSB) | at most 1 | 1 | tt | met |
| calibration time with ripple (us) | at most 2 | 1.70 | tt | met |
| whole-circuit tone gain after calibration (dB) | at least 6 | 10.20 | ff_cold (11.33 at tt) | met |
| ringing after a kick (dB) | at most -40 | -91.8 | ss_cold | met |
| power (mW) | at most 24 | 16.85 | tt | met |
| logic bench failures | 0 | 0 (146 cases) | | met |
| unknown outputs after reset | 0 | 0 | | met |
| comparator offset sigma, own row (mV) | at most 0.5 | 0.81 | tt | pending |
| input return loss, stretch (dB) | at most -8 | -16.4 | ff_cold | met |
| gain loss under a -15 dBm blocker, stretch (dB) | at most 1 | 2.52 | tt | missed |
| P1dB, model gain error | | | | not built |
| flow violations, setup and hold slack | | | | not built |

The calibration lands one code below the code of highest gain at every corner (6 against 7 at tt). That is the 0.66 to 0.92 LSB gap between the loop's criterion, the lowest OUTN amplitude, and the gain peak. Ten mismatch samples of the calibration at tt (`make cal-mismatch`) kept code 6 nine times and code 7 once.

The CI run took 4 minutes on 8 cores and 25 CPU minutes. The whole-circuit calibration takes 205 s of CPU time at one corner (`cal` at tt), the four corners of `cal` 823 s, the two ripple runs 412 s, the 34 runs of `lna` 59 s and `blocker` 11 s, as each bench prints in `cpu_s`. The plain decks, the logic benches, the planted faults, the Verilator build and pytest take the remaining 4 minutes.

Three planted faults, each a patch under `tests/faults/` that signoff applies to a copy, must fail a row: the OUTN load drawn 7 um long in place of 0.7 um fails the 2.0 GHz rejection, the comparator sense taken for the wrong capacitor fails the logic bench, and a sequencer reset taken only at a clock edge fails the reset test. In `signoff/opal_core.toml` the drawn core carries a fourth: the metal 3 strap under the fixed notch capacitor stops short of the VSS rail, which leaves its bottom plate floating and fails LVS.

## Commands

| command | what it does |
|---|---|
| `make cal-tt` | the whole circuit on transistors calibrating itself at tt, with the FSM co-simulated (about 3.5 CPU minutes) |
| `make test` | the pytest cases of the measurement code and the logic, which `.ci/run` calls |
| `make signoff` | the whole sign-off of `signoff/opal.toml` |
| `make cal-step` | the calibration at a 4 ps step, against the 8 ps of sign-off |
| `make cal-mismatch` | ten fixed-seed mismatch samples of the calibration at tt |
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
| opal_gain | `spice/opal_gain.spice` | three current mirrors into a 370 ohm load, transmission-gate switches, two 7.3 pF ping-pong sample capacitors | VDD VSS DRAIN SA SB VA VB |
| opal_cmp | `spice/opal_cmp.spice` | PMOS-input StrongARM with buffered SR latch | VDD VSS INP INN CLK Q |
| opal_ind | `spice/opal_ind.spice` | lumped inductor with series loss for Q = 10 at 2.4 GHz | A B (l, q) |
| opal_top | `spice/opal_top.spice` | all of the above with Cdc, Lg, Ls, Lf and the standard-cell buffers | VDD VSS RFIN IREF OUTP OUTN CODE0..3 SAMPA SAMPB STRB CMP |
| opal_cal | `rtl/opal_cal.sv` | calibration FSM, 20 MHz | clk rst_n en cmp code[3:0] samp_a samp_b strobe done |

The benches are under `benches/` (plain ngspice decks, and Python command benches that write their decks), the measurement code under `opal/`, and its tests under `tests/`. The design notes and the design review, both under `doc/`, keep every failure met on the way and every fault found in the plan, with the run that covers it.

## Not built yet

The Verilog-A model, the OpenROAD flow of the FSM and the planted fault on the model. Each has a row in `signoff/pending`. The model's bench must take its reference gain from the extracted opal_core netlist at each corner and fail when that netlist is absent.
