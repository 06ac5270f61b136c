* Wire capacitance of the runs between the cells of the drawn core, for the block benches that
* place those cells one by one. Each figure is the net's capacitance in the extraction of core
* less what the extractions of its cells hold on that net, rounded up to 1 fF.

.subckt core_wires avss vamp en q out2 vbn vcn vcp vbp
+ res1_g res1_gb res2_g res2_gb track_g track_gb cmp_g cmp_gb latch_g

* SIGNAL AND REFERENCE
cw_vamp vamp avss 5f         $ trunk to the latch
cw_out2 out2 avss 1f         $ amp_core to the latch
cw_en en avss 3f             $ bias to the bottom edge
cw_q q avss 3f               $ latch to the bottom edge

* BIAS LINES
cw_vbn vbn avss 19f
cw_vcn vcn avss 26f
cw_vcp vcp avss 26f
cw_vbp vbp avss 21f

* SWITCH GATES
cw_res1_g res1_g avss 7f
cw_res1_gb res1_gb avss 9f
cw_res2_g res2_g avss 18f
cw_res2_gb res2_gb avss 22f
cw_track_g track_g avss 6f
cw_track_gb track_gb avss 5f
cw_cmp_g cmp_g avss 7f
cw_cmp_gb cmp_gb avss 6f
cw_latch_g latch_g avss 27f

.ends core_wires
