# Threshold extraction left every latch metastable at slow_cold

The model's threshold deck bisects all eight flash thresholds side by side, each comparator on its own signal. It ran at reltol 1e-3 to halve its time points, and at slow_cold every output latch stayed at 0.55 V, its metastable point, from the operating point to the end of the run, so the extraction stopped with an undecided comparator. At typical, slow_hot and fast_hot the same deck decided every strobe. The operating point leaves each NAND latch balanced, and at the looser tolerance the solver kept accepting the balanced solution through every strobe.

Fix: the deck runs at reltol 5e-4, where the same run decides every strobe at slow_cold. Each decision is also read from the output latch in the cycle after its strobe rather than at the strobe's falling edge, and the deck's own bisection captures it there, so a slow decision near its threshold is read once it has settled.
