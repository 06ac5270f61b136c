* Estimated wire capacitance of the runs outside the drawn amp_core: from the macro's pins,
* the bias generator, the drivers and the latch to the edge of amp_core, whose own wires come
* from its extraction. Each line names the block at the far end of the run.

.subckt wire_loads avss vin vth vamp en q out2 vbn vcn vcp vbp
+ res1_g res1_gb res2_g res2_gb track_g track_gb cmp_g cmp_gb latch_g

* INPUTS
cw_vin vin avss 10f          $ pin
cw_vth vth avss 10f          $ pin
cw_vamp vamp avss 30f        $ pin, latch
cw_en en avss 5f             $ bias
cw_q q avss 5f               $ latch

* SIGNAL PATH
cw_out2 out2 avss 15f        $ latch

* BIAS LINES
cw_vbn vbn avss 20f          $ bias
cw_vcn vcn avss 20f          $ bias
cw_vcp vcp avss 20f          $ bias
cw_vbp vbp avss 20f          $ bias

* SWITCH GATES
cw_res1_g res1_g avss 10f    $ drivers
cw_res1_gb res1_gb avss 10f  $ drivers
cw_res2_g res2_g avss 5f     $ drivers
cw_res2_gb res2_gb avss 5f   $ drivers
cw_track_g track_g avss 10f  $ drivers
cw_track_gb track_gb avss 10f $ drivers
cw_cmp_g cmp_g avss 10f      $ drivers
cw_cmp_gb cmp_gb avss 10f    $ drivers
cw_latch_g latch_g avss 10f  $ drivers, latch

.ends wire_loads
