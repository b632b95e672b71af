# Common-mode loop gain read too high

A series voltage source between the CMFB's cmc node and the OTA's sink gates read a common-mode loop gain of 19 dB at 1 MHz. Voltage injection needs the driven side to have a much higher impedance than the driving side, and here the sink gates (several pF) load a node that only the sense capacitors drive.

The loop bench now combines a voltage and a current injection at each break (Middlebrook's method), which is exact for any impedance ratio. Both loops are now broken at one place with the same method, between the OTA outputs (outp, outn) and their loads (loadp, loadn), which the level above joins outside the drawn core.
