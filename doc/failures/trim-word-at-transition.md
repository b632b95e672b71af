# Trim word from the +0.1 V transition against the DC inputs

With the DC inputs moved off their code centres, the converter bench read an INL of 0.974 LSB on the rounded codes and 0.683 LSB on the unrounded values at typical with trim word +9, and 1.121 and 1.026 LSB in mismatch samples 1 and 2 (words +9 and +7), over the 1 LSB row (sign-off run, extracted core). The residue bench fits a first-step gain of 3.985 at typical, which asks for word +4.

## Cause

The converter bench runs its conversions two to a process, and each process starts from a DC operating point. The first conversion of each process reads about half an LSB above the second at typical. The tester inputs were run as the pairs (25, 40), (55, 70), (130, 145) and (160, 175) mV, so the first and third inputs of each side carried that offset. It tilts the slope fitted inside each side, and the fit carries the tilt 105 mV across to the other side, which moves the fitted step by 1.4 times the offset. At 0.5 LSB that is 0.70 LSB of step, and one trim word changes the step by 0.155 LSB, so the procedure landed about 4.5 words high.

The offset was found by fitting the unrounded error at word 0 of all 16 recorded conversions of each run (8 tester, 8 DC) to an offset, a slope, the first-step residue, the second-step residue and a term for the first conversion of a process. The first-step residue of each conversion comes from its own later step codes.

| Run | First conversion | First-step word from the fit | Residue bench word | Second-step word | Fit residual (rms) |
|---|---|---|---|---|---|
| typical | +0.50 LSB | +3.6 | +3.8 | +5.1 | 0.05 LSB |
| typical sample 1 | +0.51 LSB | +4.6 | +4.5 | +7.5 | 0.11 LSB |
| typical sample 2 | +0.48 LSB | +2.5 | +4.3 | +2.3 | 0.10 LSB |
| typical sample 3 | +0.47 LSB | +4.0 | +3.4 | +6.8 | 0.11 LSB |
| slow_cold | -0.36 LSB | +2.7 | +3.1 | +3.9 | 0.03 LSB |
| slow_hot | +0.36 LSB | +5.2 | +5.4 | +2.9 | 0.03 LSB |
| fast_hot | +0.36 LSB | +6.5 | +6.9 | +6.5 | 0.04 LSB |

The words follow from the sign-off run's recorded raw words (converter bench) and from its residue bench gains (1024 (4/G - 1)), both on the extracted core. The first-step gain that the conversions show agrees with the residue bench within two words, and the term of the second step, which bank B amplifies, lies within three words of it. The step-1 residues that the converter deck measures show the same offset directly. At typical the first conversions of the tester pairs end step 1 between 3.56 and 4.15 mV above 3.985 (v - 0.2 d1), and the second ones between 0.18 and 0.81 mV above it, a difference of about 3.4 mV at the output or 0.54 LSB at the input.

At slow_cold the offset is negative, so that run picked -1 where its gain asks for +3. The DC inputs had the same fault in another form. Every first conversion there has a positive first-step residue (+0.35 or +0.2 V) and every second one a negative residue, so the offset looked like a first-step gain error and the DC values seemed to fit best near word -3.

Short runs of the converter deck (typical, extracted core of the sign-off run, 0.3125 V input, trim word 0) locate the offset in the operating point.

| Start of the conversion | Value | Step-1 residue | CPU |
|---|---|---|---|
| first after the operating point | 712.750 | -0.34440 V | 265 s with the next row |
| second, after a whole conversion | 712.375 | -0.34757 V | |
| after 100 more cycles of reset | 712.750 | -0.34455 V | 230 s |
| after 100 more idle cycles | 712.750 | -0.34448 V | 316 s |
| after 16 cycles of a conversion, then reset | 712.375 | -0.34684 V | 176 s |
| after 40 cycles of a conversion, then reset | 712.375 | -0.34721 V | 210 s |

The logic's outputs reach the switch buffers only 2 ns into the run, so the operating point was found with every switch enable at 0 V and every switch open. The OTA outputs then sit at 1.2 V and the summing nodes at 0.858 V, a level that only leakage and the deck's 1 Tohm shunts set. When the reset values arrive, the outputs fall from 1.2 V towards vcm while bank B's feedback capacitors join them to the floating summing nodes, which drop to -0.21 V, and vcmi falls from 0.292 to 0.10 V as the top plates close onto it. At the end of step 1 of the first conversion the summing nodes' common mode is still 0.233 V, the output common mode 0.681 V and vcmi 0.282 V, against 0.292, 0.602 and 0.292 V in the second conversion. The summing nodes have no switch to vcmi of their own. They share charge with a freshly cleared bank a few times in each conversion, so the wrong charge decays within one conversion, but in reset and in idle bank B holds them floating and keeps it.

