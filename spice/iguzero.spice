* iguzero: analog core with its sequencer

.subckt iguzero avdd avss dvdd dvss vin vth vamp clk4 pd dout valid
xsequencer dvdd dvss clk4 pd q en res1 res2 track cmp latch dout valid sequencer
xcore avdd avss dvdd dvss vin vth vamp en res1 res2 track cmp latch q core
xwires avss dvss vin vth vamp en q res1 res2 track cmp latch wire_loads
.ends iguzero
