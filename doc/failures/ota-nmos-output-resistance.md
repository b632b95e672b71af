# OTA gain short of 70 dB

The first OTA schematic gave 52 dB of DC gain at typical. The NMOS side of the folded cascode set the output resistance. An sg13_lv_nmos in weak inversion has an Early voltage of only 1 to 3 V near 0.2 V drain voltage, even at L = 8 um, while the sg13_lv_pmos reaches 20 V. The sinks M9 and M10 sit at that drain voltage because the output must reach 0.375 V.

The NMOS cascodes were lengthened to L = 8 um, the sinks were made wider (W/L = 4) to lower their saturation voltage, and the current was shifted from the PMOS sources (1.3 uA) to the tail (5.4 uA) so that the input pair has more gm for the same sink current. The schematic then reaches 63.9 dB at rest and 63.5 dB at 0.45 V differential output at typical, and 58.7 dB at 0.45 V at slow_hot and fast_hot (loop bench). The 70 dB at rest and the 64 dB at the swing end are not met at the hot corners. Gain boosting of the NMOS cascodes would close the gap but was not tried.
