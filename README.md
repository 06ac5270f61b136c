# iguzero

iguzero is a clocked threshold comparator with two-stage auto-zero, a hard macro on SKY130 for
the supervisor and current-limit channels of a power-management chip. It decides once every
200 ns whether `vin` lies above `vth`, removes the offset of its two amplifiers by switched-capacitor
auto-zero so that no trim is needed, powers down to leakage, and wakes up to a valid decision on
a fixed schedule.

```
                         Cin1      Cfb1                  Cin2      Cfb2
 vth --[S2 track]--+            +--||--+              +--||--+
                   +-- cap --||-+ ampin1 (-)AMP1 out1 -||-+ ampin2 (-)AMP2 out2 --(+)
 vin --[S1 cmp]----+            +--[Sfb1]--+          +--[Sfb2]--+               StrongARM, SR -- q
                                    vamp (+) ----------- vamp (+) ---- RC -----(-)
 clk4, pd --> sequencer --> res1 res2 track cmp latch --> drivers --> switch gates, latch clock
 q --> sequencer --> dout, valid                   bias --> vbn vcn vcp vbp (both OTAs)
```

During reset both amplifiers sit in unity feedback and `cap` tracks `vth`. AMP1's reset (res1) is
released 25 ns before AMP2's (res2), so AMP2 stores AMP1's injection and residue. In compare `cap`
steps from `vth` to `vin`, and out2 rises by `vin - vth` times the gain of the two stages, 64
ideally and 56 to 61 in the extracted core by the end of compare. The latch then decides and the
sequencer registers its output as `dout`.

## Results

The figures below come from `signoff run signoff/iguzero.toml` as CI makes it. The analog core
(`core`: the bias generator, the amplifier core, the latch, the switch drivers and every wire
between them) is simulated from its extracted layout, capacitance only, in every whole-circuit
bench and in the offset search. The sequencer runs as RTL through `d_cosim` with its bridges,
and estimated loads remain only on the runs from the pins and the bridges to `core`. signoff
prints the whole-circuit rows as met on the schematic because the bench's output load is the
kit's inverter, which has no layout. The noise and model rows come from the Python model in
`model/`, whose parameters are block runs on the same extracted netlist (`doc/model.md`). The
typical column is tt (1.8 V, 27 C); the worst column covers tt, ss_cold, ss_hot and ff_hot where
the row holds at every corner. decision_late_input, break_before_make, latch_regeneration,
sequencer_wrapper and model_samples are the project's own rows; a limit marked (plan) comes from
the plan's block and timing tables.

| Row | Limit | Typical | Worst (corner) |
|---|---|---|---|
| offset, \|mean\| + 3 sigma of 30 samples | 3 mV (stretch 1 mV) | 0.66 mV | 0.85 mV (ff_hot) |
| decision, wrong or missing at 4 mV after 200 mV | 0 | 0 | 0 |
| decision_late_input, vin moving between the resets | 0 | 0 | 0 |
| function, wrong or missing over wake-up and pattern | 0 | 0 | 0 |
| wakeup, pd release to the first valid decision | 2 us (stretch 1 us) | 0.868 us | 0.868 us |
| pd_current, avdd after decisions, clk4 running or stopped | 300 nA at ff_hot | | 5.5 nA (ff_hot) |
| active_current, avdd at 5 MHz | 250 uA at tt | 162 uA | |
| amp1_stability, reset-loop phase margin, bench and stiff vth source | at least 60 deg | 73.3 deg | 69.5 deg (ff_hot) |
| amp2_stability, reset-loop phase margin, bench and stiff vth source | at least 60 deg | 83.3 deg | 83.1 deg (ff_hot) |
| bias_startup, en to bias within 1 % and OTAs settled | 500 ns | 269 ns | 313 ns (ss_cold) |
| bias_ramp_startup, current after a 20 us ramp over reference | 0.98 to 1.02 | 1.000 | 1.000 |
| break_before_make, track and cmp driver gates loaded by the core | at least 1 ns (plan) | 2.10 ns | 1.68 ns (ff_hot) |
| latch_regeneration, clock to q within 0.5 mV of the trip point | 25 ns (plan) | 2.81 ns | 5.55 ns (ss_cold) |
| sequencer_wrapper, phase-table errors through d_cosim and its bridges | 0 | 0 | 0 |
| logic_bench and logic_reset, Icarus | 0 | 0 | |
| noise, model estimate from .noise, the sampled kT/C and the latch's S-curve | 250 uV | 122 uV | 151 uV (ff_hot) |
| model_agreement, model threshold minus transistors | within 0.5 mV | +0.005 mV | +0.013 mV (ff_hot) |
| model_samples, the same on 10 samples at tt, \|mean\| + 3 sigma | within 0.2 mV | 0.023 mV | |
| flow_setup_slow and flow_setup_fast, sequencer after routing, 5 % derate | at least 0 | | 1.68 ns (slow), 3.90 ns (fast) |
| flow_hold_slow and flow_hold_fast | at least 0 | | 0.63 ns (slow), 0.17 ns (fast) |
| flow_violations, routing DRC of the sequencer | 0 | 0 | |

