# Comparator offset in mismatch samples

## What failed

In two of three mismatch samples at typical the flash decided the first step 30 mV and 60 mV on the wrong side of the +0.1 V threshold (converter bench), and the threshold bench found seven and eight of the eight thresholds more than 32 mV from ideal, beyond its search bracket. The nominal thresholds were within 1.75 mV at typical and 5.25 mV at slow_cold, so the offset came from mismatch, far above the block budget of 5 mV sigma.

## Cause

The latch's input pair (3 um by 1 um) had its sources on vss and only degenerated a cross-coupled pair of 1 um by 0.5 um devices, so the input-referred offset was that of the small cross-coupled devices divided by a low gain. The kit gives a threshold mismatch of 3.9 mV for an NMOS of 1 um2, falling with the square root of the area, so the cross-coupled pair alone has a pair sigma of about 7.8 mV at its own gates.

## Fix

The latch is now a StrongARM latch. A clocked tail (0.15 um by 10 um) feeds an NMOS input pair of 6 um by 2 um on the latch gates, whose drains carry the cross-coupled NMOS and PMOS pair. The outputs and the input pair's drains are precharged to vdd while the strobe is low. Each latch node drives an inverter, and the inverters set and reset a NOR latch that drives dout. A NOR latch replaces the NAND latch because the latch nodes now rest high, so the inverter outputs rest low. dout keeps its sense.

The input pair has 12 um2 per device, so its threshold sigma is 1.1 mV per device and 1.6 mV for the pair. The input capacitors were raised from 50 fF to 150 fF (cap_cmim, 10 um by 10 um) so that they stay larger than the pair's gate capacitance of about 100 fF in strong inversion. By hand estimate, 50 fF would have allowed no better than about 4.5 mV sigma at the far plates, with a pair of about 6 um2, because a larger pair divides the signal further. The sample switches are now transmission gates (an NMOS of 0.3 um by 0.5 um beside each PMOS), because the PMOS alone left a millivolt of the last decision on the larger gate node at typical.

The weak tail keeps the input pair near weak inversion while it integrates, which gives the most gain per current ahead of the regeneration, so the cross-coupled devices (1 um2 NMOS, 0.5 um2 PMOS) add little offset.

### Kickback

A StrongARM latch on floating gates has the hazard recorded in "Comparator kickback through the input capacitors". While the strobe is low the tail node floats up to about 0.65 V, above the gates, and when the tail conducts, the input channels draw their charge from the gate nodes. The far plates then follow through the tap switches, whose conductance differs between the two taps, and the common kick becomes a differential error. The first version of this latch, with the tap switches (1 um NMOS, 2.5 um PMOS) closed through the strobe, placed every threshold of the flash 13 to 31 mV nearer zero (thr_err_mv 30.25, comparator bench, schematic, typical, nominal) and moved the tap pair of comparators 3 and 4 by 25 mV in the kickback bench.

Two changes remove the path:

- The tap switches are gated locally with the strobe (a NOR of tap_b and strobe), so the far plates float before the tail conducts. A local two-inverter copy of the strobe drives the tail and the precharge devices, so the tail turns on after the tap switches have opened. The kick then moves each gate and its far plate together instead of passing through the switches into the ladder.
- A 25 fF cap_cmim from each far plate to vss holds the floating plate, so the common kick cannot pull the gates far enough to starve the input pair (without it the decision bench decided wrongly at fast_hot).

The tap switches stay at 0.3 um, because larger ones inject more charge into the taps as they open. The gate common mode of 0.55 V from the bias block suits the new pair: with the tail near 0.2 V while the pair integrates, the pair has about 0.3 V of gate-source voltage at slow_cold and decides a 1 mV input in 29 to 32 ns at the three corners run (table below).

## Results

Every figure comes from the schematic. The comparator bench runs were made with `signoff sim signoff/asscyc10.toml comparator`, and the block benches (decision and kickback) were run as deck benches through `signoff sim` at the corner named.

| Run | Corner | thr_err_mv |
|---|---|---|
| comparator bench, nominal | typical | 1.75 |
| comparator bench, mismatch sample 1 | typical | 2.75 |
| comparator bench, mismatch sample 2 | typical | 3.75 |
| comparator bench, mismatch sample 3 | typical | no figure, the last transient stopped (below) |
| comparator bench, nominal | slow_cold | 6.25 |
| comparator bench, nominal | fast_hot | no figure, the last transient stopped (below) |

| Block bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| decision time at 1 mV (decision_ns) | 29.9 | 29.4 | 31.8 |
| current of one comparator, one decision every 8 us (current_na) | 23.9 | 12.6 | 113.7 |
| tap pair of comparators 3 and 4, differential (kickback_mv) | 1.5 | 0.8 | 1.8 |
| tap 7, common (kickback_common_mv) | 8.9 | 8.7 | 9.3 |

The previous latch gave 3.8 mV differential and 5.1 mV common in the kickback bench at typical, with the gate common mode of 0.72 V that the bench then used. Both block benches now drive the gates at 0.55 V, the value from the bias block.

At six decisions per conversion and 20 kS/s, eight comparators draw about 0.18 uA at typical against the budget of 0.5 uA, and about 0.9 uA at fast_hot, where leakage dominates. With the gate common mode moved to 0.50 V and 0.60 V, the decision bench still decides every 1 mV input correctly within 35 ns at slow_cold and fast_hot.

Two runs stopped in their seventh and last transient with "timestep too small", so the comparator bench printed no figure for them and the rows comparator_threshold (fast_hot) and comparator_threshold_mismatch (sample 3) are not measured. Mismatch sample 3 stopped at 5 us at node vrefp, and fast_hot stopped at 2.02 us, during the first strobe, at node vcmc. Read from their logs, the six completed steps of the search put every threshold within 7.5 mV of ideal in sample 3 and within 5.5 mV at fast_hot, at a resolution of ±0.5 mV. Over the three samples the thresholds move from their nominal values by 2.7 mV rms, which includes the search resolution.

The previous latch stopped the same way once at fast_hot, at node vrefn after its search had finished. Whether the stops come from the latch or from the bench has not been found.

The larger input capacitors load the OTA output and the input more: each output now carries eight times 175 fF of comparator capacitance instead of eight times 50 fF while the comparators follow it.

A 1 Tohm shunt on every node (`rshunt=1e12`) was then added to the comparator bench. With it the fast_hot search ran through (2.75 mV) and samples 1 and 2 gave 2.75 and 3.75 mV as before, but slow_cold and sample 3 stopped at the strobe of the second slot (5.0 us) with "timestep too small" at node vrefp (`signoff sim signoff/asscyc10.toml comparator --samples 3`, schematic). Each run stops in one of its seven transients and at a different corner with and without the shunt, so the stop is numerical and not a property of one corner. The rows comparator_threshold (slow_cold) and comparator_threshold_mismatch (sample 3) stay on the pending list until a stopped transient is run again inside the deck.
