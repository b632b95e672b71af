# Comparator decisions wrong at a gate common mode of 0.75 V

In the whole converter at typical, the first decision of a conversion put comparator 4 (threshold +0.1 V) on the wrong side for inputs of 0.055 V and 0.145 V, 45 mV from its threshold, although its gates showed +26 mV and -26 mV of the right sign just before the strobe. An input of 0.025 V (+43 mV at the gates) decided correctly. The redundancy absorbed the error (code 548 against 547.2 ideal), but the first-step residue went to -0.58 V, outside the OTA's linear range.

Cause: the bias block set vcmc, the latch-gate common mode, to 0.71 V (0.75 V in the converter), the value first planned. The latch's input pair has its sources on vss and enters the decision only as degeneration of the cross-coupled pair, so with 0.75 V on its gates it is a low resistance and the cross pair's own imbalance decides. Its block bench had already shown every decision right at 0.50 and 0.55 V and every decision wrong at 0.90 V at slow_cold.

Fix: the common-mode string of the bias block now gives vcmc 0.54 V at typical (RB 696 um, RC 835 um of rppd, vcmi unchanged at 0.29 V), and the threshold bench drives vcmc at 0.55 V. Both failing inputs then decide correctly in the converter deck. The threshold bench was rerun at slow_cold and fast_hot at the new common mode.
