# Input-referred noise read too high from gate current noise

The first noise bench integrated the amplify network's output noise from 10 Hz and read 605 uV rms at the input at fast_hot (747 uV rms at the output and 216 uV at the input at typical), over the 400 uV limit. The output spectrum fell as 1/f in amplitude below 10 kHz. Its largest parts were the gate current noise of the OTA input pair and of the sum switches, which charges the summing nodes through Cf.

In .noise the summing nodes are held only by the bench inductors, so that charge grows without bound toward low frequency. In the circuit each summing node is reset by its top-plate switch on every step and holds for at most 12.5 us (top plates open to the end of step 1).

The noise bench now starts the band at 1/(2 pi^2 T) = 4.05 kHz with T = 12.5 us, which gives a white current into the held node the variance of one hold. The OTA's flicker noise below 4 kHz is left out with it, and the deck says so.
