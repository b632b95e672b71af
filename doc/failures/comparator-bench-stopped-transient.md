# Comparator bench transients stopped at a strobe

At slow_cold and in one mismatch sample at typical a transient of the threshold search stopped with "timestep too small" at node vrefp, on the falling strobe of the second slot. A failed measure then kept -1, which the search read as a low decision.

A stopped transient now runs again on a 20 ns step at reltol 5e-4, then with trapezoidal integration, and a level or supply that was not measured voids the run. With the bias block's vcmc and references through the stated bench impedance, slow_cold gave 3.75 mV, and the sample that stopped at 8.5 us on the falling strobe in the seventh step finished on the finer step and gave 5.75 mV (comparator bench, schematic).
