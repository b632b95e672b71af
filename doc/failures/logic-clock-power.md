# Logic current three times its budget

## What failed

The control logic synthesized to the kit's standard cells at typical (2264 cells, 140 sg13g2_dfrbpq_1 flip-flops) draws 15.35 uA at 1.2 V according to OpenSTA `report_power`. The activity came from the gate-level testbench over reset and two conversions at 2 MHz with start held high. The architecture budgets 5 uA for the logic. A gate-level d_cosim run in ngspice with constant comparator inputs gave 14.24 uA.

## Cause

Every flip-flop is clocked on every cycle. The register-transfer code gates no clock, so the registers of the code combiner and the DAC words, which change only a few times per conversion, still pay their clock-pin energy 200 times per conversion. The flip-flops account for 16.7 of the 18.4 uW, and the combinational cells for 1.7 uW.

OpenSTA also adds the Liberty's clock-pin group without a `when` condition to the conditional group that holds, so one idle sg13g2_dfrbpq_1 costs 53.6 fJ per cycle instead of 21.7 fJ for its state alone. The four-flop case of the power script's tests shows that sum to within 0.1 %. The figure is therefore conservative, but the budget is judged on this figure.

## Fix

Every register that does not change on most cycles is clocked through a clock gate, a latch that is open while the clock is low and an AND gate, which synthesis replaces with the kit's sg13g2_lgcp_1. A gate opens for the edges where its group's next state differs from the present one, so every output changes on the same edge as before. The kit's OpenROAD platform lists sg13g2_lgcp_1 as a cell not to use, which keeps the mapper from choosing it but leaves an instance that synthesis places by name.

| Group | Registers | Gate enable |
|---|---|---|
| comparator switches | 5 | next state differs |
| bank A switches | 4 | next state differs |
| bank B switches | 3 | next state differs |
| DAC words of bank A, of bank B | 16 each | next state differs |
| combiner step registers | 73 | clear or capture |
| code | 10 | finish |
| cycle and refresh counters, busy, cmfb_p1, cmfb_p2, done | 13 | free clock |

The reset and feedback switches of each bank are driven from its top-plate and summing registers, which synthesis had already merged. With seven gates, 127 of the 140 flip-flops are gated. The supply bench (extracted ra_core, typical, signoff sim) then gave 4.02 uA for the logic against 14.64 uA before, with an unchanged analog share of 10.733 uA and the same raw codes, so idd_ua fell from 25.38 to 14.75 uA.

The register-transfer test of the gating runs the gated and the ungated logic side by side in Icarus over free-running conversions, a reset in step 2, single conversions started on each phase of the idle refresh and a change of trim, and compares every output 1 ns after each change of either model.

Note that the figure covers the synthesized netlist without a clock tree. The clock buffers that the OpenROAD flow adds behind the free clock and each gate are not in it.
