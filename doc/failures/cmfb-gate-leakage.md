# CMFB output common mode drifts between refreshes

With 100 fF sense and refresh capacitors the output common mode of the OTA rose by 6 mV during each 2 us refresh period and averaged 5.6 mV above vcm at typical (cmfb_settle bench). The sense pair loses charge to the gate leakage of the sinks M9 and M10 (288 um2 of thin oxide on cmc), about 0.8 nA, and the loop holds cmc, so the charge comes from the outputs through the sense capacitors.

The sense and refresh capacitors were raised to 250 fF each, which slows the drift by 2.5. The average error at typical is then about 3 mV, still above the 2 mV target. Smaller sinks would cut the leakage at the cost of offset and gain.
