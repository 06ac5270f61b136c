# Stand-ins found in the block benches

Three block benches simulated something other than the circuit:

- The reset-loop benches of AMP1 and AMP2 put an ideal 1 kOhm resistor in place of the closed
  threshold gate and kept their own wire estimates. They now break the loop at the amplifier's
  input gate inside amp_core, with the real mux in track, and run with the bench's vth source
  and with a stiff one (1 Ohm, 100 pF). At ss_cold on the schematic AMP1 keeps 91 degrees with
  the stiff source, against 99 with the standard one.
- The first cell bench of ota2 closed its reset loop with a 0 V source in place of Sfb2. With
  the drawn tgate_small the margin fell from 82 to 67 degrees at ss_cold (extracted), still above
  the 60 degrees of the row. The bench now uses the drawn switch.
- The driver check loaded the res2 lines with the large switch of Sfb1 instead of tgate_small.
  It now loads every switch-gate line with the extracted amp_core and the estimated runs to it.
  The break-before-make gap at ff_hot stayed at 1.64 ns.
