# OTA gain at the swing ends short at the hot corners

The OTA's DC gain at ±0.45 V differential output was 58.3 dB at slow_hot and 56.2 dB at fast_hot, against 64 dB (loop bench, schematic). The lv NMOS cascodes had a gm/gds of 32 to 52, because an sg13_lv_nmos keeps an Early voltage of a few volts even at L = 8 um, and the rppd drop that sets the fold nodes left the sinks at or below their saturation voltage at the bcs corners.

The NMOS cascodes and their bias replicas are now sg13_hv_nmos of 52/4 um, which give about ten times the output resistance at 0.2 V, and the fold nodes sit about 20 mV higher. The gain at the swing ends is then 64.0 to 77.6 dB over the four corners and the four crossed corners. The thin-oxide sinks stay, because the CMFB passes vbn and cmc through NMOS switches alone.
