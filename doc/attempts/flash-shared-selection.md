# Flash with one shared input selection

The eight comparators each choose between the converter input and the OTA output with their own transmission gates, and each has its own inverters for the five enables, so the flash holds 456 of the macro's MOSFETs. A flash that selects its input once was drawn to cut that count and the converter's CPU time. It was not adopted.

## Circuit tried

A new leaf cell held, once for the flash, the sel_in and sel_out transmission gates (8 um NMOS and 8 um PMOS each) onto a shared node a side, the enable inverters, a NOR and inverter that open the tap switches at the strobe, and a NAND of strobe and tap enable that feeds the buffer of the latch tails. Each comparator kept one 1 um track switch a side and lost its local enable logic, 35 MOSFETs instead of 57, so the flash held 314 instead of 456.

A first cut with a 2 um shared switch and 0.3 um track switches gave 11.25 mV at slow_cold on the two middle thresholds. At ss, -40 C and 1.08 V a 0.3 um gate measured 1.12 MOhm at 0.55 V, so the comparator plates did not settle within 0.5 us. The 8 um and 1 um switches brought slow_cold to 0.5 mV.

## Results

| Run | Figure | Source |
|---|---|---|
| comparator bench, slow_cold | 0.5 mV | signoff sim, schematic, five-step search |
| comparator bench, fast_hot | 2.5 mV | signoff sim, schematic |
| comparator bench, mismatch samples 1 to 3 | 6.5, 3.5 and 5.5 mV | signoff sim, schematic |
| comparator bench, typical and ss at -40 C and 1.32 V | no figure, a transient stopped at 8.019 and 5.0 us | signoff sim, schematic |
| converter bench, typical | 2,255 s of CPU against 1,976 s, INL 0.9736 LSB, trim word +8 | signoff sim, extracted core |

The processes of DC inputs took 242 to 254 s against 252 to 263 s, so the 142 fewer devices saved at most 4 % of an iteration, which the model evaluation of the rest of the macro dominates. Two of the four tester processes stopped with "timestep too small" at 46.31 and 88.27 us at reltol 1e-3 in every run and finished only on the deck's retry settings, which cost about 330 s. The inner nodes of series stacks in the shared drivers and in each comparator's output latch, loaded only by junctions and overlaps, were seen 0.1 V beyond the rails at a stop.

## Outcome

The saving in CPU was far smaller than the device count suggested, and the stops in the converter deck put every converter run of a sign-off run at risk, so the flash keeps its per-comparator selection. The five-step threshold search of the comparator bench, which needs no change of circuit, was kept.