In the same power-down run the switch drivers draw 5.4 nA from dvdd at ff_hot (2.7 uA before
their holding stages moved to HVT PMOS). No row of the specification judges that current. While
deciding at tt, dvdd carries 5.3 uA.

`signoff/pending` lists rows not met yet and parts not built. No row is unmet; it names the two
parts not built yet, the macro `iguzero` with the routed sequencer beside `core`, and the
differential variant. The datasheet is
`doc/datasheet.md`, and the long records made outside CI are in `doc/records.md`.

## Layout

![core](doc/core.png)

`core` is 234 x 101 um and holds every analog block of the macro. `amp_core` sits in the middle,
its signal running from left to right through the input mux, caps1, AMP1 with its feedback
switch below it, caps2 and AMP2 with its switch. The bias generator is on its left across a
corridor that takes `vin`, `vth`, `vamp` and the four bias risers up to the top edge, and the
latch is on its right, taking `out2` and `vamp` straight across. The switch drivers sit under
`amp_core`, in a deep n-well ringed by n-well on `dvdd` with their p-well tapped to `dvss`, below
a channel of the nine switch-gate and latch-clock lines with an `avss` shield on either side.
The analog ports leave at the top edge and the digital ones at the bottom.

Each cell is drawn by a short Magic script in `layout/`, and `signoff/amp_core.toml` holds every
drawn cell to zero DRC errors (the kit's KLayout deck and Magic's full rules), an LVS match and
one row on the cell alone. The figures come from the extracted cells, in the run of
`signoff run signoff/amp_core.toml` on the same commit, at tt, ss_cold, ss_hot, ff_hot and the two
hot, low-supply crossings with low resistors.

