# Clock route held up by the tree's spacing rule

## What failed

The first runs of the stock OpenROAD flow on asscyc10_ctrl spent 290 to 345 s of their 400 s in detailed routing. From the fourth iteration on, one or two Metal Spacing markers between VDD and clk stayed on Metal3 beside the clk pin at the edge of the block, and the router went through 16 to 21 iterations before it cleared them. Both runs ended with no marker.

## Cause

Clock tree synthesis put its wide-spacing rules (CTS_NDR) on the clock nets, including the net from the clk pin. With the wider spacing, the pin's route conflicts with the supply via stacks from the Metal1 rails to the TopMetal1 ring, which sit next to the pin.

## Fix

The tree is built with `-apply_ndr none`. At 2 MHz the clock nets need no wider spacing. The router then cleared every marker in its fourth iteration, and detailed routing took 198 s.
