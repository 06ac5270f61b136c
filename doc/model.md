# Threshold and noise model

The model in `model/` predicts the decision threshold of iguzero (the input difference
vin - vth at which dout turns to 1) and its input-referred noise from a handful of block
figures. Every figure comes from a block run at the corner, and with mismatch from the same
sample, of the very netlist that the whole circuit uses: the flat extraction of the drawn `core`
(bias, amplifier core, latch and drivers with the wires between them). No figure is typed in
from an earlier run.

## Threshold

At the latch clock edge, 50 ns after compare begins, the latch decides 1 when out2 - vamp
exceeds its own trip point V_L. Each part of out2 - vamp is a block figure or follows from one:

    out2 - vamp = V_2r + dV_2 (1 - exp(-75 ns / tau2)) + dV_c
                  - G_2 u_1 (1 + tau2r / tau1) h(75 ns) + G (vin - vth)

    G = G_1 G_2 h(50 ns)
    h(t) = 1 - (tau1 exp(-t / tau1) - tau2 exp(-t / tau2)) / (tau1 - tau2)

    threshold = (V_L - V_2r - dV_2 (1 - exp(-75 ns / tau2)) - dV_c
                 + G_2 u_1 (1 + tau2r / tau1) h(75 ns)) / G

| Symbol | Block figure | Run |
|---|---|---|
| G_1, G_2 | closed-loop gain of each stage in compare (cap to out1, out1 to out2), at 1 MHz | small-signal |
| tau1, tau2 | 1 / (2 pi f_3dB) of each stage's closed-loop response in compare | small-signal |
| tau2r | 1 / (2 pi f_c) of AMP2's reset loop, which follows out1 until res2 opens | small-signal |
| u_1 | what out1 still has to move 25 ns after res1 opens (Sfb1's charge and AMP1's reset residue) | release |
| dV_2 | out2 step when res2 opens (Sfb2's charge), settled | release |
| dV_c | out2 step from the mux's change from track to compare, at the latch instant | release |
| V_2r | out2 - vamp in reset: AMP2's offset with its finite-gain residue | release |
| V_L | out2 - vamp at which the latch turns to 1 in a decision cycle | release |

The finite gain of the amplifiers enters through G_1, G_2 and V_2r. AMP1's own offset and
finite-gain residue sit on out1 before res1 opens and AMP2 stores them, so only u_1, the part of
AMP1's release still unsettled when res2 opens, reaches the latch. AMP2 follows out1 in reset a
time constant behind, so it stores u_1 tau2r / tau1 less than out1 has reached. An error e that
AMP1 carries into reset from the previous decision decays with AMP1's reset-loop time constant for
75 ns, and what is left on ampin1 at res1 moves out1 by -e (1 + G_1), of which exp(-25 ns / tau1)
adds to u_1. In the threshold search that part is well under a microvolt.

## Noise

ngspice has no periodic noise analysis, so the noise figure is an estimate. It combines `.noise`
of the amplifiers in their reset and compare configurations with the sampled kT/C and the latch's
own decision noise. A noise that
is sampled twice, once as AMP2 stores out1 at res2 and once at the latch 75 ns later, is weighted
by the transfer of that difference, |1 - exp(-j w 75 ns)|^2, and not by doubling a wide-band
integral. The terms add in root-sum-square.

| Term | Estimate |
|---|---|
| cap | sqrt(2 kT / Cin1): cap tracks vth until res2 and vin at the latch |
| amp1_compare | sqrt(integral of \|H_21\|^2 S_out1 \|1 - exp(-j w 75 ns)\|^2 df) / (G_1 G_2) |
| amp2_compare | sqrt(integral of (S_out2 - \|H_21\|^2 S_out1) df) / G, sampled once at the latch |
| ampin1_reset | reset-phase noise on ampin1 x (Cin1 + Cfb1) / Cfb1 x exp(-25 ns / tau1) / G_1 |
| cin2_reset | sqrt(kT / Cin2) x (Cin2 + Cfb2) / Cfb2 / G |
| latch | sigma_L / G, the latch's decision noise at its input over the gain at the latch |

S_out1 and S_out2 are the compare-phase output densities with cap held at ac ground, so that the
noise of the mux and of the sources, which is the kT/C of cap, is not counted twice. H_21 is
out2/out1 from the same run. Cin1, Cfb1, Cin2 and Cfb2 come from the capacitors of the netlist
(the MIM units and the extracted coupling between the same nets), simulated at the corner.

### Latch noise

ngspice's devices make no noise in transient, so `iguzero/latch_noise.py` measures sigma_L on
the latch alone at the corner of the run, with out2 modelled by 20 kOhm and 65 fF on `inp` as in
`latch_check` and `vamp` from 2 kOhm and 10 pF. Both source resistors are noiseless, because
AMP2's noise is counted apart.

- `.noise` in the integration state gives the input-referred density. The clock is high and
  `out_p` and `out_m` are tied to avdd by noiseless 100 Ohm resistors, so the cross-coupled pair
  cannot regenerate and the input pair carries its whole tail current, as at the start of a
  decision. The density holds the input pair's thermal floor and flicker noise and, below about
  30 MHz, the noise of the reference filter's resistor.
- A seeded S-curve gives sigma_L. A PWL source in series with `inp` carries Gaussian noise with
  that density, drawn by NumPy with a fixed seed, from about 12 kHz up to 3 GHz in samples 50 ps
  apart. The latch is clocked as in a decision cycle and reads 400 decisions at 25 overdrives
  within 2.4 mV of its trip point, in random order, and a probit fit of the decisions gives
  sigma_L with its standard error (about 10 %).

Above a few GHz the input-referred density rises, because the input gate drives the tail and the
drains through its capacitances, and noise put on the gate there reaches the decision in ways
that channel noise does not. The source therefore stops at 3 GHz, where the density is within 1.2
times its floor at every corner; the run fails beyond 1.41. Cutoffs of 2, 3 and 5 GHz gave 631,
621 and 622 uV at ss_hot on the same draw. The floor is about 2.2 times the long-channel figure
of the input pair (15.2 against 7.0 nV/rtHz at tt), mostly from the kit's channel-noise model.
The term is an estimate: the density is taken at the start of integration, and the noise of the
clocked tail and of the regenerating pair enters only through it.

## Block runs

The rig is the whole circuit with the same devices in the same order, so a mismatch sample draws
the same values as in the threshold search. Only these are changed:

- the sequencer's RTL is replaced, by DC sources in the small-signal run and by a file of phase
  states, played through the sequencer's own bridges, in the release run
- both reset loops are broken at the amplifier's input gate by a 0 V source that carries the
  loop-gain probes
- 100 MOhm across Cfb1 and Cfb2 holds the reset operating point in compare
- a probe source sits in series with the latch's + input
- the bench's source resistors are noiseless in the noise runs

Three runs make the block figures:

- Release run (transient): res1 opens after the bias has settled, res2 200 ns later, track then
  changes to compare, and 13 decision cycles follow as the sequencer runs them with vin = vth,
  while the latch probe is bisected.
- Small-signal run: the reset and compare operating points (out1 and out2 must stay within 5 mV of
  their reset values in compare), the four loop gains (reset and compare, AMP1 and AMP2), the
  closed-loop responses, and `.noise` of ampin1 in reset and of out1 and out2 in compare. The
  same run checks that the poly resistors of the latch's reference filter and of the bias make
  noise.
- Capacitor run: the capacitors between cap and ampin1, ampin1 and out1, out1 and ampin2, ampin2
  and out2, read from the netlist.

The `model` bench prints the threshold error, model minus transistors, where the transistor
threshold is the offset search of the whole circuit (one ngspice process, bisection over 11
decision cycles). The `noise` bench prints `noise_uv` with every term.

## Agreement with the transistors

The figures below come from the CI run of `signoff run signoff/iguzero.toml`, with the extracted
core.

| Corner | Model (mV) | Transistors (mV) | Error (mV) | Gain at the latch |
|---|---|---|---|---|
| tt | +0.056 | +0.054 | +0.002 | 59.0 |
| ss_cold | +0.018 | +0.015 | +0.003 | 55.5 |
| ss_hot | -0.051 | -0.073 | +0.022 | 56.0 |
| ff_hot | +0.235 | +0.210 | +0.025 | 60.3 |

On 10 mismatch samples at tt the transistor thresholds spread from -0.15 to +0.37 mV, and the
model follows each to within -0.008 and +0.015 mV. The project row model_samples holds |mean| +
3 sigma of that error within 0.2 mV, and the run reads 0.027 mV. A model that returns zero scores
about 0.6 mV on the same samples.

| Corner | cap | amp1_compare | amp2_compare | ampin1_reset | cin2_reset | Total (uV rms) |
|---|---|---|---|---|---|---|
| tt | 88.7 | 111.5 | 25.3 | 31.9 | 18.6 | 149.4 |
| ss_cold | 73.4 | 93.9 | 23.0 | 49.7 | 16.3 | 132.2 |
| ss_hot | 95.9 | 126.3 | 30.6 | 56.9 | 21.1 | 172.5 |
| ff_hot | 109.2 | 136.7 | 29.9 | 21.0 | 22.6 | 180.2 |

## Known differences

- The model puts out2 - vamp at the latch 0.2 to 0.3 mV below the level that the release run's
  decision cycles read for vin = vth, in every sample. Over the gain of about 59 this is about
  0.005 mV at the input, and it is the largest part of the remaining error.
- A deck of a signoff run that is rerun by hand must see the run's `.spiceinit`
  (`SPICE_USERINIT_DIR` set to the run's spice folder). Without it ngspice leaves its HSPICE
  compatibility mode, and a mismatch sample draws other values.
