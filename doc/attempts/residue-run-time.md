# Residue bench run time

The budget is 300 s of CPU for one residue run at typical on the extracted core, and the residues must stay within 20 uV of the deck before these attempts (gear, reltol 5e-4, chgtol 1e-13, trtol 7, 0.2 ns enable edges, longest step 1 us). That deck took 687 s at typical and 701 s at fast_hot (`signoff sim`, extracted core, user and system time of the whole command), and 703 s at typical in the run beside the third attempt, with 39,132 time points and 127,187 iterations. Every attempt keeps the 45 points, the refresh schedule, every device, driver and load, and the operating point without transient fallback. The settings behind each attempt, and the ones that did not qualify, are in the failure note Residue bench above its simulation budget.

## Attempt 1: trtol 20

Only the truncation-error tolerance changed. On the first three points at typical the run took 2,292 time points and 7,401 iterations against 2,540 and 8,159, 9 % fewer, and the residues moved by 1.4 uV. On points 17, 18, 25 and 26 at fast_hot they moved by at most 3 uV with 9 % fewer iterations. At that rate a full run would take about 620 s, so no full run was made.

## Attempt 2: trtol 20 and 2 ns edges

| Corner | Time points | Iterations | CPU | Worst residue change |
|---|---|---|---|---|
| typical | 28,402 | 89,329 | 603 s | 9 uV |
| fast_hot | 28,449 | 87,886 | 579 s | 47 uV |

Both runs shared a loaded machine, so their CPU is higher than the iterations suggest. At fast_hot the residues of segment -1 at -0.15 V and segment +1 at +0.15 V moved by -36 and +47 uV. With reltol 1e-4 and 50 ns steps the 2 ns edges and the 0.2 ns edges agree there within 7 uV, so the change is a numerical error of the slower edge at the deck's tolerances, and the attempt was not kept.

## Attempt 3: trtol 20 and 1 ns edges (kept)

| Corner | Time points | Iterations | CPU | Worst residue change |
|---|---|---|---|---|
| typical | 30,120 | 93,128 | 441 s | 7 uV |
| fast_hot | 29,875 | 94,456 | 429 s | 16 uV |

Run beside the earlier deck at typical, this deck took 484 s against 703 s. The fitted error_mv moved from 0.00933 to 0.00929 mV at typical and from 0.03460 to 0.03559 mV at fast_hot, and dac_level_lsb from 0.02579 to 0.02595 and from 0.03211 to 0.03171.

## Result

The bench misses 300 s. Ramps of 10 ns would save another tenth of the iterations (5,360 against 5,966 on the first three points at typical), but ramps of 2 ns already gave numerical errors above 20 uV at fast_hot. The floor at the deck's tolerances is near 400 s, set by 36 resolved edges a point of about 18 time points each, three Newton iterations a time point and 654 PSP instances an iteration.

## After the attempts

The floor above was set by 654 PSP instances an iteration. Merging the parallel fingers of the extracted core (python/merge_parallel.py) and keeping three points in each end segment, which the residue definition allows, brought one run at typical to 274 s of CPU on the extracted core, within the budget (failure note Residue bench above its simulation budget, last section).

