Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand and with small numerical models. Each finding that held is kept here with its failing case, its severity, the fix and the test or run that covers it. A second reading of the plan added C1 to C3, the first converter runs C4, and a review of the first converter that ran at every corner added R9 to R21.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 0.5 LSB last quantum, stage gain 3.987 and trim +3 round codes 128, 256 ... 896 to 0.5 LSB wide, and capacitor mismatch then takes the DNL past 0.6 LSB.
     - high
     - A fifth residue step and a sixth decision make the last quantum 1/8 LSB.
     - ``make rtl-tests``: the combiner bench sweeps a behavioural converter of gain 3.987 with trim +3 and holds every code width within 1 ± 0.2 LSB; the same sweep with trim 0 must miss that bar. tests/test_model.py gives the same code widths from the real-number model at stage gain 3.987, and the model_dnl and model_dnl_mismatch rows judge the model with parameters extracted at every corner and in eight mismatch samples.
   * - R2
     - Eight rounded tester codes move by 0.03 to 0.13 LSB per trim step, so a jump fit on them picks any word from -1 to +8.
     - high
     - The trim procedure reconstructs the raw step codes for every word, averages 16 conversions a tester input and fits one slope with a step at the transition.
     - ``tests/test_trim.py``: synthetic raw codes of known stage gain, with and without noise and comparator offset, land within one step; a rounded-code fit is shown unable to tell three words apart. The converter bench runs the procedure on transistor conversions, and the model bench on 16 noisy model conversions of each tester input before the model rows are judged at the word it returns.
   * - R3
     - A four-input StrongARM at the ±0.5 V taps works with one device pair off at slow_cold, so its threshold follows the OTA output common mode at twice its error.
     - high
     - Capacitively coupled comparators sample the signal against their own common mode and then move to their tap pair.
     - The comparator bench finds all eight thresholds with the signal common mode 20 mV off vcm, at slow_cold and fast_hot and in mismatch samples, and prints comparator.thr_err_mv.
   * - R4
     - Every residue carries 5.3 times the OTA offset, and with a 17 mV comparator offset a 6 mV OTA offset takes the residue to the end of the OTA's swing.
     - medium
     - OTA offset is budgeted at 1.5 mV sigma and comparator offset at 5 mV sigma, together within ±0.45 V at 3 sigma.
     - residue.max_residue_v in the residue bench's mismatch samples; converter.residue_max_v; inl_typical_mismatch.
   * - R5
     - At 1.08 V and 105 C an output at 0.825 V leaves 0.255 V for a PMOS source and cascode that each need 0.13 V.
     - medium
     - The PMOS stack is sized for 0.2 V together at 105 C, and R4 bounds the over-range.
     - loop.gain_swing_db at every corner; residue_error at slow_hot.
   * - R6
     - In co-simulation the logic draws no current, so the supply figure leaves out 5 to 7 uA of flip-flops.
     - medium
     - The supply bench adds OpenSTA's power of the synthesized netlist with the activity of the same run, and the logic's registers are clock-gated between their updates.
     - supply.idd_ua, with its analog and logic parts printed; ``make gating-check`` holds every output of the gated logic equal to the ungated logic's.
   * - R7
     - A converter run of 16 conversions takes 16 to 26 minutes, so the sign-off run misses 30 minutes.
     - medium
     - No planted fault aims at a converter row, the converter bench starts first, its mismatch row has three samples and every block bench is one transient.
     - The CPU time of one typical converter run and the wall time of the whole CI run are recorded with each landing.
   * - R8
     - With two outputs a segment, one gain and nine offsets fit 18 points exactly and hide a 0.42 mV bow.
     - medium
     - The residue sweep has at least five inputs a segment.
     - residue_error; ``tests/test_residue_fit.py`` recovers a known bow and refuses a segment of fewer than five rows.
   * - C1
     - A reset during step 2 leaves bank B holding a residue that asks the OTA for 1.6 V. The summing nodes stay about 76 mV off, and nothing clears them before step 1 of the next conversion.
     - medium
     - Bank B is cleared early in every sample phase (top plates at vcmi, Cf reset, units at k = 0) and only then holds the OTA.
     - Built into the sequencer. The recovery bench converts with a reset during step 2 and holds that conversion to the second of two conversions of the same input from the usual start within 1 LSB (row reset_recovery, at typical).
   * - C2
     - With no refresh schedule for the CMFB, a long idle at 105 C lets leakage drift the output common mode towards a rail.
     - medium
     - The CMFB refresh runs every four cycles in idle and during conversions, from the sequencer, and a reset holds both refresh phases on, which ties the sense capacitors to their refreshed voltage.
     - Built into the sequencer. A reset stops the refresh, so the recovery bench starts two conversions from a long reset that left the CMFB capacitors drifted to either rail, with the reset released 0.1 us before start, and holds each code to the second of two conversions of the same input from the usual start within 1 LSB (row drift_recovery, at typical).
   * - C3
     - Eight inputs at the segment centres all leave the same first-step residue, so a trim error of 2 % reads as offset and the INL looks perfect.
     - medium
     - The eight DC inputs leave first-step residues that alternate in sign, at ±0.35 V and ±0.2 V.
     - tests/cases/converter/dc_inputs.txt, used by the converter bench.
   * - R9
     - The free-running CMFB refresh shares charge onto the outputs on a counter that is not tied to the conversion, so the output at the sampling edge moves by up to 8 mV with the refresh phase, about 20 trim steps.
     - high
     - The sequencer drives the refresh. A start from idle waits for the phase that puts cmfb_p1 in cycle 0, a conversion of 100 cycles keeps that phase, and cmfb_p2 is dropped in the four cycles before any top plates open.
     - ``make gates-check`` counts charge sharing within four cycles of a sampling edge and conversions that start off the cmfb_p1 phase. The residue bench drives the same schedule and reads at the converter's own sampling edge. The recovery bench starts one conversion on each of the four phases of the idle refresh (row refresh_phase). Since the idle refresh alternates every cycle, two of the four differ by one sixth decision at a numerical error of about 0.1 mV, and the row is listed (doc/failures/refresh-phase-start-edge.md).
   * - R10
     - Inputs on code centres and a fit of whole codes read an alternating ±0.49 LSB error as 0.000 LSB and a 1.45 LSB error at one input as 0.873 LSB.
     - high
     - The DC inputs sit 0.26 to 0.38 LSB off their code centres, and the converter bench prints the INL of the unrounded values at 1/8 LSB beside inl_lsb. The recovery rows compare unrounded values.
     - ``tests/test_linearity.py`` sees both errors at their size; converter.inl_fine_lsb at every corner.
   * - R11
     - Nine free segment offsets absorb any DAC level error and are never printed, so alternating ±3 mV levels read error_mv 0.0.
     - medium
     - The residue fit prints each segment's offset against the mean of the nine, divided by the fitted gain, in LSB at the input (residue.dac_level_lsb and one figure a segment).
     - ``tests/test_residue_fit.py`` reports alternating ±3 mV levels as -0.427 and +0.533 LSB (their mean is one third of a millivolt) and a pure OTA offset as zero. The model extracts the DAC levels of both banks from a forced-code run of its own, and the model DNL rows judge them.
   * - R12
     - Without noise the procedure returns word 2 where 3 is right at stage gain 3.987. Every conversion of a tester input repeats one quantization error of the sixth decision, up to 1/16 LSB, so the fitted step misses by up to two words over the range of stage gains.
     - medium
     - The tester applies each input as a staircase of 16 levels 1/64 LSB apart, which spreads the quantization error evenly over each input.
     - ``tests/test_trim.py``: word 3 at gain 3.987 without noise, 41 gains from 3.9 to 4.1 within 0.75 word, and 100 noise seeds at 0.3 LSB rms with their share within one word printed and the misses listed.
   * - R13
     - At slow_hot with 0.825 V on one output the PMOS cascode has 0.104 V against 0.133 V, and the sinks sit at an rppd drop that falls with bcs resistors, so the OTA gain at ±0.45 V output is 56 to 58 dB at the hot corners.
     - medium
     - The fold nodes were raised to about 0.2 V and the PMOS stack's voltage shared evenly, which saturates the sinks and NMOS cascodes at every hot corner. Weak-inversion PMOS devices need 0.13 V each whatever their width, so the stack stays about 10 mV short at 1.08 V and 105 C, and lv NMOS cascodes cap the gain near 59 dB there. Thick-oxide cascodes met 64 dB everywhere but leave the specification's device set.
     - loop.gain_swing_db at every corner and at the crossed corners, three attempts in doc/attempts/ota-headroom.md; the shortfall is listed in signoff/pending. residue_error holds at every corner.
   * - R14
     - An ideal 1 uA reference feeds iref from zero supply and the bench times only currents, so a dead bias cannot fail the row.
     - medium
     - The reference current rises with the supply and needs 50 mV of compliance, and the bench waits for every bias voltage, vcmi, vcmc and the output common mode, each of which must end inside its window.
     - The startup bench, which powers up the whole analog macro with the extracted core and the logic's reset state, releases the reset at 4 us and runs the idle refresh. A copy with the reference current at zero printed no figure (run once outside CI). The row first missed 20 us (36.45 us) because the sense capacitors held the bias of the moment of release and a refresh removed a fifth of the error. With a 0.8 uA common-mode string, refresh capacitors equal to the sense capacitors and an idle refresh every cycle it gives 10.45 to 14.45 us at every corner and at the crossed corners.
   * - R15
     - The loop bench's dc path follows v(vcmi), and an off top-plate switch closes a positive loop through it, so at ff, 105 C, 1.08 V vcmi settles at -0.53 V.
     - medium
     - The dc paths of the loop and noise benches take vcmi and vbn from an unloaded copy of the bias.
     - The loop bench at the crossed corner ff, 105 C, 1.08 V gives pm 87.6 deg and pm_cm 81.4 deg.
   * - R16
     - The comparator benches drive vcmc through 10 kOhm where the bias presents about 0.59 MOhm, and references are ideal sources through 10 to 100 Ohm.
     - medium
     - The comparator benches take vcmc from the bias block, and the references come through 10 Ohm and 10 nF on the board, then 100 Ohm and the wire estimate.
     - comparator.thr_err_mv at slow_cold and fast_hot and in three mismatch samples.
   * - R17
     - The command benches' parsers, the supply sign and recovery's worst-of have no tests, and a combiner that rounds half down passes the fast logic tests.
     - medium
     - Unit tests for each, and an Icarus bench that drives the combiner with random raw and trim words.
     - ``tests/test_benches.py``; ``tests/test_combiner.py`` compares 2,000 random words with the trim script's arithmetic and catches a planted round-half-down copy.
   * - R18
     - The logic current is averaged over reset, idle and two conversions and the analog current over the conversions, and the reference current is not reported.
     - low
     - Both currents are averaged over the second of two back-to-back conversions, whose comparators have resolved once, and the bench prints iref, vrefp and vrefn currents beside the supply figure.
     - supply.idd_ua with analog_ua, logic_ua, iref_ua, vrefp_ua and vrefn_ua.
   * - R19
     - A failed measure leaves -1, which counts as a low decision, and at slow_cold and in one sample a transient stopped at a strobe, so no threshold was measured there.
     - medium
     - A failed measure voids the run, and a stopped transient runs again inside the deck on a finer step.
     - comparator.thr_err_mv at slow_cold (3.75 mV) and in samples 2 and 3. Sample 1 still stops once and is listed.
   * - R20
     - The sign-off run takes 92 minutes, and one typical converter run costs 3,829 s of CPU with 21 of 118 rising clock edges stepped over.
     - high
     - The converter deck's clock is a PWL that rises in 2 ns and falls over the rest of the cycle, so every rising edge is resolved and the falling edge sets no breakpoint. It integrates with the trapezoidal method, starts three edges after the reset, and the residue deck reads at the converter's own edge with its largest step raised.
     - doc/simulation_budget.rst and the wall time of each sign-off run. Magic extracts every finger as its own transistor, 228 in the core against 43 in its schematic, so the benches of signoff/asscyc10.toml simulate the extraction with parallel fingers merged into one instance with m (python/merge_parallel.py, 59 instances), which took the residue bench from 703 to 510 s at typical with equal figures. With the model, the logic bench and the flow added, the sign-off run took 70 minutes, and the converter deck at reltol 2e-3, one machine-wide slot for each ngspice process of a command bench and the extraction in two transients brought the clean-clone CI run to 56 min 23 s (doc/failures/ci-wall-time-model.md).
   * - R21
     - A bottom-plate wire that couples 1 fF into a top plate moves a DAC level by 0.67 % of a unit, and the schematic carries no plate parasitics.
     - medium
     - The drawn core runs every bottom-plate wire on metal3 under a grounded metal4 shield, and the summing-node trunks between grounded guards.
     - The C-only extraction gives at most 0.058 fF from another side's bottom-plate wire into a top plate; residue.dac_level_lsb on the extracted core.

   * - C4
     - The summing nodes float in reset and in idle, held only by the charge that the operating point or power-up leaves. A converter run that found its operating point with every switch open read the first conversion of each process 0.47 to 0.51 LSB high, and the tester pairs put that offset on the fitted step, which moved the trim word by about +5.
     - medium
     - The converter deck finds its operating point with the reset's switch settings and bank B cleared, the state a conversion leaves, and each process's first conversion falls on an outer tester input of its side, where a common offset leaves the step alone. The first conversion after power-up, where the startup bench leaves the summing nodes near -0.07 V, is not simulated and is to be discarded.
     - ``tests/test_benches.py`` (the pairing gives a zero step for a common first-conversion offset, the old pairing 1.4 times it) and ``tests/test_converter_deck.py`` (the deck's reset settings match the logic's reset). The sign-off run gives inl_typical_mismatch 0.28 to 0.51 LSB at trim +4 in every sample.

The plan's 64 dB is the OTA's DC gain, and its loop gain is 49.6 dB. The loop and noise benches need bench-only DC paths for the floating summing and CMFB nodes.
