# Residue bench over its time limit

The first full residue run at typical did not finish within the 30 minutes that signoff allows a deck, and the slow_hot run took 29 minutes of CPU time. The deck simulates 45 points of 40 clock cycles with about 485 MOSFETs, and every cycle boundary carries a clock edge because the CMFB refresh toggles once a cycle. Each edge costs about 30 timepoints at four Newton iterations each, and one iteration takes about 5 ms, almost all of it in the MOSFET models.

The enable sources now rise in 0.2 ns instead of 1 ns, and the deck raises the charge tolerance from 1e-14 to 1e-13 C. A three-point run at typical then took 66 s of transient time instead of 111 s, and its residues moved by less than 10 uV. A larger maximum timestep (500 ns) or a charge tolerance of 1e-12 C moved them by 40 to 120 uV, so neither is used. The bench entry asks for 45 minutes.
