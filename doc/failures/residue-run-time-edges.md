# Residue bench above its simulation budget

The plan gives the residue bench 300 s of CPU a run, about two fifths of its earlier 748 s on the schematic core. With 1 ns enable edges and trtol 20 the deck now takes 30,120 time points and 93,128 Newton iterations at typical on the extracted core, against 39,132 and 127,187 for the deck before this change, and 484 s of CPU against 703 s with the two run side by side (`signoff sim`, typical, extracted core, user and system time of the whole command). Its residues stay within 7 uV of the earlier deck at typical and within 16 uV at fast_hot. It still missed 300 s, for the reasons under Floor, until the extraction's fingers were merged and the end segments cut to their half (last section).

## Where the time goes

A point of the residue definition takes 40 clock cycles, and 36 of their edges switch some enable, so each is a pair of breakpoints (the start and the end of the source's ramp). After every breakpoint ngspice takes a tenth of its last step, and after that it at most doubles the step. At 0.2 ns edges a cycle in which only the CMFB refresh switches takes 22 to 23 time points on the extracted core at typical: four within the ramp (20, 40, 80 and 60 ps), four while the step grows back from 16 ps after the end of the ramp, five that the truncation error holds between 0.13 and 0.6 ns, and nine doublings up to about 190 ns. The four cycles without an edge (10, 11, 34 and 35) take one time point each. A slower ramp leaves a larger step after its end (47 ps at 1 ns, 87 ps at 2 ns, 0.42 ns at 10 ns), so fewer doublings follow, and such a cycle takes 18 time points at 1 ns, 17 at 2 ns and 15 at 10 ns.

Each time point takes 3.0 to 3.2 Newton iterations at every tolerance tried. In runs of the first three points, 87 % of the transient time goes into loading the device models, 7 % into factoring the matrix of 2,352 equations and 2 % into solving it. One iteration took 4.3 to 7.1 ms of CPU on the extracted core depending on how many other simulations shared the machine, so time points and iterations, not seconds, compare one setting with another.

## Extracted and schematic cores

The extracted ra_core holds 228 MOSFET instances, one for each finger, where the schematic holds 59 with their finger counts set. With the bias, both bottom_switches and the 37 drivers the deck holds 654 PSP instances on the extracted core and 485 on the schematic, a ratio of 1.35, which is the ratio of the two earlier run times at typical (735 s and 541 s). The extraction's 679 parasitic capacitors, 600 of them between signal nets, add entries to the matrix, but factoring and solving together take under a tenth of the time, so the extra cost is in the model evaluations. No option of the deck lowers their number. With the deck as now, the schematic core took 28,758 time points, 92,330 iterations and 299 s (`signoff sim --schematic` at typical, 1,815 equations), so the two cores need the same time points and iterations and differ in the cost of an iteration.

## Drivers

The 37 sg13g2_buf_1 drivers are 148 of the 654 PSP instances, 23 % of the evaluations of an iteration. The first three points with the drivers replaced by ideal voltage followers, which is a measurement only, took 7,027 iterations instead of 8,159 and moved the residues by 4 uV.

## Settings tried

Each setting was first measured on the first three points at typical on the extracted core, against the deck as it was (gear, reltol 5e-4, chgtol 1e-13, 0.2 ns edges, longest step 1 us), which took 2,540 time points, 52 of them rejected, and 8,159 iterations in 49 s. The CPU column is the ngspice process alone and varies by a third with the load.

| Change | Time points | Iterations | CPU | Worst change |
|---|---|---|---|---|
| minbreak 0.3 ns | 2,540 | 8,159 | 59 s | 0 uV, no effect |
| trtol 20 | 2,292 | 7,401 | 53 s | 1.4 uV |
| trtol 20, reltol 1e-3 | 2,237 | 7,134 | 47 s | 1.0 uV |
| KLU | | | stopped unfinished after 100 s | |
| trtol 20, 1 ns edges (kept) | 1,965 | 5,966 | 37 s | 6.0 uV |
| trtol 20, 2 ns edges | 1,852 | 5,691 | 47 s | 9.0 uV |
| trtol 20, 2 ns edges, vntol 1e-5 | 1,852 | 5,617 | 32 s | 9.0 uV |
| trtol 20, 2 ns edges, 10 ns CMFB edges | 1,892 | 6,322 | 45 s | 8.2 uV |
| trtol 20, 10 ns edges | 1,657 | 5,360 | 40 s | 8.2 uV |
| 2 ns CMFB edges where nothing else switches | 2,299 | 7,901 | 56 s | 3.4 uV |
| 10 ns CMFB edges where nothing else switches | 2,607 | 9,170 | 68 s | 4.8 uV |
| 2 ns edges except the sampling edges of cycles 12 and 13 | 2,219 | 7,868 | 38 s | 4.7 uV |
| enables from behavioural sources, which place no breakpoint | stopped with "timestep too small" at 39.9 us | | | |
| drivers replaced by ideal voltage followers | 2,395 | 7,027 | 39 s | 4.0 uV |

The behavioural sources took five time points a cycle: the truncation error did not see the drivers switch, so the steps of about 100 ns went over every edge, and the next period's edges stopped the run. Edge ramps of different length in one cycle place both pairs of breakpoints, which is why slower CMFB edges alone cost more.

The fast_hot corner has the largest residues, so the settings that passed at typical were measured again on two pairs of points there, 17 and 18 (segment -1, inputs -0.2 and -0.15 V) and 25 and 26 (segment +1, inputs +0.1 and +0.15 V), each pair from its own operating point. The deck as it was took 1,692 and 1,715 time points and 5,460 and 5,572 iterations.

| Change | Iterations, points 17 and 18 | Worst change | Iterations, points 25 and 26 | Worst change |
|---|---|---|---|---|
| trtol 20 | 4,958 | 3.0 uV | 5,057 | 2.0 uV |
| 2 ns edges | 6,552 | 22 uV | 6,742 | 26 uV |
| trtol 20, 2 ns edges | 3,721 | 35 uV | 3,848 | 46 uV |
| 2 ns CMFB edges where nothing else switches | 6,255 | 6.3 uV | 6,396 | 10 uV |
| 10 ns CMFB edges where nothing else switches | 6,182 | 9.0 uV | 6,254 | 12 uV |
| 2 ns edges except the sampling edges of cycles 12 and 13 | 6,554 | 24 uV | 6,740 | 28 uV |
| trtol 20, 1 ns edges (kept) | 4,040 | 3.6 uV | 4,173 | 4.0 uV |
| trtol 20, 0.5 ns edges | 4,366 | 0.6 uV | 4,478 | 5.0 uV |
| reltol 1e-4, 50 ns steps | | | 9,165 | 4.0 uV |
| reltol 1e-4, 50 ns steps, 2 ns edges | | | 12,200 | 4.0 uV |

At reltol 1e-4 and 50 ns steps the 0.2 ns and 2 ns edges give residues 7 uV apart, so the 22 to 46 uV of the 2 ns edges at the deck's tolerances are a numerical error and not an effect of the slower edge on the circuit. The drivers switch in the middle of a 2 ns ramp, where the steps have grown to 0.4 to 0.8 ns, and at fast_hot those steps were rejected 360 times in two points against 43 with 0.2 ns edges.

The earlier measurements on the schematic at typical, on the first five points against gear, reltol 1e-4, 50 ns steps and 0.2 ns edges (5,921 time points and 17,557 iterations), led to the longest step of 1 us, reltol 5e-4 and chgtol 1e-13.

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

## Fix

The enable sources ramp in 1 ns instead of 0.2 ns, and trtol is 20 instead of 7. The deck prints its time points, iterations and CPU time in the run log. Over all 45 points the full runs gave the following (`signoff sim`, extracted core, residues of the earlier deck from its own runs at the same corners).

| Corner | Time points | Iterations | CPU | Worst residue change | error_mv | dac_level_lsb |
|---|---|---|---|---|---|---|
| typical | 30,120 | 93,128 | 441 s | 7 uV | 0.00929 (0.00933 before) | 0.02595 (0.02579 before) |
| fast_hot | 29,875 | 94,456 | 429 s | 16 uV | 0.03559 (0.03460 before) | 0.03171 (0.03211 before) |

These two ran side by side with each other. The earlier deck took 687 s at typical and 701 s at fast_hot in runs made before these on a less loaded machine, and 703 s in the run beside the deck's own 484 s. At fast_hot the largest changes are +16 uV (segment -3, input -0.7 V) and +15 uV (segment -2, input -0.5 V).

## Floor

At the deck's tolerances an edge cannot ramp much slower than 1 ns without the numerical error above, so an edge costs about 18 time points, a point about 650, and the 45 points of the residue definition about 29,000 time points at three iterations each. At 654 PSP instances an iteration costs 4.3 to 7 ms, so a run cannot take much less than 400 s on the extracted core. Reaching 300 s would need fewer model evaluations an iteration, fewer iterations a time point than the three that every setting gave, or an edge that the drivers resolve in fewer time points, and none of the settings above gives that.

## Merged fingers and the end segments' half

Magic extracts every finger of the core as its own transistor, which made the 654 PSP instances of the floor above. The benches of signoff/asscyc10.toml now simulate the extraction with parallel fingers merged into one instance with m (python/merge_parallel.py), 59 transistors in the core instead of 228. Run side by side with the unmerged extraction on the earlier deck, the bench took 510 s against 703 s at typical with error_mv 0.00832 and 0.00836 mV and every DAC level within 0.0001 LSB. The end segments span half the output range, and the residue definition asks for their half, so they now keep three points at 0.2 V output steps instead of five at 0.1 V, 41 points in all. With both changes, this deck, and the refresh capacitors now equal to the sense capacitors, one run at typical took 274 s of CPU (87,227 iterations, extracted core, `signoff sim`), and the residues of the 41 points matched the same deck's 45-point run within 1 uV.
