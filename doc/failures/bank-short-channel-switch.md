# Feedback transmission gate at minimum length

The feedback switch of cap_bank was first drawn as a transmission gate of 1u/0.13u devices. The bank_ron bench on the schematic at slow_cold read 184 kOhm at 0.6 V, where both devices are near threshold, and 74 kOhm for the reset gate at vcm.

At 0.13 um the sg13_lv devices have a higher threshold than at 0.3 um, so the same width gives far less current at mid-rail. A 1u nmos at 0.45 V reads 18.6 kOhm at 0.13 um and 6.1 kOhm at 0.3 um (ss, 1.08 V, -40 C).

Every switch that passes a signal near mid-rail now has L of 0.3 um. The feedback gate is 2u/0.3u (13.6 kOhm at slow_cold), the reset gate 1u/0.3u (28.7 kOhm) and the top and summing switches 0.5u/0.3u (13.6 kOhm at 0.45 V).