| Cell | Size (um) | Row | Limit | Worst (corner) |
|---|---|---|---|---|
| core | 234.4 x 101.4 | core_gain, pins to out2 at the end of compare, and core_decisions | at least 50 (plan), 0 wrong | 56.6 (ss_hot), 0 |
| amp_core | 179.4 x 65.8 | amp_core_gain, pins to out2 at the end of compare | at least 50 (plan) | 56.5 (ss_cold) |
| bias | 17.2 x 50.0 | bias_settle, en to the bias within 1 % with both amplifiers in reset | at most 500 ns | 313 ns (ss_cold) |
| latch | 24.2 x 66.0 | latch_regeneration, clock to q within 0.5 mV of the trip point | at most 25 ns (plan) | 5.55 ns (ss_cold) |
| drivers | 66.8 x 18.4 | break_before_make, track and cmp gates loaded by the core | at least 1 ns (plan) | 1.68 ns (ff_hot) |
| ota1 | 24.7 x 50.5 | ota1_gain, AMP1 open-loop DC gain | at least 60 dB (plan) | 68.5 dB (ss_hot_rc_low) |
| ota2 | 19.5 x 25.6 | ota2_margin, AMP2 in unity feedback with Sfb2, caps2 and the latch | at least 60 deg | 70.9 deg (ss_hot_rc_low) |
| tgate | 5.0 x 4.7 | sfb1_resistance, at 0.9 V | at most 15 kOhm | 12.7 kOhm (ss_cold) |
| tgate_small | 5.0 x 3.7 | sfb2_resistance, at 0.9 V | at most 31 kOhm | 26.0 kOhm (ss_cold) |
| mux | 18.1 x 5.7 | mux_resistance, at 0.3, 0.9 and 1.3 V | at most 2.5 kOhm | 2.12 kOhm (ss_cold, 0.9 V) |
| caps1 | 62.9 x 55.6 | caps1_ratio, Cin1 over Cfb1 | 7.84 to 8.16 | 7.99 |
| caps2 | 43.1 x 35.8 | caps2_ratio, Cin2 over Cfb2 | 7.84 to 8.16 | 7.96 |

The capacitor arrays are 5 x 5 common-centroid arrays with Cfb in the centre, the eight Cin units
around it and sixteen dummies in the ring, each unit with the same stubs. The OTA input pairs and
the latch's input pair and clocked tail are common centroid with end dummies, the latch's two
halves and its SR latch are mirror images, and the bias mirror units are interdigitated with
dummies, with the start-up devices apart. An extraction of the drivers beside an `avss` tap gives
`avss`, `dvss` and `dvdd` as three nets, so LVS of `core` keeps the two grounds apart. The planted
fault `core_drivers_on_avdd` straps the drivers' supply and well ring to `avdd` and must fail LVS
of `core`. Each block's shortest bench was also run at the crossings of the specification's
ranges; `doc/crossings.md` records the figures, with every row met.

## Pins

| Pin | Dir | Function |
|---|---|---|
| avdd, avss | supply | 1.62 to 1.98 V, bias, mux, amplifiers and latch |
| dvdd, dvss | supply | 1.62 to 1.98 V, sequencer and switch drivers |
| vin | in | divided rail, 0.3 to 1.3 V |
| vth | in | threshold, 0.3 to 1.3 V |
| vamp | in | amplifier reference, 0.9 V |
| clk4 | in | 20 MHz, four times the decision rate |
| pd | in | power-down, active high, asynchronous assertion |
| dout | out | 1 when vin > vth, 0 in power-down |
| valid | out | high from the first decision after wake-up until pd rises |

## Use

The sign-off command `signoff` must be installed. It judges every row of the configurations in
`signoff/`, and only a run whose last line is SIGNOFF PASS is signed off. Rows not met yet stand
in `signoff/pending` with their figures.

```
make sim        # the whole circuit at the typical corner, printing each decision
make test       # the Python tests, then signoff run on every configuration in signoff/
make flow       # the sequencer through the stock OpenROAD flow, with its slack and violations
make crossings  # each block's shortest bench at the crossings, outside CI
make records    # 300-sample offset histogram and the model's S-curves, outside CI
make plots      # the datasheet's plots from the records and from bench runs
make pictures   # doc/core.png from the layout
```

`make netlist` netlists the schematics in `xschem/` into `build/`, `make layout` runs the Magic
scripts in `layout/` into `build/layout/`, and `make rtl` builds the sequencer for Icarus.
Magic, netgen, KLayout, xschem, ngspice, Icarus Verilog, Yosys and OpenROAD must be on the path,
and `FLOW_HOME` must point at the OpenROAD flow scripts, whose stock sky130hd platform takes the
sequencer through synthesis, placement and routing (`flow/config.mk`, `flow/constraint.sdc`).
Continuous integration runs `.ci/run`.
