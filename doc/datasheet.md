# iguzero: clocked auto-zero threshold comparator

iguzero decides once every 200 ns whether `vin` lies above `vth`. Two amplifier stages with
switched-capacitor auto-zero remove their own offset before every decision, so the comparator
needs no trim. It is a hard macro on SKY130 for the supervisor and current-limit channels of a
power-management chip, built from the kit's 1.8 V MOS devices, `cap_mim_m3_1` and
`res_high_po`, with its phase sequencer inside. It powers down to leakage and wakes up to a valid
decision on a fixed schedule of 0.87 us.

- Input-referred offset within 0.85 mV (|mean| + 3 sigma) over process, supply and temperature,
  without trim
- 5 MHz decision rate from a 20 MHz clock, 4 mV overdrive resolved after a 200 mV step
- Input and threshold anywhere from 0.3 to 1.3 V
- 162 uA from avdd while deciding, 5.5 nA in power-down at 1.98 V and 125 C
- Supplies 1.62 to 1.98 V, -40 to 125 C

## Block diagram

```
 vth --[S2 track]--+              Cfb1                    Cfb2
                   |            +--||--+                +--||--+
 vin --[S1 cmp]----+-- cap --||-+ ampin1 (-)AMP1 out1 -||-+ ampin2 (-)AMP2 out2 --(+)
                         Cin1   +--[Sfb1]--+     Cin2     +--[Sfb2]--+            StrongARM, SR -- q
                                    vamp (+) ------------------ vamp (+) -- RC ---(-)
 clk4, pd --> sequencer --> res1 res2 track cmp latch --> drivers --> switch gates, latch clock
 q --> sequencer --> dout, valid                     bias --> vbn vcn vcp vbp (both amplifiers)
```

In reset both amplifiers sit in unity feedback and `cap` follows `vth`, so Cin1 stores `vth`
minus AMP1's input level, offset included. AMP1 is released first (res1). AMP2 stays in reset
for another 25 ns and stores the step that AMP1's release leaves on out1, so neither AMP1's
offset nor its switch charge reaches the latch. After AMP2's release (res2), `cap` changes from
`vth` to `vin`, and out2 rises by about 61 times `vin - vth` within the 50 ns of compare. The
StrongARM latch compares out2 with a filtered copy of `vamp`, and the sequencer registers its
decision as `dout`.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd, avss | supply | analog | bias, input mux, amplifiers and latch |
| dvdd, dvss | supply | digital | sequencer and switch drivers; connect to the same level as avdd |
| vin | input | analog | divided rail to be supervised, 0.3 to 1.3 V |
| vth | input | analog | threshold, 0.3 to 1.3 V |
| vamp | input | analog | amplifier reference, 0.9 V, decoupled off the macro |
| clk4 | input | digital | 20 MHz clock, 50 % duty, four times the decision rate |
| pd | input | digital | power-down, active high, asserts asynchronously and releases on clk4 |
| dout | output | digital | 1 when vin > vth, 0 in power-down; changes only on a rising clk4 edge |
| valid | output | digital | high from the first decision after wake-up until pd rises |

## Input requirements

The macro is characterised with these sources and loads, which are its input requirements.

| Pin | Source or load |
|---|---|
| vin, vth | 1 kOhm source, 2 pF at the pin |
| vamp | 2 kOhm source, 10 pF of decoupling off the macro |
| clk4 | 100 Ohm source, 1 ns edges |
| pd | 1 kOhm source, 1 ns edges, held high while the supplies ramp |
| dout, valid | one standard inverter (`sky130_fd_sc_hd__inv_1`) |

Each decision cycle has eight half-slots of 25 ns, counted from a rising clk4 edge.

| Half-slot | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| res1 (AMP1 in reset) | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| res2 (AMP2 in reset) | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| track (vth on cap) | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| cmp (vin on cap) | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 |
| latch | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |

- `vth` must be within 40 mV of its final value when res1 opens (end of half-slot 2) and settled
  when res2 opens (end of half-slot 3). A threshold meets this in use.
- `vin` reaches `cap` only in compare, so a supervised rail may move at any time. Full accuracy
  needs `vin` settled at the start of compare (half-slot 5); a decision reflects `vin` as it
  settles during compare.
- `dout` is registered at the rising clk4 edge that ends half-slot 7.
- After pd falls, the sequencer passes two synchroniser flops, enables the bias, waits 12 clk4
  cycles with both amplifiers in reset, and runs decision cycles; `valid` rises with the first
  registered decision.

## Electrical characteristics

