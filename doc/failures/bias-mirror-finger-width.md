# vcmc spread over corners

The first bias gave vcmc from 0.649 V (slow_cold) to 0.756 V (fast_hot). The string current came from an NMOS mirror whose legs had different finger widths (2 um against 5 um), and the narrow-width shift of the threshold made the mirror ratio move by 15 % over corners.

Every leg of the iref mirror now uses 1 um fingers at L = 10 um, every PMOS leg on vbp uses 4.8 um fingers, and the string source is cascoded like the OTA sources. vcmc then stays between 0.68 and 0.74 V over the four corners.
