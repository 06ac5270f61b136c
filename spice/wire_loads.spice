* Estimated wire capacitance of the runs outside the drawn core: from the macro's pins and
* from the sequencer's bridges to the edge of core, whose own wires come from its extraction.

.subckt wire_loads avss dvss vin vth vamp en q res1 res2 track cmp latch

* PINS
cw_vin vin avss 10f          $ pin
cw_vth vth avss 10f          $ pin
cw_vamp vamp avss 10f        $ pin

* SEQUENCER
cw_en en dvss 5f
cw_q q dvss 5f
cw_res1 res1 dvss 5f
cw_res2 res2 dvss 5f
cw_track track dvss 5f
cw_cmp cmp dvss 5f
cw_latch latch dvss 5f

.ends wire_loads
