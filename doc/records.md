# Long records

Some figures of iguzero need more simulation than CI can give: the offset of 300 mismatch
samples, the model's S-curves from the block runs at every corner, and the waveforms and
temperature sweeps behind the datasheet's plots. We run them outside CI with two targets of
`doc/records.mk`:

```
make records    # offset samples, model and noise runs, build/records/summary.md
make plots      # doc/scurve.png, doc/offset_histogram.png, doc/wakeup.png, doc/supply_current.png
```

Every run uses the netlist of the sign-off rows. The amplifier core `amp_core` is simulated from
its extracted layout, with the wires between its cells. The bias generator, the latch and the
switch drivers are schematics, and the sequencer is its RTL through d_cosim. Mismatch samples
take signoff's fixed seeds (sample N runs with seed N), so a rerun draws the same samples.

The records below come from commit 52dbbaf, with the netlists, layouts and RTL built from it.
They were not rerun after the whole core was drawn and the bias and both amplifiers were resized,
so they describe that earlier circuit, not the one that the sign-off rows now judge.

| Run | Command (`signoff sim signoff/iguzero.toml ...`) | Corners | Samples | Wall time | Exit status |
|---|---|---|---|---|---|
| offset | `offset --corner tt --samples 300 -j 4` | tt | 300 | 3125 s | 0 |
| model | `model noise --corner tt,ss_cold,ss_hot,ff_hot -j 2` | all four | nominal, and 10 at each corner for `model_samples` | 1967 s | 1 |
| wake | `wake --corner tt -j 2` | tt | none | 11 s | 0 |
| active | `active --corner tt --at temp=-40,27,85,125 -j 4` | tt | none | 20 s | 0 |
| pd | `pd --corner ff_hot --at temp=-40,27,85,125 -j 4` | ff_hot | none | 23 s | 0 |

signoff sim exits with 1 when a row misses its limit, not only when a run fails, so each run's
status and log are kept beside it in build/records (`offset.status`, `offset.log` and so on).
The summary and the plots read every run themselves and stop on a missing run, a sample without
its `offset_mv` line or an unreadable JSON record. The readers are `iguzero/records.py`, tested
by `tests/test_records.py`.

## Offset

The `offset` bench bisects the decision threshold of each sample to within 10 uV, with vth at
0.8 V. At tt (1.8 V, 27 C) the 300 samples give:

| Samples | Mean | Sigma | \|mean\| + 3 sigma | Least | Greatest |
|---|---|---|---|---|---|
| 300 | +0.055 mV | 0.146 mV | 0.494 mV | -0.415 mV | +0.532 mV (sample 281) |

Sigma is the sample standard deviation, as signoff takes it. Both offset rows are met at tt
(within 3 mV, and the stretch goal of 1 mV). The 30 samples of the sign-off run give 0.45 mV at
tt, which is consistent with the 300 here.

![Offset histogram](offset_histogram.png)

The histogram holds the offset of the 300 samples at tt, from the `offset` run (transistor
level, extracted `amp_core`, schematic bias, latch and drivers). The solid line is the mean and
the dashed lines are the mean plus and minus 3 sigma.

## S-curves

The model (`doc/model.md`) gives the decision threshold of each corner from block runs on the
same netlist, and the `noise` bench gives its input-referred noise estimate. The probability of
`dout` = 1 is then a Gaussian step centred on the threshold with the noise as its sigma
(`model/scurve.py`). Each curve is drawn over 4 sigma either side of the threshold, at 41
points, both analytically and as a record of 2000 decisions a point. The records draw their
noise with Python's `random` seeded 1 to 4 for tt, ss_cold, ss_hot and ff_hot.

| Corner | Model threshold | Transistor threshold | Gain at the latch | Noise |
|---|---|---|---|---|
| tt | +0.056 mV | +0.054 mV | 59.0 | 149 uV rms |
| ss_cold | +0.018 mV | +0.015 mV | 55.5 | 132 uV rms |
| ss_hot | -0.051 mV | -0.073 mV | 56.0 | 173 uV rms |
| ff_hot | +0.234 mV | +0.210 mV | 60.3 | 180 uV rms |

The `noise` row (250 uV) and the `model_agreement` row (0.5 mV) are met at every corner. The
model threshold at tt lies 1 uV from the mean offset of the 300 samples above.

