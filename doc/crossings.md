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

From the run of the final commit of the drawn core. amp_core, and the leaves in the cell
benches, are simulated from their extracted layouts; bias, latch and drivers from their
schematics. Each figure is the worst at that crossing (the smaller margin, gain or gap, the
larger time or resistance, both vth sources in the loop benches, both levels of `decide` and
all three levels of the mux).

| Row (limit) | ss_cold | ss_cold_rc_low | ss_hot_rc_low | ff_hot_low_vdd | ff_hot_rc_high | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| bias_startup, ns (at most 500) | 375.9 | 335.9 | 383.2 | 372.1 | 390.6 | | |
| bias_ramp_startup (0.98 to 1.02) | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | | |
| amp1_stability, deg (at least 60) | 84.8 | 83.8 | 79.6 | 79.2 | 84.4 | | |
| amp2_stability, deg (at least 60) | 81.5 | 72.4 | 75.8 | 77.8 | 82.7 | | |
| break_before_make, ns (at least 1) | 3.12 | 3.12 | 3.41 | 2.31 | 1.64 | 3.13 | 2.45 |
| latch_regeneration, ns (at most 25) | 3.57 | 3.75 | 2.87 | 2.13 | 1.61 | 3.37 | 2.71 |
| sequencer_wrapper, errors (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decision, wrong (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| amp_core_gain (at least 50) | 50.6 | 57.8 | 57.2 | 57.6 | 52.5 | | |
| ota1_gain, dB (at least 60) | 67.8 | 68.4 | 63.9 | 65.0 | 68.3 | | |
| ota2_margin, deg (at least 60) | 67.2 | 60.2 | 64.8 | 70.6 | 79.1 | | |
| sfb1_resistance, Ohm (at most 15000) | 12730 | 12730 | 7247 | 3425 | 1410 | 8269 | 5627 |
| sfb2_resistance, Ohm (at most 31000) | 26040 | 26040 | 16170 | 7549 | 3371 | 14040 | 11670 |
| mux_resistance, Ohm (at most 2500) | 2118 | 2118 | 1213 | 665 | 491 | 1726 | 931 |
| caps1_ratio (7.84 to 8.16) | 7.994 | 7.992 | 7.992 | 7.992 | 7.994 | | |
| caps2_ratio (7.84 to 8.16) | 7.973 | 7.963 | 7.963 | 7.963 | 7.973 | | |

Every row is met at every crossing. The smallest margins are the cell bench of AMP2 at
ss_cold_rc_low (60.2 degrees) and the core's gain at ss_cold (50.6). The cell bench of AMP2 holds
out1 through 1 kOhm from an ideal source, while the reset loop inside amp_core, with AMP1 driving
out1, keeps 72.4 degrees at the same crossing.

## Earlier runs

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
