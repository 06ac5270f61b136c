# Trip point of the drawn latch

## What failed

The first extraction of the drawn StrongARM latch moved its trip point in `latch_check` at tt
from 2.75 mV (schematic) to 4.75 mV, the same in both directions. Regeneration stayed far inside
its row. The two halves of the StrongARM were mirror images, but the wiring around them was not.

## Cause

Two differences between out_p and out_m, each a fraction of a femtofarad:

- out_p rose on metal2 beside the avss strap at the left edge of the StrongARM, while out_m had
  no metal beside its riser. The outputs carried 1.74 and 1.36 fF to avss.
- The lines that carry out_p and out_m over to the opposite gate line lie at two heights. The
  lower one, out_p, was closer to the clock feed of the precharge devices and took 0.48 fF from
  clk, against 0.40 fF on out_m.

Setting the two pairs equal in the extracted netlist brought the trip point back to 2.25 mV.
The clock coupling alone, 0.08 fF on one output, was worth 1 mV.

## Fix

- A second avss strap, the mirror image of the left one, now stands right of the StrongARM.
  avdd reaches the well tap on metal3 across out_m, with a matching metal3 stub across out_p.
- The precharge clock bars are fed low in their row, and an avdd line on metal2 above them
  screens the clock from the crossing.

The outputs now carry 7.08 and 7.04 fF of wiring, 0.463 and 0.461 fF of it to clk. The extracted
latch trips at 2.75, 2.25, 3.75 and 3.75 mV at tt, ss_cold, ss_hot and ff_hot (schematic 2.75,
2.25, 3.25 and 4.25 mV), with no hysteresis.
