# A one-cycle start pulse lost in idle

A start from idle is taken only on the clock edge that lines cycle 0 up with the CMFB refresh. The controller read start on that edge alone, so a start pulse of one cycle that fell on any of the other three edges was dropped, and a user who pulses start once saw no conversion three times in four. The logic bench's timing table found it once its sequences included a single-cycle pulse on each refresh phase (303 failed checks with the earlier logic).

Fix: a start from idle sets a flag that is held until the aligned edge and cleared when the conversion begins. The converter and supply benches hold start over the aligned edge, so their stimulus and every switch edge are unchanged.
