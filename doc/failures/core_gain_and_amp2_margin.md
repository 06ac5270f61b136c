# Core gain and AMP2 margin at the resistor corners

With the drawn core, `amp_core_gain` read 50.6 at ss_cold, 51.8 at ss_hot and 52.5 at
ff_hot_rc_high against 56.4 at tt, and `ota2_margin` read 60.2 degrees at ss_cold_rc_low. Both
rows were met, but with little margin. A probe of out1 in the gain bench gave a compare-phase time
constant of about 21 ns at the three high-resistor corners and 16 ns at tt. The constant-gm core
ran in strong inversion, so its current went as about R^-1.4, and those corners also have the
high MIM capacitance. AMP1's time constant therefore followed the product of the two.

AMP2's margin is set mostly by its own reset loop. Sfb2 (26 kOhm at ss, -40 C) and Cin2 put a
pole near 70 MHz, close to AMP2's crossover of 65 MHz at the low resistors, where the bias
current is highest. The folding and mirror nodes took another 12 degrees. The same resistor law
put the active avdd current at 252 uA at ss, 1.62 V, 125 C with low resistors.

## Fix

- The bias core runs in weak inversion. MN5 is a W/L = 16 diode and MN2 has four times its
  width, so the current is n kT ln(4) / qR and goes as about 1/R. The two resistors are now
  4.6 um each. vbn comes from a unit diode (MN1) fed by its own PMOS unit (MP5, MS5), so every
  mirror of vbn keeps its ratio. The start-up circuit is unchanged.
- AMP1's pair is 32/0.35, with gm/Id near 25 at -40 C. The tail has 22 bias units against 13 in
  each folding source, so the pair takes most of the fold current and the cascodes carry 2 units.
  AMP1's supply current grows by one unit a side, and the bias by one unit for MP5.
- AMP2 has a 0.25 um PMOS cascode and a 1/0.5 mirror, which move its folding and mirror poles
  up, and a 3.6/0.65 pair, which lowers gm a little.

In the start-up bench the reference current, relative to tt, now reads 0.73 at ss_cold (was
0.70), 0.97 at ss_cold_rc_low (1.07), 1.08 at ff_hot_rc_high (0.97) and 1.40 at ss_hot_rc_low
(1.67).

## Failures on the way

- With tail 20 and the old cascodes (PMOS 40/0.5, NMOS 10/1, mirror 5/1) at 2 units,
  `amp1_loop` fell to 55 degrees at ff_hot. The cascode gm had dropped with its current while
  96 fF of cascode gate stayed on the folding node. The smaller cascodes (PMOS 10/0.5, NMOS 4/0.5,
  mirror 2/0.5) bring it back to 69 degrees.
- A 3 um pair in ota2, drawn as 1.5 um units, put the three metal2 tracks of each pair row
  0.03 um apart (met2.2). The units are now 1.8 um wide, and the pair is 3.6 um.

## Result

From `signoff sim` of the gain, margin, loop and start-up benches on the extracted core and the
schematic bias. The cell benches of ota1 and ota2 use those cells' own extractions.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | ss_cold_rc_low | ss_hot_rc_low | ff_hot_low_vdd | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| amp_core_gain (at least 50) | 59.1 | 56.0 | 55.8 | 59.8 | 59.3 | 57.8 | 58.3 | 57.7 |
| ota2_margin, deg (at least 60) | 80.2 | 71.8 | 76.1 | 81.8 | 66.1 | 71.3 | 77.5 | 84.3 |
| ota1_gain, dB (at least 60) | 74.1 | 73.4 | 70.3 | 73.3 | 73.0 | 68.4 | 68.6 | 73.7 |
| amp1_stability, deg (at least 60) | 73.3 | 94.7 | 85.4 | 69.2 | 96.6 | 83.7 | 73.9 | 74.8 |
| amp2_stability, deg (at least 60) | 82.3 | 81.5 | 82.0 | 82.6 | 73.6 | 75.8 | 80.0 | 86.0 |
| bias_startup, ns (at most 500) | 267 | 310 | 246 | 209 | 211 | 246 | 207 | 284 |

The active avdd current reads 161 uA at tt (was 150), 229 uA at ss_hot_rc_low (252) and 232 uA
at ff_hot. With the drawn bias the start-up takes 257 ns at ss_hot.
