# Comparator bench transients stopped at a strobe

At slow_cold and in one mismatch sample at typical a transient of the threshold search stopped with "timestep too small" at node vrefp, on a strobe edge. A failed measure then kept -1, which the search read as a low decision.

A level or supply that was not measured now voids the run. For a while a stopped transient ran again on a 20 ns step at reltol 5e-4, then with trapezoidal integration. With the bias block's vcmc and references through the stated bench impedance, slow_cold finished without a stop and gave 3.75 mV (comparator bench, schematic). Mismatch sample 1 at typical stopped at 8.5 us on the falling strobe in the seventh step of the search and finished on the finer step, 5.75 mV, in a run of the same deck outside `signoff sim`. The crossed corner ss at -40 C and 1.32 V stopped at 5.0 us on a rising strobe (node refp_board) and finished with trapezoidal integration, 1.75 mV. `signoff sim` voids a run whose log holds an aborted transient, so neither of those two runs yielded a signed figure.

## What the stop is

The transient of that seventh step stops at 8.5013 us every time it is run alone, 0.3 ns into the 1 ns fall of the strobe and tap registers, and Newton's method fails at every step down to 1e-19 s. The node that ngspice names is not the cause: the same kind of stop named vrefp, vbpc, refp_board and vcmc, and it stayed at 8.5013 us with 1 pF in place of the 100 fF reference pin capacitance. At the last accepted point of a similar stop the inner nodes of series stacks in the comparators' output latches, loaded only by junctions and overlaps of about 1 fF, sat 0.1 V beyond the rails, and 2 fF on those nodes let that transient run through. Those stacks are a suspect, and the cause is not proven.

## Fix

The reruns inside the deck are removed, because `signoff sim` voids a run with an aborted transient in its log whatever the deck does next. The search now takes five steps over 16 mV either side of each ideal threshold, which leaves 1 mV bins with edges on whole millivolts, so a threshold 15 mV or more off ends in an outer bin and voids the run. Its transients fall at other times than the seven-step search's, and typical, slow_cold, fast_hot and the three mismatch samples all ran through: 1.5, 3.5 and 2.5 mV and 3.5 to 6.5 mV in the samples (comparator bench, schematic, `signoff sim`). The stop itself is not removed, so a later change of the search or the circuit can meet it again.

The search was then cut to four steps over 120/7 mV either side, whose bins of 15/7 mV put the outer bins' inner edges at exactly 15 mV, so that a threshold 15 mV or more off still voids the run. In the second clean-clone run of this version it gave 3.2 mV at slow_cold and fast_hot and 5.4, 3.2 and 5.4 mV in the samples, without a stop.
