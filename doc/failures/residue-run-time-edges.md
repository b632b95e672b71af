# Residue bench still above a third of its run time

The residue deck was to run in a third of the CPU time of its earlier form, 748 s at typical (residue deck, schematic, `signoff sim`, before the refresh schedule changed). With the sequencer's refresh schedule and the settings below it takes 541 s, 0.72 of that run, while other simulations shared the machine. The residues stay within 4 uV of the same deck at gear, reltol 1e-4 and 50 ns steps.

Cause: the time points sit at the switch edges, not in the quiet stretches. A 40-cycle point has 36 clock edges at which some enable changes, and each is a breakpoint. After a breakpoint ngspice starts with a tenth of the 0.2 ns ramp, starts again after the ramp's end with a tenth of the step before it, and then at most doubles the step, so an edge costs 17 to 20 time points even where the circuit is quiet. The Newton iterations stay near three a time point at any reltol from 1e-4 to 1e-2. A point therefore cannot take much less than 650 time points and 2,000 iterations, against about 1,220 time points and 3,640 iterations at 50 ns steps.

Each setting was measured on the first five points (typical, schematic) against gear, reltol 1e-4, 50 ns steps and 0.2 ns edges, which took 5,921 time points and 17,557 iterations. The worst change of a residue is given beside each.

| Change | Time points | Iterations | Worst change |
|---|---|---|---|
| longest step 1 us | 4,907 | 15,524 | 2 uV |
| and reltol 5e-4 (kept) | 3,899 | 12,514 | 2 uV |
| and reltol 1e-3 | 3,701 | 11,825 | 2 uV |
| reltol 1e-3, chgtol 1e-12 | 3,413 | 11,117 | 2 uV |
| reltol 1e-2 | 3,409 | 10,484 | 10 uV |
| reltol 1e-3, abstol 1e-10 | 3,701 | 11,418 | 9 uV |
| trap, reltol 1e-3 | 3,551 | 13,347 | 1 uV |
| reltol 1e-3, KLU | 4,070 | 28,650 | 100 uV |
| reltol 1e-3, 1 ns edges | 3,246 | 10,286 | 10 uV |
| reltol 1e-3, 1 ns edges, trtol 20 | 3,106 | 9,936 | 6 uV |
| reltol 1e-3, 1 ns edges, trtol 20, chgtol 1e-12 | stopped with "timestep too small" at 68.5 us | | |
| reltol 1e-4, 2 ns or 10 ns edges | 4,715 and 4,687 | 18,271 and 19,869 | 26 and 3 uV |

Fix so far: the deck allows steps up to 1 us and solves at reltol 5e-4, and the second refresh phase and the input staircase add no breakpoints of their own. Over all 45 points this gives 36,231 time points and 116,868 iterations against 54,991 and 163,994 at 50 ns steps and reltol 1e-4, and 431 s of ngspice CPU time against 658 s (full runs at typical, schematic; CPU times on a shared machine vary by a fifth from run to run). Reltol 1e-3 saves another 6 % but is where the converter deck stopped with "timestep too small", so it is not used. Slower edges and looser tolerances saved little and moved the residues by up to 26 uV.
