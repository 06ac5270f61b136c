# Hold resistor of the compare-phase noise run

## What failed

The first compare-phase `.noise` run held AMP1's reset operating point with 1 GOhm across Cfb1.
At ff_hot it stopped on its own check: out1 sat 9.7 mV away from its reset value.

## Cause

With Sfb1 open, the junction leakage of the switch and of the wiring on ampin1 is about 10 pA at
125 C, and it flows through the hold resistor. A teraohm hold, with its pole near 1 Hz, would
move out1 by volts.

## Fix

The hold is 100 MOhm across both Cfb1 and Cfb2. out1 moves by under 1 mV at ff_hot, and the hold
pole lies near 12 kHz, where the double-sampling weight of the 75 ns interval is below 1e-4.
The closed-loop gains are read at 1 MHz, well above that pole. The check of 5 mV on out1 and out2
stays in the run.
