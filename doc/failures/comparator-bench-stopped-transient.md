# Comparator bench transients stopped at a strobe

At slow_cold and in one mismatch sample at typical a transient of the threshold search stopped with "timestep too small" at node vrefp, on a strobe edge. A failed measure then kept -1, which the search read as a low decision.

A level or supply that was not measured now voids the run, and a stopped transient runs again on a 20 ns step at reltol 5e-4, then with trapezoidal integration. With the bias block's vcmc and references through the stated bench impedance, slow_cold finished without a stop and gave 3.75 mV (comparator bench, schematic). Mismatch sample 1 at typical stopped at 8.5 us on the falling strobe in the seventh step of the search and finished on the finer step, 5.75 mV, in a run of the same deck outside `signoff sim`. The crossed corner ss at -40 C and 1.32 V stopped at 5.0 us on a rising strobe (node refp_board) and finished with trapezoidal integration, 1.75 mV. `signoff sim` voids a run whose log holds an aborted transient, so neither of those two runs yields a signed figure, and the stop itself is not removed yet.
