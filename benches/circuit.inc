* The whole circuit as the benches see it: iguzero with its sequencer and estimated wire loads,
* the bench harness of source impedances and output loads, and the standard cells of those loads.
* Every whole-circuit deck includes this file, and the offset search reads it for its own deck.
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/wire_loads.spice
.include $ROOT/spice/iguzero.spice
.include $ROOT/benches/harness.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
