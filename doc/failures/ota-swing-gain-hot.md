# OTA gain at the swing ends short at the hot corners

The OTA's DC gain at ±0.45 V differential output was 58.3 dB at slow_hot and 56.2 dB at fast_hot, against 64 dB (loop bench, schematic). The lv NMOS cascodes have a gm/gds of 32 to 52, because an sg13_lv_nmos keeps an Early voltage of a few volts at any length in weak inversion, and the rppd drop that sets the fold nodes left the sinks at or below their saturation voltage at fast_hot.

RN now puts the fold nodes near 0.2 V, and MP2 shares the PMOS stack's 0.255 V about equally between source and cascode at 105 C. The gain at the swing ends is then 58.7 dB at slow_hot and 58.1 dB at fast_hot, still short. Thick-oxide NMOS cascodes reach 64 dB at every corner but leave the specification's lv device set.