The corner list of the command takes the place of each row's own, so `model_samples`, which CI
holds at tt only, ran its 10 samples at every corner. The model's error (model minus
transistors) on those samples is:

| Corner | Samples | Mean | Sigma | \|mean\| + 3 sigma |
|---|---|---|---|---|
| tt | 10 | +0.005 mV | 0.008 mV | 0.028 mV |
| ss_cold | 10 | +0.001 mV | 0.012 mV | 0.036 mV |
| ss_hot | 10 | +0.017 mV | 0.016 mV | 0.065 mV |
| ff_hot | 9 of 10 | +0.016 mV | 0.006 mV | 0.035 mV |

Each is within the row's 0.2 mV, but signoff reports the row as not measured, because sample 3
at ff_hot gave no value (see Failures).

![S-curves](scurve.png)

The S-curves give the probability of `dout` = 1 against `vin - vth` at the four corners. They
come from the model, with its block runs on the extracted `amp_core` and the schematic bias,
latch and drivers (`model` run). Lines are analytic, and dots are the recorded fractions.

## Wake-up

The `wake` run at tt gives the wake-up time for both polarities of a 4 mV overdrive. Its deck
prints figures only, so `python3 -m iguzero.records wave` repeats the deck of the run with vin
above vth in its own folder, with `wrdata` added for out2, vamp and the logic signals. It writes
`wakeup.sp` and `wakeup.txt` there and runs ngspice with `SPICE_USERINIT_DIR` set to the run's
spice folder, as signoff does. The repeat took 11 s. The run stops about 7 ns after `valid`
rises.

| Polarity | Wake-up time |
|---|---|
| vin 4 mV above vth | 0.8675 us |
| vin 4 mV below vth | 0.8675 us |

![Wake-up](wakeup.png)

The waveform shows pd, valid and dout, and the latch inputs out2 and vamp, from pd high to just
after the first valid decision at tt. It comes from the `wake` run (transistor level, extracted
`amp_core`, schematic bias, latch and drivers, sequencer RTL). out2 sits low while the bias is
off. It settles at vamp once the sequencer enables the bias, about 0.1 us after pd falls, and
stays there through the reset cycles until the first compare.

## Supply current

The `active` bench averages the supply currents over four decisions at 5 MHz with vin
alternating 20 mV about vth. The `pd` bench gives the larger of the power-down currents with clk4
running and stopped. Both were swept in temperature with the rest of their corner fixed: tt at
1.8 V for `active`, and ff at 1.98 V with low resistors and capacitors for `pd`.

| Temperature | avdd, active | dvdd, active | avdd, power-down | dvdd, power-down |
|---|---|---|---|---|
| -40 C | 121.8 uA | 2.86 uA | 1.82 nA | 0.83 nA |
| 27 C | 150.0 uA | 3.04 uA | 2.13 nA | 54.0 nA |
| 85 C | 172.1 uA | 3.31 uA | 2.05 nA | 670 nA |
| 125 C | 186.5 uA | 3.71 uA | 3.25 nA | 2686 nA |

The `active_current` row (250 uA at tt) and the `pd_current` row (300 nA at ff_hot) hold at
every temperature of the sweep. The power-down current on dvdd is the leakage of the switch
drivers, and it rises by more than three decades from -40 to 125 C.

![Supply current](supply_current.png)

The plot shows the active currents at tt and 1.8 V, and the power-down currents at ff and
1.98 V, against temperature. It comes from the `active` and `pd` runs (transistor level,
extracted `amp_core`, schematic bias, latch and drivers, sequencer RTL).

## Failures

- In the `model` run, sample 3 of `model_samples` at ff_hot gave no value. The model's bisection
  of the latch trip found q = 0 at both ends of its probe bracket of -30 to +30 mV, because
  out2 sat 19.7 mV below vamp in that sample. At 52dbbaf the bracket was centred on zero.
  Commit c0aad5f centres it where the probe brings the latch's + input back to vamp, and the run
  has not been repeated since. This is why signoff sim exited with 1 for the `model` run. The
  nominal runs, from which the S-curves are drawn, all completed. The recentred bracket changes the
  path of the bisection. For a latch that decides alike at equal inputs that moves the trip by
  at most one bisection step (29 uV at the latch, under 1 uV at the input); the nominal runs were
  not repeated to show it.

Every other run completed, and every row that the other runs judge is met.
