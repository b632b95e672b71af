# Converter deck without an operating point

The whole-converter deck stopped before its first time step: the operating point failed with a singular matrix in the comparator ladder, gmin and source stepping failed, and the transient operating point that ngspice falls back on ran out of time steps.

Cause: with the logic's outputs undefined at the operating point, every switch of both banks and the flash sits half on, and the floating top plates, summing nodes and comparator gates leave no well-posed DC solution.

Fix: the deck starts from zero with `uic` and ramps every supply, reference, bias current and input source from 0 V over 2 us, as the part powers up. The logic leaves reset at 2.6 us, refreshes the CMFB in idle, and start rises at 8 us, after the bias has settled (the startup bench gives at most 8.45 us at slow_hot).