Over the four corners of the sign-off run unless stated: tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, high) and ff_hot (1.98 V, 125 C,
low). The analog core (`core`: the bias generator, the amplifier core, the latch, the switch
drivers and the wires between them) is simulated from its extracted layout, capacitance only,
and the sequencer runs as RTL with its bridges. The last column names the bench of each figure.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Offset, \|mean\| + 3 sigma | 30 mismatch samples at each corner, vth = 0.8 V | | 0.66 | 0.85 | mV | `offset`, extracted core |
| Offset, mean | 30 samples at each corner | -0.01 | 0.08 | 0.28 | mV | `offset`, extracted core |
| Decisions at 4 mV overdrive | after an opposite 200 mV step, inputs at 0.3 and 1.3 V | | all correct | | | `decide`, extracted core |
| Decisions with vin moving between the resets | vin steps in half-slot 3 | | all correct | | | `decide_late`, extracted core |
| Gain from the input to the latch | end of compare | 60.4 | 61.1 | 61.1 | V/V | `model`, block runs on the extracted core |
| Input-referred noise | estimate from `.noise`, the sampled kT/C and the latch's S-curve | 102 | 122 | 151 | uV rms | `noise`, model with block runs on the extracted core |
| Wake-up time | pd falling to the first valid, correct decision at 4 mV | | 0.868 | 0.868 | us | `wake`, extracted core |
| Active current, avdd | deciding at 5 MHz, vin alternating 20 mV about vth | 117 | 162 | 233 | uA | `active`, extracted core |
| Active current, dvdd | same run | 4.6 | 5.3 | 6.6 | uA | `active`, extracted core |
| Power-down current, avdd | after four decisions, clk4 running or stopped, the larger | 2.9 | 2.9 | 5.5 | nA | `pd`, extracted core |
| Power-down current, dvdd | same run | 0.06 | 0.07 | 5.4 | nA | `pd`, extracted core |
| Bias start-up | en rising to the bias within 1 % and both amplifiers settled | 170 | 269 | 313 | ns | `startup`, extracted cells |
| Latch regeneration | clock to q within 0.5 mV of the trip point | | 2.8 | 5.5 | ns | `latch_check`, extracted latch |
| Break-before-make, track and cmp | driver gates loaded by the core | 1.68 | 2.10 | | ns | `drivers_check`, extracted cells |
| Reset-loop phase margin, AMP1 | bench and stiff vth source, the smaller | 69.5 | 73.3 | | deg | `amp1_loop`, extracted amp_core |
| Reset-loop phase margin, AMP2 | bench and stiff vth source, the smaller | 83.1 | 83.3 | | deg | `amp2_loop`, extracted amp_core |

The power-down current on dvdd is the leakage of the switch drivers, which hold the reset and
track switches closed in power-down on HVT PMOS. It is largest at ff_hot. The behavioural
sequencer draws nothing in these runs, so its own leakage is not in the figure. The active and
power-down currents at every corner come from
`signoff sim signoff/iguzero.toml active pd --corner tt,ss_cold,ss_hot,ff_hot` on the same commit;
the sign-off rows hold the active current at tt and the power-down current at ff_hot.

### Supply current over the corners

The active avdd current while deciding at 5 MHz, from the `active` bench with the extracted core.
The four corners come from the run named above and the crossings from
`signoff run crossings/crossings.toml` (`make crossings`) on the same commit.

| Corner | Process | Supply | Temperature | Resistors and capacitors | avdd (uA) |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | 162.2 |
| ss_cold | ss | 1.62 V | -40 C | high | 116.9 |
| ss_hot | ss | 1.62 V | 125 C | high | 173.5 |
| ff_hot | ff | 1.98 V | 125 C | low | 233.5 |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | 157.2 |
| ss_hot_rc_low | ss | 1.62 V | 125 C | low | 229.2 |
| ff_hot_low_vdd | ff | 1.62 V | 125 C | low | 220.0 |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high | 175.2 |
| sf_cold | sf | 1.62 V | -40 C | typical | 129.4 |
| fs_cold | fs | 1.62 V | -40 C | typical | 131.2 |

The typical figure is 162 uA and the maximum 233 uA, at ff_hot. The bias core runs in weak
inversion, so its current follows about 1/R of the res_high_po and the low-resistor corners draw
the most.

The model of the decision threshold (`doc/model.md`) follows the transistor threshold to within
0.013 mV at every corner and to within 0.014 mV on each of 10 mismatch samples at tt.

## Typical characteristics

The four plots below come from the long records of commit 52dbbaf (`doc/records.md`), made
before the bias generator, the latch and the switch drivers were drawn and before the bias and
both amplifiers were resized. They have not been rerun on the drawn core, so their figures differ
from the table above, which is the current sign-off run (the offset histogram read 0.49 mV of
|mean| + 3 sigma at tt then, against 0.66 mV on 30 samples now).

![S-curves](scurve.png)

The probability of `dout` = 1 against `vin - vth`, from the model with its noise estimate, at each
corner.

![Offset histogram](offset_histogram.png)

The threshold of 300 mismatch samples at tt, from the transistor bisection with the extracted
core.

![Wake-up](wakeup.png)

Wake-up at tt with 4 mV of overdrive, from the `wake` bench with the extracted core.

![Supply current](supply_current.png)

Supply current against temperature: deciding at 5 MHz at the typical process and 1.8 V, from
the `active` bench, and in power-down at the fast process and 1.98 V, from the `pd` bench, both
with the extracted core.

## Layout

![core](core.png)

The analog core is drawn: `core`, 234.4 x 101.4 um, with the bias generator on the left, the
amplifier core (`amp_core`: the input mux, both capacitor arrays of 5 x 5 common-centroid units,
both amplifiers and their feedback switches) in the middle, the latch on the right, and the switch
drivers below a shielded channel of switch-gate lines, in a deep n-well of their own. Every cell
has zero DRC errors in the kit's KLayout deck and in Magic's full rules and matches its netlist in
LVS. The analog ports (`vin`, `vth`, `vamp`, `avdd`, `avss`) leave at the top edge, the digital
ones at the bottom. The sequencer is placed and routed by the kit's stock OpenROAD flow on sky130hd
(0 routing violations, worst setup slack 1.68 ns and worst hold slack 0.17 ns at the slow and fast
corners with a 5 % derate). The two are not yet assembled into one macro with its GDS and LEF.
Substrate resistance is not extracted.
