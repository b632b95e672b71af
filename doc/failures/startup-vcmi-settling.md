# Start-up slower than 20 us once the bias voltages are timed

The startup bench first timed only the branch currents and fed iref from an ideal 1 uA source while the supply ramped from 0 V, so it read 6.45 to 12.45 us and could not fail for the bias. It now feeds iref from a reference that rises with the supply and needs 50 mV of compliance, and it also waits for vbp, vbpc, vbnc, vbn, vcmi and vcmc to settle to 1 % and for the output common mode to settle to 2 mV. A dead reference gives no figure.

The bench then reads 22.45 us at typical, 24.45 us at slow_cold, 26.45 us at slow_hot and 18.45 us at fast_hot (schematic, lv OTA). vcmi is the last to settle, in the 10th to 12th refresh period. It is a node of the rppd divider with 2 pF of its own and the sampling capacitors of the bank and the comparators on it, and the output common mode kicks it through those capacitors while the CMFB converges. A lower divider impedance or a buffer on vcmi would shorten it and is not done yet.
