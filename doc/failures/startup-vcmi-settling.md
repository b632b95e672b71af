# Start-up slower than 20 us once the bias voltages are timed

The startup bench first timed only the branch currents and fed iref from an ideal 1 uA source while the supply ramped from 0 V, so it read 6.45 to 12.45 us and could not fail for the bias. It now feeds iref from a reference that rises with the supply and needs 50 mV of compliance, and it also waits for vbp, vbpc, vbnc, vbn, vcmi and vcmc to settle to 1 % and for the output common mode to settle to 2 mV. A dead reference gives no figure.

The bench then read 22.45 to 26.45 us, and 36.45 us at every corner once the refresh capacitors were cut to a quarter of the sense capacitors (schematic, `signoff sim`). Two causes were found by printing every quantity at each sample of the bench.

- vcmi and vcmc settled with a time constant near 4.5 us. The common-mode string ran at 0.4 uA through 3 MOhm of rppd, and the sampling and comparator capacitors add about 2.4 pF to each node.
- The CMFB control node carries about 2.3 pF of sink gate against 0.5 pF of sense capacitors. When the reset is released before the bias has settled, the sense capacitors hold the bias of that moment, and a change of 1 mV at the control node moves the output common mode by 5.6 mV. At typical the output common mode fell by 170 mV after a release at 3 us. A refresh with quarter-size refresh capacitors removes a fifth of that error every four cycles.

Holding the reset through the whole run does not help at slow_cold. There the refresh switches pass vcm only in weak inversion, and the output common mode ended at 0.569 V in reset, outside its window.

Fix, in three parts:

- The common-mode string runs at 0.8 uA with half the resistance (bias schematic), so vcmi and vcmc settle within about 8 us.
- The refresh capacitors equal the sense capacitors, so a refresh removes half of the error. The kick that a refresh gives the outputs does not reach a sample, because cmfb_p2 is held low in the four cycles before any top plates open.
- In idle the sequencer alternates the two refresh phases every cycle instead of every four.

The startup bench now powers up the whole analog macro, with the extracted core and every enable in the logic's reset state through kit buffers. It releases the reset at 4 us and runs the idle refresh, and gives 10.45 us at typical, slow_hot and fast_hot and 14.45 us at slow_cold (`signoff sim`, extracted core). Each change alone left slow_cold at 20.45 to 30.45 us in the same bench.
