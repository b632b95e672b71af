# OTA gain at the swing ends

The row is loop.gain_swing_db, the OTA's differential DC gain at ±0.45 V output in the amplify network, against the 64 dB of the plan at every corner and at the crossed corners. Every figure below is from the loop bench on the schematic, one `signoff sim` run a corner with `--samples 0`. The crossed corners ran from a temporary configuration that adds ss at -40 C and 1.32 V, ff at 105 C and 1.08 V, ss at 105 C and 1.08 V with bcs passives, and ff at 105 C and 1.32 V with wcs passives to the locked corners.

## Starting point

| Corner | gain_swing_db | gain_db | pm_deg | pm_cm_deg |
|---|---|---|---|---|
| typical | 63.2 | 63.7 | 87.9 | 81.0 |
| slow_cold | 65.0 | 65.5 | 92.4 | 83.9 |
| slow_hot | 58.3 | 60.1 | 88.7 | 81.8 |
| fast_hot | 56.2 | 57.6 | 87.6 | 82.4 |

An operating point at slow_hot with 0.825 V on outp showed three losses. The lv NMOS cascodes M7 and M8 had a gm/gds of only 32 to 52, the lv sinks M9 and M10 sat 20 to 30 mV above their saturation voltage with 1.9 to 2.1 uS of output conductance, and the PMOS cascode M5 had 0.104 V against 0.133 V. At fast_hot the fold nodes fell to 0.160 V, below the sinks' 0.162 V. A device survey at ss and 105 C then gave, at 1.2 uA and 0.2 V drain voltage, 0.69 uS for the lv NMOS cascode (26/8 um) and 0.10 to 0.13 uS for an sg13_hv_nmos of 52/4 or 104/4 um, whose saturation voltage is 0.133 to 0.138 V.

The PMOS stack cannot be widened out of the problem. In weak inversion the saturation voltage of sg13_lv_pmos stays at 0.129 to 0.131 V at 105 C whether the source is 62, 125 or 250 um wide (1.2 uA, L of 0.5 or 1 um), so two devices need 0.26 V where 0.255 V is left at 1.08 V and 0.825 V output. The upper output resistance is then set by the total voltage across the stack and the branch current, not by its partition or width.

## Attempt 1: thick-oxide NMOS cascodes

M7 and M8 became sg13_hv_nmos of 52/4 um, and the bias replicas of the cascode (MN3, MN4) became thick-oxide devices at the same current density. RN went from 1630 to 1880 um so that the fold nodes sit near 0.2 V, and MP2 from L = 4 to 3 um to share the PMOS stack's voltage about equally between source and cascode at 105 C. The loop bench also takes the vcmi and vbn of its dc paths from an unloaded copy of the bias (the false operating point at ff, 105 C, 1.08 V); with the circuit vcmi the run at typical did not leave its operating-point search within 10 minutes.

| Corner | gain_swing_db | gain_db | pm_deg | pm_cm_deg |
|---|---|---|---|---|
| typical | 76.0 | 79.1 | 89.1 | 85.2 |
| slow_cold | 76.2 | 78.9 | 93.3 | 87.6 |
| slow_hot | 67.0 | 75.5 | 89.9 | 86.4 |
| fast_hot | 65.2 | 69.2 | 89.0 | 86.5 |
| ss, -40 C, 1.32 V | 77.2 | 79.6 | 89.0 | 83.8 |
| ff, 105 C, 1.08 V, bcs | 64.3 | 70.4 | 89.1 | 86.7 |
| ss, 105 C, 1.08 V, bcs | 67.6 | 74.4 | 89.6 | 87.0 |
| ff, 105 C, 1.32 V, wcs | 63.5 | 69.5 | 89.2 | 85.9 |

The ff corner with wcs passives missed. There the fold nodes sat at 0.227 V and left the cascode M8 only 11 mV above saturation at 0.375 V output. The bank that samples the output also loads outn with the gate tunnelling current of its on NMOS output switches (bottom_switches, W/L 2/0.3 um, gate at vdd), 0.46 nA a device and 23 nS in all at outn. Without that bank's switches the same corner gave 67.2 dB, and a 43.5 MOhm resistor on outn alone took the OTA's gain at the swing end from 68.6 to 64.6 dB.

## Attempt 2: fold nodes lower

RN went from 1880 to 1760 um. The fold nodes then sit at 0.158 V (ss, bcs) to 0.208 V (ff, wcs) with 0.825 V on outp.

| Corner | gain_swing_db | gain_db | pm_deg | pm_cm_deg |
|---|---|---|---|---|
| typical | 76.3 | 79.1 | 89.1 | 85.3 |
| slow_cold | 76.4 | 79.0 | 93.3 | 87.6 |
| slow_hot | 67.6 | 75.3 | 89.9 | 86.4 |
| fast_hot | 65.1 | 68.9 | 89.0 | 86.7 |
| ss, -40 C, 1.32 V | 77.6 | 79.7 | 89.0 | 83.8 |
| ff, 105 C, 1.08 V, bcs | 64.0 | 69.9 | 89.1 | 86.9 |
| ss, 105 C, 1.08 V, bcs | 67.1 | 73.4 | 89.6 | 87.2 |
| ff, 105 C, 1.32 V, wcs | 64.4 | 69.5 | 89.2 | 85.9 |

