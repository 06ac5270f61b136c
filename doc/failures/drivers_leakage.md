# Power-down leakage of the switch drivers

## What failed

The `pd` bench (`signoff sim signoff/iguzero.toml pd --corner ff_hot`) read 2685.6 nA on dvdd at
ff_hot (1.98 V, 125 C), against 3.2 nA on avdd. No row judges dvdd, but the drivers alone drew
about a thousand times the analog power-down current.

## Cause

In power-down res1, res2 and track are held high and cmp and latch low. Every stage of the
drivers then has one device off with all of dvdd across it. The PMOS were `pfet_01v8` at
L = 0.15 um, which at ff, 125 C and Vgs = 0 leaks 150 to 220 nA per um of width. The nine
PMOS that are off in power-down add up to 16 um, which accounts for the whole figure. The
off NMOS (`nfet_01v8`, L = 0.15) leak about 0.2 nA/um and were not the problem.

## Fix

Every minimum-length PMOS is now `pfet_01v8_hvt`, which leaks about 1 nA/um or less in the
same conditions. The HVT devices are 1.5 times wider (0.84 to 1.26 um, 2 to 3 um, 4 to 6 um) to
make up for their lower drive, so that the switch-gate edges and the complement skew stay as
they were. The minimum-length NMOS are 0.18 um long. We kept away from the bins with odd
leakage: HVT at W = 0.42 um (whose ss model at L = 0.5 um gives a threshold near -0.23 V at
125 C) and 0.55 um NMOS at L = 0.18 um.

The `pd` bench now reads 5.3 nA on dvdd at ff_hot, and 3.2 nA on avdd as before.
`decide` at tt gives no wrong decision.

## Compare delay after drawing

With the drawn drivers in the amplifier-core configuration, `amp_core_gain` read 49.5 at
ss_cold (limit 50). The delay chains set the break-before-make gap, and their weak L = 1 um
stages carried about 2.4 fF of drawn wiring each, a third more load than in the schematic. The
gap at ff_hot grew from 1.7 to 2.4 ns, and at ss_cold the cmp gate closed 6.2 ns after its
input, against 4.0 ns in the schematic before the change, which cut the compare settling.

The chain devices are now 0.84/0.8 um, where the gate capacitance outweighs the wiring. The
input inverters' PMOS (3.78 um) and the NOR devices (3.78 um PMOS, 0.84 um NMOS) were widened
so that the opening switch is released sooner. Each delay chain sits beside the NOR that it
feeds.

| Corner | Gap, schematic (ns) | Gap, drawn (ns) | amp_core_gain, drawn |
|---|---|---|---|
| tt | 1.65 | 2.09 | 56.3 |
| ss_cold | 2.51 | 3.28 | 50.4 |
| ss_hot | 2.32 | 2.96 | 51.9 |
| ff_hot | 1.33 | 1.67 | 58.7 |

Note that the schematic now reads about 0.3 ns less gap than the drawn cell at ff_hot, because
it has no wiring. Before this change the schematic read 1.64 ns at ff_hot and amp_core_gain
50.6 at ss_cold.
