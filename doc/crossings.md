# Crossing runs

The CI corners (tt, ss_cold, ss_hot, ff_hot) tie process, supply, temperature and the passives
together. We also ran each block's shortest bench at the crossings that the specification's
ranges allow, outside CI, with `make crossings`, which runs `signoff run crossings/crossings.toml`.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ss_hot_rc_low | ss | 1.62 V | 125 C | low |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |
| sf_cold | sf | 1.62 V | -40 C | nominal |
| fs_cold | fs | 1.62 V | -40 C | nominal |

The skewed processes are run for the mux, the switches, the latch, the drivers, the sequencer
wrapper and the whole-circuit decisions. The bias, the amplifiers and the capacitor arrays are
run at the first five.

## Results

From `signoff run crossings/crossings.toml` on the commit that drew the whole core. Every block
bench simulates the drawn cells from their extractions (`core` in `decide` and `active`; the
bias, the latch, the drivers and `amp_core` in the block benches). Each figure is the worst at
that crossing (the smaller margin, gain or gap, the larger time, current or resistance, both vth
sources in the loop benches, both levels of `decide` and all three levels of the mux).

| Row (limit) | ss_cold | ss_cold_rc_low | ss_hot_rc_low | ff_hot_low_vdd | ff_hot_rc_high | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| bias_startup, ns (at most 500) | 313.4 | 220.9 | 255.3 | 215.5 | 286.3 | | |
| bias_ramp_startup (0.98 to 1.02) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | | |
| amp1_stability, deg (at least 60) | 93.5 | 95.6 | 82.9 | 73.8 | 74.8 | | |
| amp2_stability, deg (at least 60) | 83.9 | 76.1 | 77.6 | 81.0 | 86.5 | | |
| break_before_make, ns (at least 1) | 3.31 | 3.31 | 2.97 | 2.42 | 1.68 | 3.27 | 2.58 |
| latch_regeneration, ns (at most 25) | 5.55 | 5.47 | 3.96 | 2.89 | 2.23 | 4.32 | 4.45 |
| sequencer_wrapper, errors (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision, wrong (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| active_current, uA (at most 250) | 116.9 | 157.2 | 229.2 | 220.0 | 175.2 | 129.4 | 131.2 |
| amp_core_gain (at least 50) | 56.5 | 59.6 | 58.2 | 58.6 | 58.3 | | |
| ota1_gain, dB (at least 60) | 73.4 | 73.1 | 68.5 | 68.6 | 73.7 | | |
| ota2_margin, deg (at least 60) | 71.4 | 65.7 | 70.9 | 77.2 | 84.2 | | |
| sfb1_resistance, Ohm (at most 15000) | 12730 | 12730 | 7247 | 3425 | 1410 | 8269 | 5627 |
| sfb2_resistance, Ohm (at most 31000) | 26040 | 26040 | 16170 | 7549 | 3371 | 14040 | 11670 |
| mux_resistance, Ohm (at most 2500) | 2118 | 2118 | 1213 | 665 | 491 | 1726 | 931 |
| caps1_ratio (7.84 to 8.16) | 7.994 | 7.992 | 7.992 | 7.992 | 7.994 | | |
| caps2_ratio (7.84 to 8.16) | 7.973 | 7.963 | 7.963 | 7.963 | 7.973 | | |

Every row is met at every crossing. The active current is the project's aim for the maximum,
not a row of the specification, which holds 250 uA at tt. Its largest figure over the crossings is
229 uA at ss_hot_rc_low, and over the four CI corners 233 uA at ff_hot. The thinnest block rows are
now the cell bench of AMP2 at ss_cold_rc_low (65.7 degrees) and the core's gain at ss_cold (56.5).

## Earlier runs

- The run with the drawn core before the bias and amplifiers were resized read 60.2 degrees for
  AMP2's cell bench at ss_cold_rc_low, 50.6 for the core's gain at ss_cold and 252 uA of active
  current at ss_hot_rc_low. The note on the core's gain and AMP2's margin in `doc/failures`
  gives the change.

- The first run, on the schematic before any layout, met every block row at every crossing. It
  had no cell benches yet.
- The second run, with the drawn core, found AMP1's open-loop gain at 59.1 dB at ss_hot_rc_low
  and 59.3 dB at ff_hot_low_vdd, under the 60 dB of `ota1_gain`. AMP1 was mended (see the note
  on AMP1's gain at the crossings in `doc/failures`), and `signoff/amp_core.toml` now holds every
  drawn cell at both crossings as CI corners.

The latch's output-inverter PMOS were later widened from 0.42 to 0.55 um (see the note on the
latch's power-down current in `doc/failures`). The latch and decision rows above come from
`signoff sim crossings/crossings.toml latch_check` and `... decide` on that netlist; the other
rows were not rerun, because the change does not reach them.
