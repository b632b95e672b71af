# Logic current three times its budget

## What failed

The control logic synthesized to the kit's standard cells at typical (2264 cells, 140 sg13g2_dfrbpq_1 flip-flops) draws 15.35 uA at 1.2 V according to OpenSTA `report_power`. The activity came from the gate-level testbench over reset and two conversions at 2 MHz with start held high. The architecture budgets 5 uA for the logic. A gate-level d_cosim run in ngspice with constant comparator inputs gave 14.24 uA.

## Cause

Every flip-flop is clocked on every cycle. The register-transfer code gates no clock, so the registers of the code combiner and the DAC words, which change only a few times per conversion, still pay their clock-pin energy 200 times per conversion. The flip-flops account for 16.7 of the 18.4 uW, and the combinational cells for 1.7 uW.

OpenSTA also adds the Liberty's clock-pin group without a `when` condition to the conditional group that holds, so one idle sg13g2_dfrbpq_1 costs 53.6 fJ per cycle instead of 21.7 fJ for its state alone. The four-flop case of the power script's tests shows that sum to within 0.1 %. The figure is therefore conservative, but the budget is judged on this figure.

## Fix

Not yet applied. Clock gating of the combiner and DAC registers (about 116 of the 140 flip-flops) would leave about 24 flip-flops on the free clock. Counting 110 nW for each of those, the gate cells' own clock pins and the present 1.7 uW of combinational power gives an estimate near 4 uA, which no run has confirmed. Note that the kit's OpenROAD platform lists sg13g2_lgcp_1 and sg13g2_slgcp_1 as cells not to use, so a gate must either be instantiated by name or be built from a latch and an AND gate.