Every corner meets 64 dB, the ff corner at 1.08 V by 0.04 dB. The margins above the saturation voltage (vds less the model's vdss) at +0.45 V output are:

| Corner | sinks | NMOS cascode at 0.375 V | PMOS source at 0.825 V | PMOS cascode at 0.825 V |
|---|---|---|---|---|
| typical | +48 mV | +85 mV | +2 mV | +159 mV |
| slow_cold | +78 mV | +102 mV | +2 mV | +85 mV |
| slow_hot | +29 mV | +47 mV | +2 mV | -11 mV |
| fast_hot | +8 mV | +67 mV | 0 mV | +228 mV |
| ss, -40 C, 1.32 V | +91 mV | +88 mV | +5 mV | +323 mV |
| ff, 105 C, 1.08 V, bcs | +2 mV | +73 mV | -3 mV | -9 mV |
| ss, 105 C, 1.08 V, bcs | -6 mV | +81 mV | +2 mV | -11 mV |
| ff, 105 C, 1.32 V, wcs | +45 mV | +29 mV | 0 mV | +229 mV |

The fold nodes still follow the rppd corner, 50 mV from bcs to wcs, so the sinks reach their saturation voltage only at the bcs corners. The PMOS stack at 1.08 V and 105 C is 9 to 11 mV short, which is the weak-inversion limit above. The OTA draws 8.0 uA as before, and the bias current is unchanged.

Attempts 1 and 2 do not stand. The specification builds the blocks from sg13_lv devices, and the sg13_hv_nmos cascodes leave that set, so the schematic returned to lv cascodes.

## Attempt 3: lv cascodes, fold nodes and PMOS share

With lv NMOS cascodes and bias replicas as before, RN went from 1630 to 1880 um and MP2 from L = 4 to 3 um. The fold nodes then sit near 0.2 V, inside the 67 mV that the lv cascode (0.146 V) and the sink (0.162 V) leave at 0.375 V output, and the PMOS source and cascode each get about half of the 0.255 V at 1.08 V.

| Corner | gain_swing_db | gain_db | pm_deg | pm_cm_deg |
|---|---|---|---|---|
| typical | 63.1 | 63.6 | 87.9 | 80.8 |
| slow_cold | 64.6 | 65.1 | 92.3 | 83.8 |
| slow_hot | 58.7 | 60.7 | 88.7 | 81.3 |
| fast_hot | 58.1 | 59.5 | 87.5 | 81.1 |
| ss, -40 C, 1.32 V | 65.0 | 65.3 | 88.0 | 80.0 |
| ff, 105 C, 1.08 V, bcs | 57.4 | 59.6 | 87.6 | 81.4 |
| ss, 105 C, 1.08 V, bcs | 57.6 | 59.3 | 88.3 | 82.4 |
| ff, 105 C, 1.32 V, wcs | 57.5 | 59.9 | 87.8 | 80.1 |

The margins above the model's vdss at +0.45 V output are:

| Corner | sinks | NMOS cascode at 0.375 V | PMOS source at 0.825 V | PMOS cascode at 0.825 V |
|---|---|---|---|---|
| typical | +63 mV | +66 mV | +2 mV | +159 mV |
| slow_hot | +45 mV | +24 mV | +2 mV | -11 mV |
| fast_hot | +23 mV | +44 mV | 0 mV | +229 mV |
| ff, 105 C, 1.08 V, bcs | +17 mV | +50 mV | -3 mV | -8 mV |
| ss, 105 C, 1.08 V, bcs | +8 mV | +60 mV | +2 mV | -11 mV |
| ff, 105 C, 1.32 V, wcs | +62 mV | +4 mV | 0 mV | +230 mV |

Every device of the NMOS side is saturated, so the lv gain at the swing ends is now set by the devices' output resistance, not by headroom. Longer sinks (32/8 um in place of 24/6 um, with the replica MN5 scaled alike) added 0.4 dB at slow_hot (59.1 dB) and cut the common-mode loop's unity-gain frequency from 1.2 to 0.77 MHz, so they were not kept.

## Where it stands

The row misses at typical, slow_hot, fast_hot and at the three hot crossed corners. The best figures on lv devices are those of attempt 3. An sg13_lv_nmos cascode reaches a gm/gds of about 50 at any length from 2 to 16 um in weak inversion (1.2 uA, 0.2 to 0.4 V), and the lv sink near 0.2 V has about 0.5 MOhm, so the NMOS side of the output stays near 25 MOhm against the 32 MOhm that 64 dB needs with 49 uS of input gm at slow_hot. Closing the gap on lv devices needs gain boosting of the NMOS cascodes, whose auxiliary amplifiers need their own current and a fold-node level that tracks over the corners, or more of the 8 uA in the input pair.
