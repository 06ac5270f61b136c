current_design sequencer

# CLOCK
# Both edges of clk4 launch and capture, so rise-to-fall paths get half of the 50 ns period.
create_clock -name clk4 -period 50.0 -waveform {0.0 25.0} [get_ports clk4]
set_clock_uncertainty -setup 0.2 [get_clocks clk4]
set_clock_uncertainty -hold 0.05 [get_clocks clk4]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Every port stays inside the macro. The inputs come from the pin wiring and the SR latch,
# and the outputs drive the small first inverters of the switch drivers over a short wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DECISION INPUT
# q comes from the SR latch behind the StrongARM, whose clock rises with the falling edge
# of clk4. The input delay counts from that edge and leaves the 5 ns before the rising
# edge that samples q for the wire and the input path.
set_input_delay -clock clk4 -clock_fall -max 20.0 [get_ports q]
set_input_delay -clock clk4 -clock_fall -min 1.0 [get_ports q]

# POWER-DOWN
# pd asserts asynchronously and its release passes the synchroniser, so the paths to the
# asynchronous pins are bounded in time rather than against an edge. Their removal and
# hold checks are false paths because every register but the synchroniser's first stage
# is loaded with its reset value until the synchroniser lets go. The gates from pd to the
# outputs keep the 5 ns of the phase outputs below.
set_input_delay -clock clk4 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports pd]

# PHASE OUTPUTS
# A half-slot lasts 25 ns only if every phase follows its clock edge closely. The output
# delay of 20 ns from either edge leaves 5 ns from the edge to the port, clock tree included.
set outputs [all_outputs]
set_output_delay -clock clk4 -max 20.0 $outputs
set_output_delay -clock clk4 -min 0.0 $outputs
set_output_delay -clock clk4 -clock_fall -max 20.0 -add_delay $outputs
set_output_delay -clock clk4 -clock_fall -min 0.0 -add_delay $outputs
