# Power-down current of the latch at the slow corner

## What failed

A run of the `pd` bench at every corner, made for the datasheet, read 1295 nA on avdd at ss_hot
and 38 nA at ss_cold, against 3.2 nA at ff_hot. The power-down row holds only ff_hot, 1.98 V and
125 C, where the leakage of a normal circuit is largest, so no row had failed.

## Cause

In power-down the StrongARM's outputs sit at avdd, and the HVT PMOS of each output inverter
(MBPP, MBPM) has Vgs = 0. At W = 0.42 um and L = 0.5 um the kit's ss model of
`pfet_01v8_hvt` gives such a device a threshold of -0.23 V at 125 C, so each one passed 0.65 uA
into its NMOS. A sweep of the same model at W = 0.42, 0.55, 0.64 and 1 um and L = 0.35, 0.5 and
1 um found no other size that leaks more than a few picoamperes, at tt, ss and ff.

## Fix

MBPP and MBPM are 0.55 um wide. The `pd` bench now reads 3.2 nA on avdd at ss_hot.
