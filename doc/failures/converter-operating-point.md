# Converter deck without an operating point

The whole-converter deck first stopped before its first time step: the operating point failed with a singular matrix in the comparator ladder, gmin and source stepping failed, and the transient operating point that ngspice falls back on ran out of time steps.

Cause: with every switch of both banks and the flash open or half on, the floating top plates, bottom plates, summing nodes and comparator gates leave no well-posed DC solution.

First fix: the deck started from zero with `uic` and ramped every supply, reference, bias current and input source from 0 V over 2 us. That ran at typical and at the slow corners, but at fast_hot every chunk crawled through the first microseconds after the ramp with time steps near 1 ns, and one stopped with "timestep too small" at 4.41 us, before its first conversion.

Fix: every node now has a 1 Tohm shunt (`rshunt=1e12`), a DC path that a 50 fF floating gate would need 50 ms to feel. With it the operating point converges through dynamic gmin stepping at typical and fast_hot, so the deck starts from an operating point with reset asserted and the sources at their values. The logic leaves reset at 1.1 us and refreshes the CMFB in idle, and start rises at 8 us. The startup bench, not this deck, shows the start from zero supply.

A second stop came from the comparator outputs, which entered the logic through bridges with a 1 ps delay: a two-conversion deck stopped a few nanoseconds after its second strobe with "timestep too small ... cause unrecorded". With 1 ns bridge delays it ran through.
