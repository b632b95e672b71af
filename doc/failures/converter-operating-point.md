# Converter deck without an operating point

The whole-converter deck stopped before its first time step: the operating point failed with a singular matrix in the comparator ladder, gmin and source stepping failed, and the transient operating point that ngspice falls back on ran out of time steps.

Cause: with the logic's outputs undefined at the operating point, every switch of both banks and the flash sits half on, and the floating top plates, summing nodes and comparator gates leave no well-posed DC solution.

Fix: the deck starts from zero with `uic` and ramps every supply, reference, bias current and input source from 0 V over 2 us, as the part powers up. The logic leaves reset at 3.1 us, refreshes the CMFB in idle, and start rises at 12 us, after the bias has settled (the startup bench gives at most 8.45 us at slow_hot).

With reset released at 2.6 us and start at 8 us, the two-conversion supply deck stopped at the second strobe (28.27 us) with only "tran simulation(s) aborted", with the register-transfer and the gate-level logic alike and with either linear solver. The same deck with start at 8.5 us, and every converter chunk with start at 12 us, ran through. The log, read whole, said "Timestep too small ... timestep = 2.5e-19: cause unrecorded", a few nanoseconds after a comparator strobe. The same stop later hit a converter chunk at the final strobe of its second conversion. The comparator outputs entered the logic through bridges with a 1 ps delay, which put a digital breakpoint next to the analog threshold crossing. With 1 ns bridge delays the failing deck ran through. The deck keeps the 12 us start as well.
