# AMP1 gain at the crossings

The crossing runs found AMP1's open-loop gain at 59.1 dB (ss, 1.62 V, 125 C, low resistors)
and 59.3 dB (ff, 1.62 V, 125 C, low resistors), against the 60 dB that the offset budget
assumes. The four CI corners read 62.4 dB at worst. Low resistors raise the constant-gm bias
current, and at 125 C and 1.62 V the folding node, where the PMOS source, the input device and
the cascode meet, has the least resistance. The gain of a folded cascode falls as the square
root of its current, so these two crossings are where it is lowest.

A first mend made both cascodes longer (PMOS W=40 L=1, NMOS W=10 L=1). It reached 62.5 dB, but
the PMOS cascode's gate capacitance on the folding node quadrupled and slowed the compare-phase
settling, and the extracted core's gain at the latch fell to 49.6 at ss_cold, under the 50 of
`amp_core_gain`.

The PMOS cascodes are now twice as wide at the same length (W=40 L=0.5), which raises their gm
and lowers their source-gate drop, so the PMOS sources keep more Vds. The NMOS cascodes of the
mirror are W=10 L=1. The schematic reads 64.0 and 64.9 dB at the two crossings, the reset-loop
margin moves by under 2 degrees, and the extracted core reads 50.6 at ss_cold, up from 50.3.
`signoff/amp_core.toml` keeps both crossings as corners, so that `ota1_gain` is held there in CI.
