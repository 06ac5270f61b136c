# Gain of the extracted core

The compare-phase gain from the input pins to out2 is about 62 in the schematic at tt and 58
at ss_cold, against the ideal 64 (Cin/Cfb = 8 in both stages). With amp_core extracted it
read 56 at tt and 50.3 at ss_cold, just above the 50 of the `amp_core_gain` row. With the
wider PMOS cascodes of AMP1 it reads 56.4 at tt and 50.6 at ss_cold.

Most of the loss comes from the leaves' own parasitics. The extracted leaves joined by the
hand-written netlist, with no wiring between them, read 56.9 at tt and 51.1 at ss_cold, so the
wiring of amp_core costs about 1.6 %. The arrays carry out on the whole ring of dummy plates,
which adds to the load of out1 and out2 and slows the compare-phase settling. Metal4 avss shields
between each array and its ampin riser cut the added ampin-to-out coupling from 0.62 to 0.15 fF
(ampin1) and from 0.39 to 0.14 fF (ampin2). Moving the switches and the out2 route gave no
measurable gain.

The row is met at every corner, with little margin at ss_cold. The whole-circuit decisions at
4 mV still find every decision right, because 50 times 4 mV is 200 mV at the latch input.
