# Latch trip point of the model's block run

## What failed

The model takes the latch's trip point from a block run on the same netlist as the whole
circuit. Two first versions of that run gave trip points that the whole circuit does not have.

- With the latch's + input driven from vamp through an ideal probe source, the trip point at tt
  was +7.4 mV, against a few tenths of a millivolt in the circuit.
- With the probe in series between out2 and the latch, but the latch clocked every 75 ns and
  AMP2 left in compare for the whole bisection, the model was high by 0.03 to 0.10 mV on every
  one of 10 mismatch samples at tt (the nominal run agreed to 0.001 mV). In one sample the latch
  decided 1, 1, 1, 0 over and over for a constant input 4.4 mV above its trip point.

## Cause

- The StrongARM's kickback acts on its + input through AMP2's output impedance. An ideal source
  from vamp removes that path, so the latch trips elsewhere.
- A 50 ns reset between clocks is too short, and with AMP2 never reset the kickback of each
  decision was left on the next one. Decisions near the trip point then depended on the ones
  before.

## Fix

The block run now holds the probe source in series with the latch's + input, so that out2 still
drives it, and runs the latch in decision cycles exactly as the sequencer does (200 ns, with res1,
res2, track, cmp and latch in their half-slots, vin equal to vth). The trip point is taken as the
probe's bisection plus the mean out2 - vamp at the clock edge. Over the same 10 samples the error
is now within -0.07 and +0.02 mV.
