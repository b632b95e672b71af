Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand and with small numerical models. Each finding that held is kept here with its failing case, its severity, the fix and the test or run that covers it. A second reading of the plan added C1 to C3, and a review of the first converter that ran at every corner added R9 to R21.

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
     - ``make rtl-tests``: the combiner bench sweeps a behavioural converter of gain 3.987 with trim +3 and holds every code width within 1 ± 0.2 LSB; the same sweep with trim 0 must miss that bar. The model DNL rows are not built yet.
   * - R2
     - Eight rounded tester codes move by 0.03 to 0.13 LSB per trim step, so a jump fit on them picks any word from -1 to +8.
     - high
     - The trim procedure reconstructs the raw step codes for every word, averages 16 conversions a tester input and fits one slope with a step at the transition.
     - ``tests/test_trim.py``: synthetic raw codes of known stage gain, with and without noise and comparator offset, land within one step; a rounded-code fit is shown unable to tell three words apart. The converter bench runs the procedure on transistor conversions.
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
     - The supply bench adds OpenSTA's power of the synthesized netlist with the activity of the same run.
     - supply.idd_ua, with its analog and logic parts printed.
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
     - The CMFB refresh runs continuously, in idle and during conversions, with a period of four clock cycles.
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
     - ``make gates-check`` counts charge sharing within four cycles of a sampling edge and conversions that start off the cmfb_p1 phase. The residue bench drives the same schedule and reads at the converter's own sampling edge. The recovery bench starts one conversion on each of the four phases of the idle refresh (row refresh_phase).
   * - R10
     - Inputs on code centres and a fit of whole codes read an alternating ±0.49 LSB error as 0.000 LSB and a 1.45 LSB error at one input as 0.873 LSB.
     - high
     - The DC inputs sit 0.26 to 0.38 LSB off their code centres, and the converter bench prints the INL of the unrounded values at 1/8 LSB beside inl_lsb. The recovery rows compare unrounded values.
     - ``tests/test_linearity.py`` sees both errors at their size; converter.inl_fine_lsb at every corner.
   * - R12
     - Without noise the procedure returns word 2 where 3 is right at stage gain 3.987. Every conversion of a tester input repeats one quantization error of the sixth decision, up to 1/16 LSB, so the fitted step misses by up to two words over the range of stage gains.
     - medium
     - The tester applies each input as a staircase of 16 levels 1/64 LSB apart, which spreads the quantization error evenly over each input.
     - ``tests/test_trim.py``: word 3 at gain 3.987 without noise, 41 gains from 3.9 to 4.1 within 0.75 word, and 100 noise seeds at 0.3 LSB rms with their share within one word printed and the misses listed.
   * - R17
     - The command benches' parsers, the supply sign and recovery's worst-of have no tests, and a combiner that rounds half down passes the fast logic tests.
     - medium
     - Unit tests for each, and an Icarus bench that drives the combiner with random raw and trim words.
     - ``tests/test_benches.py``; ``tests/test_combiner.py`` compares 2,000 random words with the trim script's arithmetic and catches a planted round-half-down copy.

The plan's 64 dB is the OTA's DC gain, and its loop gain is 49.6 dB. The loop and noise benches need bench-only DC paths for the floating summing and CMFB nodes.
