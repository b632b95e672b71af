# Comparator kickback through the input capacitors

## What failed

The first comparator was a StrongARM latch with its NMOS input pair on a clocked tail and every internal node reset to vdd. In the threshold bench at the typical corner, comparators 0 to 3 decided low and comparators 4 to 7 decided high at every point of a search 32 mV either side of their thresholds, so every threshold sat more than 32 mV nearer zero than it should. The block bench of one comparator at slow_cold decided high for both signs of a 30 mV overdrive on the +0.1 V taps.

## Cause

While the strobe is low, the common source node floats up to about one threshold voltage below the gates. When the tail switch closes, the source falls to ground and the input channels form, and their charge is drawn from the floating gate nodes. The gates fell by about 0.28 V within a nanosecond at slow_cold. The far plates of the input capacitors are held only by the tap switches and a ladder tap of up to 100 kOhm, so the plates followed the gates. The two plates sit at different tap voltages, the switch conductances differ with them, and the common kick turned into a differential error of about 38 mV. The same kick reaches the neighbouring comparator that shares the tap pair.

## Fix

The latch was turned over: the input pair has its sources on vss, a PMOS header is switched by the strobe, and the latch nodes are reset to ground. The input channels then stay formed from the sample phase through the decision and the strobe no longer moves their charge. The gate kick at the strobe fell to about 3 mV at slow_cold. Inverters between the latch nodes and the NAND latch give both latch nodes the same load whatever the stored decision.

That latch's mismatch offset later proved far too large ("Comparator offset in mismatch samples"). The StrongARM latch came back with the tap switches opened by the strobe before the tail conducts, so that the kick no longer reaches the ladder.
