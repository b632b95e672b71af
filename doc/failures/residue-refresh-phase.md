# Residue bench off the converter's refresh and sampling edge

The residue deck ran the CMFB refresh on its own four-cycle phase, with cmfb_p2 high in every fourth cycle from cycle 2, 10 and 34 included, and read the output at 10 ns before the edge that starts cycle 36. The converter samples the first-step residue one cycle later, where bank B's top plates open at the start of cycle 37, and its sequencer never shares refresh charge in the four cycles before that edge. The refresh in cycle 34 kicked the outputs two cycles before the read, so the deck fitted a stage gain of 3.966 with error_mv 0.0051 (residue deck, schematic, typical, `signoff sim` before the change).

Fix: the deck drives cmfb_p1 and cmfb_p2 on the sequencer's schedule, with p2 high in cycles 2, 6, 14, 18, 22, 26, 30 and 38 of each 40-cycle point, and reads the output at the edge that starts cycle 37. At the same integration settings the stage gain is 3.9825 and error_mv 0.011, with the largest residue 0.3983 V and the largest DAC level error 0.001 LSB (residue deck, schematic, typical, gear at reltol 1e-4 with 50 ns steps).
