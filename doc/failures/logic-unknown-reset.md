# Gate-level logic stuck at unknown after reset in d_cosim

## What failed

The synthesized netlist, loaded in ngspice's d_cosim with adc_bridge inputs (in_low 0.3 V, in_high 0.9 V), never left the unknown state after reset. done and most registers stayed x for the whole run, and OpenSTA refused the VCD because the clock pin had no transitions. The register-transfer model in the same deck ran normally.

## Cause

adc_bridge reports an unknown level while its input is between in_low and in_high, so rst_n passed through x on its rising edge. The kit's flip-flop models propagate an x on RESET_B to Q, and the cycle counter then feeds its own x back for good. The register-transfer model treats an x reset as inactive and hides this. The clock also passed through x on every edge.

## Fix

The logic inputs must pass through an adc_bridge with one threshold (in_low = in_high = 0.6 V), so that no input is ever unknown. With that bridge the same deck converted twice (done at 51.0 and 101.0 us) and the activity annotated all 7878 pins.
