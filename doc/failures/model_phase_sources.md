# Phase sources of the model's release run

## What failed

With the latch's trip point taken in decision cycles, the model was still high by 0.02 to
0.05 mV at tt, and the release run put out2 - vamp at the latch about 2 mV above the level of
the whole circuit for the same input (sample 2 at tt: 2.86 mV against 0.88 mV).

## Cause

The release run drove the phases from PWL sources in place of the sequencer. The threshold gate's
charge at the change from track to compare then kicked out1 by -16.9 mV in the run, against
-10.6 mV in the whole circuit, although the driver outputs of both runs had the same edges
within 0.1 ns. The same deck with a maximum time step of 20 ps kicked out1 by -10.9 mV, so the
PWL run had resolved the kick with steps that were too coarse. The whole circuit, whose phases
come through XSPICE bridges, took its steps around the edges from those bridges and was already
close to the fine result.

## Fix

The release run keeps the sequencer's own subcircuit and bridges and replaces only its RTL, by
a `d_source` that plays a file of phase states. Over 10 samples at tt the model now follows the
transistors to within -0.008 and +0.014 mV.
