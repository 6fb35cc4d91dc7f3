Design review
=============

OPAL subtracts a notched cascode path from a plain one, so the wanted band survives in OUTP minus OUTN while blockers cancel. The calibration loop picks the bank code of lowest OUTN amplitude at start-up. The plan was reviewed before any design work, and a second reading of the plan added three cases. This table keeps every fault found, the fix that went into the plan or the circuit, and the run that now covers it, with the first-cut result. The last column names the entries of the design notes that record the fault.

All figures are from the schematic (no layout exists yet). Unless a case names another run, they come from the final CI run (``signoff run signoff/opal.toml`` on a clean clone). ``make`` targets and scratch decks are named where they were used.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 30 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and the first-cut result
     - Notes
   * - DR1
     - The code of lowest OUTN (the loop's criterion) and the code of highest OUTP minus OUTN gain sit 0.5 to 1.4 LSB apart, so an ideal comparator can land two codes off.
     - high
     - LSB near 2 % in frequency, XA and XB wired alike, gm2 ro2 of at least 30, and a gap budget of 0.6 LSB.
     - ``lna`` prints both codes and the fractional gap at every corner. The gap is 0.92 LSB at tt, 0.85 at ss_hot, 0.66 at ss_cold and 0.81 at ff_cold, above the budget, so it stays open. The calibrated code still lands within one LSB of the highest-gain code at every corner (``cal``).
     - N5
   * - DR2
     - An 18 ps transient step warps 2.4 GHz by trapezoidal integration and moves the notch by half an LSB.
     - high
     - A step of at most 8 ps in every whole-circuit transient.
     - ``cal`` at tt runs at 8 ps, and ``make cal-step`` reruns it at 4 ps. Both keep code 6. A 5 ps step stops in ngspice at the first DAC edge, so 4 ps stands in for it.
     - N10
   * - DR3
     - One code moves the comparator input by only 0.7 to 2 mV, against a planned 3 mV of offset at 3 sigma.
     - high
     - Comparator offset sigma of at most 0.5 mV, strobe on the falling edge half a clock after the hold, detector gain of at least 0.6, and a gain stage ahead of the sample capacitors as the fallback.
     - ``cmp_offset`` (30 samples at tt) against the one-code contrast that ``lna`` prints, the logic bench with plus and minus 3 mV of comparator offset, and ``make cal-mismatch`` (10 samples of ``cal`` at tt). The offset seen from the held sample capacitors is 0.81 mV sigma at tt, above the 0.5 mV budget, so the row stays open. Part of it comes from the common-mode kick that the pair's channel gives the held capacitors at every strobe (0.42 V with an earlier 400 um pair). In a whole-circuit run at tt (with an earlier comparator sizing), the held sample of code 7 sat only 0.46 mV above that of code 6 before the strobe, while the comparisons of codes 4, 5 and 6 saw 1.5 to 2.9 mV. The ten mismatch samples of ``cal`` kept code 6 nine times and code 7 once, each within one LSB of the highest-gain code 7.
     - N8, N9, N21
   * - DR4
     - The noise figure budget does not close, because M1's noise is not cancelled and is divided by the small residual gain.
     - high
     - M1 at high current density, a budget of 7.7 dB at tt with M1 first, and the source held at 290 K.
     - ``lna.nf_db`` at every corner, with the noise share of each device. The noise figure is 7.27 dB at tt and 8.25 dB at ss_hot (limit 9 dB). At tt M1A carries 26 % of the output noise, the source 21 %, M1B 13 %, Lg 10 % and each load about 7 %.
     - N2, N15
   * - DR5
     - Rejection at 2.0 GHz has under 1 dB of margin at ss_hot, because the gate voltage rises below the match.
     - medium
     - Input Q near 1.5 to 2.
     - ``lna.rej_2g0_db`` at every corner and the 30-sample mismatch row. The worst corner is ss_hot at 7.20 dB and the worst mismatch sample 6.80 dB (limit 4 dB).
     -
   * - DR6
     - The bank runs out of range at the cap-low corner.
     - low
     - C15/C0 of at least 1.8 with off-switch capacitance, a 2 % LSB, and 2.4 GHz near code 7 at tt.
     - ``lna`` prints the trimmed code at every corner, which must stay within 1 to 14. It is 6 at tt, 3 at ss_hot and ss_cold, and 10 at ff_cold.
     - N4, N6
   * - DR7
     - Series MIM units leave a bank node with only capacitors on it, so every operating point fails.
     - medium
     - One 2 um unit for the LSB, and a DC path at every bank node through a switch junction.
     - An operating point of opal_core alone at tt, with no rshunt option, converges at codes 0, 10 and 15. Every bench also starts from an operating point of the whole circuit.
     -
   * - DR8
     - CI time was never budgeted.
     - medium
     - ``en`` at 0.2 us, the run ending 100 ns after ``done``, one ngspice session for each trim search, and no planted fault aimed at ``cal``.
     - The final CI run took 4 minutes on 8 cores and 25 CPU minutes. ``cal`` takes 205 s of CPU time at tt and 823 s over its four corners, ``cal_ripple`` 412 s for its two runs, the 34 runs of ``lna`` 59 s and ``blocker`` 11 s (the ``cpu_s`` figure of each). The plain decks, the logic benches, the planted faults, the build and pytest take the rest.
     -

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 30 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and the first-cut result
     - Notes
   * - S1
     - ``lna`` judged every row at the ideal code, while the loop may keep a code one LSB from the highest-gain code and still pass ``cal_code``.
     - high
     - Each ``lna`` row takes the worst value over the trimmed code and the codes within one LSB of the highest-gain code.
     - Fixed in ``lna``. At tt the set is codes 6, 7 and 8.
     -
   * - S2
     - 50 MHz ripple is coherent with the 100 ns hold, so every sample sees the same ripple phase and the ripple run cannot show a ripple error.
     - medium
     - A second ripple run at 55 MHz, where successive holds see opposite phases, and the worse of the two goes to the row.
     - Fixed in ``cal_ripple``. At tt the 50 MHz run keeps code 6 and the 55 MHz run code 7, both within one LSB of the highest-gain code 7.
     - N25
   * - S3
     - The model's gain could be checked against the schematic it was fitted to, which hides layout losses.
     - medium
     - The model bench takes its reference gain from the extracted opal_core netlist at each corner and fails when that netlist is absent.
     - Not built yet. The rule stands in the pending list with the model, and the locked row ``model_gain`` now names ``opal_core`` as its cell, so it is judged against the extracted core.
     -

Review of the first cut
-----------------------

Figures are from the last CI run on a clean clone (``signoff run signoff/opal.toml``), with opal_core extracted, unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 30 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and the result
     - Notes
   * - F1
     - The detector passed 0.15 mV per mV of OUTN to the comparator, and a -30 dBm tone left code 0 at a CI corner.
     - high
     - A current-mode detector (weak-inversion peak and trough followers) into a mirror gain stage of about 125 with a 462 ohm load that drives 7.3 pF ping-pong samples.
     - ``cal`` prints ``margin_mv`` (own row ``cal_margin``, 4.05 mV), ``cal_weak`` at every corner and ``cal_strong`` at tt. On the extracted core every calibration keeps the highest-gain code (error 0) at -30 and -20 dBm at the four CI corners and at -10 dBm at tt. The margin at -20 dBm is 4.62 mV at ss_hot and 5.56 to 15.4 mV elsewhere, and 24.8 mV at -10 dBm (``signoff sim``), after three recorded attempts. At -30 dBm it is 0.44 to 1.95 mV, because the followers are square-law there, and own row ``cal_weak_margin`` stays pending. At the crossing ss_lowrc_hot the -20 dBm margin is 1.27 mV.
     - N21, N23, N24, N26, N29
   * - F2
     - The strobe overlapped the next track, so code 0 was sampled without the comparator's kick.
     - high
     - The strobe lasts the second half of each hold, and a dummy strobe precedes code 0's track. The sample capacitors are now larger than the comparator's gate.
     - The logic bench checks 17 strobes of half a clock and a strobe ending at every track's start. ``cal`` writes every decision with VA and VB. ``done`` comes 1.75 us after ``en``.
     - N14
   * - F3
     - The criterion gap reached 1.33 LSB at a crossing and 1.10 LSB under mismatch.
     - high
     - A lower cascode in each path, the upper cascode gates on a filtered VDD, and 160 fF on XB alone.
     - Own rows ``criterion_gap`` and ``criterion_gap_mismatch`` (0.6 LSB). On the extracted core the gap is -0.07 to 0.06 LSB at the CI corners and 0.04 to 0.18 LSB at the three crossings, and -0.13 to 0.19 LSB over 30 mismatch samples at tt (``lna``, ``signoff sim``).
     - N5, N27, N28
   * - F4
     - Estimated wire loads were half of Magic's.
     - medium
     - Magic's coefficients until the drawing, then the extracted core.
     - Every opal_core row runs on the extracted core. ``signoff run signoff/opal_core.toml`` passes.
     - N13, N20
   * - F5
     - Both ss corners trimmed to code 3.
     - medium
     - XCF recentred to 5.1 um on the extracted core.
     - ``lna`` prints the trimmed code, 4 to 12 over the CI corners and 5 to 12 at the crossings on the extracted core (``signoff sim``).
     - N6
   * - F6
     - The noise figure's source ran at 317 K.
     - low
     - The figure is computed from the noise contributions against 290 K.
     - The pytest case ``test_noise_figure_source_temperature_drops_out``. At tt the figure moved from 7.60 to 7.53 dB on the schematic of that time.
     - N15

Review of the release
---------------------

The release (every binding row met on the extracted core at four corners) was read again with runs on copies, and the plan's steps 4 to 7 were read by hand. Figures are from the final CI run on a clean clone, on the third layout cut with the parasitic estimates of opal_top, unless a case names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 30 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and the result
     - Notes
   * - B1
     - The input pair's 16 fingers of 6 um, each contacted at one end, put about 25 ohm of gate resistance at G that no figure carried, and a lumped 20 ohm took the noise figure to 9.14 dB at ss_hot.
     - high
     - The pair redrawn as 64 fingers of 1.5 um a side (4.89 ohm), M3 as 40 fingers of 3 um (11.83 ohm) and M2 as 40 of 2.25 um (7.42 ohm), each estimate entered at a port of the core in opal_top. The wiring of the narrow fingers cost gain and noise figure, which 90 um upper cascodes, 120 ohm loads and a recentred match won back.
     - ``lna.nf_db`` at five corners: 5.66 to 8.61 dB against 9 dB, above the plan's 8.5 dB budget at ss_hot (8.56 dB) and ss_lowrc_hot (8.61 dB).
     - N36, N37
   * - B2
     - The model took its transconductance from the sweep whose gain ``model_gain`` compares.
     - high
     - ``gm``, the match and the pair's compression come from a block run of the pair alone, and the notch is fitted from the core's XB port.
     - ``model_gain``: 0.25 to 0.37 dB against 1 dB. ``p1db``: -16.1 to -19.2 dBm. The planted ``half_bias`` fault still fails ``p1db``.
     - N41
   * - B3
     - The bank's off plates followed NT below VSS at strong tones and forward-biased their switches' junctions.
     - medium
     - Each plate held at VBANK through 200 kohm, VG2 at 0.95 VDD and the code buffers on a rail 3 % below VDD.
     - Own rows ``bank_forward`` (0.010 to 0.025 V against 0.3 V at -20 dBm) and ``bank_stress`` (1.59 to 1.95 V against 1.98 V at -10 dBm). ``cal_strong`` at tt and ff_cold lands 0 and 1 LSB from the highest-gain code with 17.1 and 6.8 mV of margin.
     - N38, N39
   * - B4
     - Rejection referred to the pin hides the match's tilt, about 3.5 dB at 2.0 GHz.
     - medium
     - Own rows from the available source. No change tried reached 4 dB within the noise-figure row.
     - ``rej_src_2g0``: 2.20 to 3.37 dB against 4 dB, pending with three attempts. ``rej_src_2g8``: 8.8 dB or more.
     - N40
   * - B5
     - The calibration's margin collapses at ss, 1.62 V, 105 C with low passives.
     - high
     - The corner ``ss_lowrc_hot`` in the lock, and every row run there. The margin is the sensing chain's next step.
     - ``cal`` and ``cal_weak`` at ss_lowrc_hot in the final CI run: every binding row holds there, with the code 1 LSB off. ``cal_margin`` is 0.47 mV and ``cal_weak_margin`` 0.05 mV there (10 of 15 decisions against their sign), both pending; ``cal_margin`` also misses at ss_hot (2.18 mV) and ff_cold (1.33 mV). ``make cal-mismatch-lowrc`` records ten mismatch samples there. Five conversion attempts ahead of the detector (scratch runs) and a preamplified comparator, which met its offset row but kept code 10 against 13 at this corner with -30 dBm, did not land.
     - N45, N49, N51, N52
   * - B6
     - The routes of opal_top and the core's buses carried no resistance, and NT no route capacitance.
     - medium
     - SA, SB, XA, XB, NT and the bank rail drawn under 0.5 ohm end to end, and an estimate for each route of opal_top (G, SA, SB, XB, NT and OUTN), OUTN's matching OUTP's extracted route to its dummy.
     - Every row of ``lna``, ``cal`` and ``bank_swing`` runs with the estimates. Without them the gain is 0.6 to 0.8 dB higher and the noise figure 0.3 to 0.5 dB lower (a scratch copy).
     - N37, N43
   * - B7
     - ``en`` rose on a rising clock edge, so the synchroniser's first sample was a race.
     - low
     - ``en`` at 212.5 ns, between a rising and a falling edge.
     - ``cal`` at every corner, and ``make cal-phase`` with ``en`` at 237.5 ns.
     - N45
   * - P2
     - Narrow fingers multiply the simulated devices past CI's time.
     - high
     - M1 at 5 ohm a side, the cascodes within 15 ohm, and the extraction's parallel fingers merged into one device each (``make pex``, ``extracted`` in ``signoff/opal.toml``). The two ripple runs are two benches, and the whole-circuit rows are listed first.
     - The drawn core extracts as 407 devices, 326 of them nfet fingers, and simulates as 92 with 11 nfets. ``cal`` takes 401 to 415 s of CPU at a corner against 510 s on the release's core, and the whole CI run took 24 minutes on 8 cores.
     - N42
   * - P1
     - With ``sense`` taken after the synchroniser, code 0 would be held about 50 ns after the sensing chain turns on, while the follower's bias needs 60 to 80 ns, so code 0 would read lowest and be kept.
     - high
     - ``sense`` is ``en`` and not ``done``, taken ahead of the synchroniser, and one idle clock (LEAD) before the priming strobe holds code 0 250 to 300 ns after ``en``. ``done`` comes 1.84 us after ``en``. The chain is switched off after ``done`` (own row ``sense_off_ua``, planted fault ``det_bias_on``).
     - ``cal`` at every corner in the final CI run: the code is 0 LSB off at tt, ss_hot and ss_cold and 1 LSB at ff_cold and ss_lowrc_hot, as before the change, and ``cal_time`` is 1.84 us against 2 us. The logic bench checks ``sense`` in every mode change (201 cases). ``sense_off_ua`` is 0.007 to 0.58 uA against 5 uA.
     - N47, N48
   * - P4
     - The conversion that the plan asked for leaves the fifth corner at a third of its -30 dBm row; about 35 times the difference is needed there, near 15 dB of RF gain ahead of a square-law detector, which then limits at -10 dBm.
     - medium
     - Not mended. Five stages ahead of the detector were sized at ss_lowrc_hot with -30 dBm and checked at -10 dBm in a scratch harness. The best (a common-source stage and two limiters) reached about 4 times the difference at ss_lowrc_hot and would have taken the met -10 dBm row at ff_cold under 4.05 mV.
     - ``cal_weak_margin`` (0.05 to 1.20 mV against 4.05 mV, pending) and ``cal_strong_margin`` (6.84 and 17.11 mV, met) in the final CI run.
     - N49, N50
   * - B8
     - A -30 dBm tone, allowed by the datasheet, left nine of ten ss_lowrc_hot mismatch samples 2 to 12 LSB off, one with 5.29 dB gain.
     - high
     - Tone specified from -20 dBm.
     - ``make cal-mismatch-lowrc`` (-30 dBm only), extracted core.
     - N51
