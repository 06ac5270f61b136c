Gain of the drawn core from the input pins to out2 at the end of compare, and its decisions

.param overdrive = 4m

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ven en_src 0 pwl(0 0 5n 0 6n {vdd})
ren en_src en 1k

* INPUTS
vvamp vamp_src 0 0.9
rvamp vamp_src vamp 2k
cvamp vamp 0 10p
vvth vth_src 0 0.8
rvth vth_src vth 1k
cvth vth 0 2p
vvin vin_src 0 {0.8 + overdrive}
rvin vin_src vin 1k
cvin vin 0 2p

* PHASES
* The bias settles for 600 ns with both amplifiers in reset, as after wake-up, then two
* decision cycles follow with 1 ns edges as from the sequencer's bridges.
vres1 res1 0 pwl(0 {vdd} 675n {vdd} 676n 0 800n 0 801n {vdd} 875n {vdd} 876n 0)
vres2 res2 0 pwl(0 {vdd} 700n {vdd} 701n 0 800n 0 801n {vdd} 900n {vdd} 901n 0)
vtrack track 0 pwl(0 {vdd} 725n {vdd} 726n 0 800n 0 801n {vdd} 925n {vdd} 926n 0)
vcmp cmp 0 pwl(0 0 725n 0 726n {vdd} 800n {vdd} 801n 0 925n 0 926n {vdd})
vlatch latch 0 pwl(0 0 775n 0 776n {vdd} 800n {vdd} 801n 0 975n 0 976n {vdd})

xcore avdd 0 dvdd 0 vin vth vamp en res1 res2 track cmp latch q core
xload q 0 0 dvdd dvdd q_b sky130_fd_sc_hd__inv_1

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
save v(xcore.out2) v(q) v(avdd)
tran 0.2n 990n
meas tran high find v(xcore.out2) at = 974n
meas tran q_high find v(q) at = 990n
alterparam overdrive = -4m
reset
tran 0.2n 990n
meas tran low find v(xcore.out2) at = 974n
meas tran q_low find v(q) at = 990n
let gain = (tran1.high - low) / 8m
let half = v(avdd)[0] / 2
let wrong = (tran1.q_high lt half) + (q_low gt half)
echo "out2_high_v = $&tran1.high"
echo "out2_low_v = $&low"
echo "gain = $&gain"
echo "wrong = $&wrong"
.endc
.end
