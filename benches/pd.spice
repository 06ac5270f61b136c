* iguzero power-down supply current after it has decided, with clk4 running and with clk4 stopped

.include $ROOT/benches/circuit.inc

* SUPPLIES AND CONTROLS
* pd rises at 1.7 us, after four valid decisions, and clk4 stops at 3.8 us. Each current
* window starts 1 us after the event before it.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vclk clk_free 0 pulse(0 {dvdd} 24.5n 1n 1n 24n 50n)
bclk clk_src 0 v = time < 3800n ? v(clk_free) : 0
vpd pd_src 0 pwl(0 {dvdd} 59.5n {dvdd} 60.5n 0 1699.5n 0 1700.5n {dvdd})

* INPUTS
* vin and vth at opposite ends of the range, so the mux holds 1 V across its open gate
vvth vth_src 0 0.3
vvin vin_src 0 1.3

xbench avdd dvdd vin_src vth_src clk_src pd_src vin vth vamp clk4 pd dout valid harness

.tran 0.5n 5800n

.control
save i(vavdd) i(vdvdd) v(valid) v(dout)
run
meas tran decided find v(dout) at = 1690n
meas tran avdd_run avg i(vavdd) from = 2700n to = 3700n
meas tran avdd_stop avg i(vavdd) from = 4800n to = 5800n
meas tran dvdd_run avg i(vdvdd) from = 2700n to = 3700n
meas tran dvdd_stop avg i(vdvdd) from = 4800n to = 5800n
let avdd_running = -avdd_run * 1e9
let avdd_stopped = -avdd_stop * 1e9
let dvdd_running = -dvdd_run * 1e9
let dvdd_stopped = -dvdd_stop * 1e9
* A macro that had not decided vin > vth before pd rose gives no figures.
if decided < 0.9
  echo "no decision before power-down, dout = $&decided"
  quit 1
end
echo "avdd_running_na = $&avdd_running"
echo "avdd_stopped_na = $&avdd_stopped"
echo "dvdd_running_na = $&dvdd_running"
echo "dvdd_stopped_na = $&dvdd_stopped"
.endc

.end