The candidates that were checked and ruled out are these.

- A gain difference between the banks: the second-step term of the fit stays within three words of the first-step term, and the procedure's step weighs bank B at half the weight of bank A, so it moves the word by one at most.
- The DAC levels next to the transition: the residue bench gives +0.014 LSB for k = 0 and -0.026 LSB for k = 1, 0.25 word of step.
- OTA gain at the segment ends: the tester inputs keep the first-step residue within ±0.28 V, and the residue bench fits its whole ±0.4 V range with an error of 0.009 mV.
- Comparator offsets: every tester conversion has the expected first step code, and an offset in a later decision changes the step codes but not the value.
- The weights of the combiner and the procedure: the logic's codes match the combiner's arithmetic in all 112 recorded conversions, and the fit with the ideal weights leaves 0.03 to 0.11 LSB rms.

## Fix

The converter deck now finds its operating point with the switch enables at the values that the reset gives them, except that bank B is cleared (top and reset switches closed, feedback switch open), which puts the summing nodes and bank B's top plates at vcmi as a conversion does. The outputs start at 0.602 V, the summing nodes at 0.292 V and vcmi at 0.292 V, and the two conversions of 0.3125 V then end step 1 at -0.34762 and -0.34757 V, 0.009 LSB apart at the input (values 712.250 and 712.375, one sixth-step code apart; 301 s of CPU for both). The runs with a drifted CMFB control node keep the old operating point, with every switch open. With the enables at the plain reset values the summing nodes settle at 0.537 V in the operating point and the first conversion reads 712.125 (-0.34906 V), 0.24 LSB low.

The tester inputs also run as the pairs (25, 40), (70, 55), (130, 145) and (175, 160) mV, so the first conversion of each process falls on an outer input of its side. A common offset of those four conversions then moves neither the fitted slope nor the step. The procedure is unchanged, and a tester that converts each input 16 times in a row never sees the effect.

Taking the fitted offset off the first conversions of the records gives the words below, and the recorded DC raw words at those words give the INL beside them. The raw words do not depend on the trim word, so these are the figures that a DC run at that word would print if its first conversions kept their offset.

| Run | Word before | INL before (rounded, unrounded) | Word | INL (rounded, unrounded) | Unrounded without the offset |
|---|---|---|---|---|---|
| typical | +9 | 0.974, 0.683 LSB | +4 | 0.281, 0.419 LSB | 0.100 LSB |
| typical sample 1 | +9 | 1.121, 0.711 LSB | +5 | 0.281, 0.516 LSB | 0.246 LSB |
| typical sample 2 | +7 | 1.026, 0.552 LSB | +3 | 0.281, 0.406 LSB | 0.158 LSB |
| typical sample 3 | +8 | 0.908, 0.650 LSB | +4 | 0.281, 0.453 LSB | 0.205 LSB |
| slow_cold | -1 | 0.455, 0.421 LSB | +3 | 0.455, 0.219 LSB | 0.035 LSB |
| slow_hot | +8 | 0.936, 0.366 LSB | +5 | 0.412, 0.222 LSB | 0.026 LSB |
| fast_hot | +9 | 0.936, 0.391 LSB | +6 | 0.412, 0.244 LSB | 0.069 LSB |

The eight tester conversions in the new order, run with the converter deck before its operating point was changed (typical, sign-off run's extracted core), give word +4 with a step of 0.015 LSB (1,164 s of CPU). Their first conversions again end step 1 3.6 to 4.2 mV above 3.985 (v - 0.2 d1) and the second ones 0.2 to 0.8 mV above it.

The eight DC inputs, run with the changed deck at word +4 (typical, sign-off run's extracted core, 1,030 s of CPU), give an INL of 0.505 LSB on the rounded codes and 0.089 LSB on the unrounded values, an offset of 0.13 LSB and a gain error of 0.080 %. Word +4 also gives the smallest unrounded INL of the words from +1 to +7 on these raw words (0.224 at +1, 0.244 at +7). The tester conversions have not been run with the changed deck.

In the sign-off run with both fixes, and with the refresh capacitors equal to the sense capacitors, the procedure picked +4 at typical and in the three mismatch samples, +3 at slow_cold, +6 at slow_hot and +7 at fast_hot. inl_lsb was 0.395 LSB at typical, 0.281 to 0.508 LSB in the samples and at most 0.505 LSB at the corners (converter bench, extracted core).

## Open

In reset and in idle the summing nodes and bank B's top plates float, so after a long reset or idle leakage can move them as it moved them in the operating point above, and the first conversion would carry the error. A reset that clears bank B, as the deck's operating point now does, would define them in reset; idle would still need its own answer. Neither has been simulated over a long reset or idle.
