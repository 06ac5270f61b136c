Gain of the amplifier core from the input pins to out2 at the end of compare

.param overdrive = 4m
.include $ROOT/benches/core_wires.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ven en 0 {vdd}
xbias avdd 0 en vbn vcn vcp vbp bias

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
* Two decision cycles of the sequencer, with 1 ns edges as from its bridges
vres1 res1 0 pwl(0 {vdd} 75n {vdd} 76n 0 200n 0 201n {vdd} 275n {vdd} 276n 0)
vres2 res2 0 pwl(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
vtrack track 0 pwl(0 {vdd} 125n {vdd} 126n 0 200n 0 201n {vdd} 325n {vdd} 326n 0)
vcmp cmp 0 pwl(0 0 125n 0 126n {vdd} 200n {vdd} 201n 0 325n 0 326n {vdd})
vlatch latch 0 pwl(0 0 175n 0 176n {vdd} 200n {vdd} 201n 0)
xdrivers dvdd 0 res1 res2 track cmp latch res1_g res1_gb res2_g res2_gb track_g track_gb
+ cmp_g cmp_gb latch_g drivers

* CORE AND ITS LOADS
xcore avdd 0 vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb
+ res1_g res1_gb res2_g res2_gb out2 amp_core
xlatch avdd 0 out2 vamp latch_g q latch
xwires 0 vamp en q out2 vbn vcn vcp vbp res1_g res1_gb res2_g res2_gb
+ track_g track_gb cmp_g cmp_gb latch_g core_wires

.control
save v(out2)
tran 0.2n 376n
meas tran high find v(out2) at = 374n
alterparam overdrive = -4m
reset
tran 0.2n 376n
meas tran low find v(out2) at = 374n
let gain = (tran1.high - low) / 8m
echo "out2_high_v = $&tran1.high"
echo "out2_low_v = $&low"
echo "gain = $&gain"
.endc
.end
