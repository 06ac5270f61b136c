* drivers check: edges, complement skew and break-before-make with the real switch loads

.param half = 'dvdd/2'
.param low = 'dvdd*0.1'
.param high = 'dvdd*0.9'

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* PHASES
* One decision cycle of the sequencer from 200 ns, with 1 ns edges as from its bridges
vres1 res1 0 pwl(0 {dvdd} 75n {dvdd} 76n 0 200n 0 201n {dvdd} 275n {dvdd} 276n 0 400n 0 401n {dvdd})
vres2 res2 0 pwl(0 {dvdd} 100n {dvdd} 101n 0 200n 0 201n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd})
vtrack track 0 pwl(0 {dvdd} 125n {dvdd} 126n 0 200n 0 201n {dvdd} 325n {dvdd} 326n 0 400n 0 401n {dvdd})
vcmp cmp 0 pwl(0 0 125n 0 126n {dvdd} 200n {dvdd} 201n 0 325n 0 326n {dvdd} 400n {dvdd} 401n 0)
vlatch latch 0 pwl(0 0 175n 0 176n {dvdd} 200n {dvdd} 201n 0 375n 0 376n {dvdd} 400n {dvdd} 401n 0)

xdut dvdd 0 res1 res2 track cmp latch res1_g res1_gb res2_g res2_gb track_g track_gb cmp_g cmp_gb latch_g drivers

* LOADS
* The switch gates are loaded by the amplifier core with its own gate wires, and by the
* runs of the drawn core from the drivers to amp_core and the latch.
.include $ROOT/benches/core_wires.spice
ven en 0 {vdd}
xbias avdd 0 en vbn vcn vcp vbp bias
vvamp vamp 0 0.9
vvin vin_src 0 0.3
rvin vin_src vin 1k
cvin vin 0 2p
vvth vth_src 0 1.3
rvth vth_src vth 1k
cvth vth 0 2p
xcore avdd 0 vin vth vamp vbn vcn vcp vbp track_g track_gb cmp_g cmp_gb
+ res1_g res1_gb res2_g res2_gb out2 amp_core
xlatch avdd 0 out2 vamp latch_g q latch
xwires 0 vamp en q out2 vbn vcn vcp vbp res1_g res1_gb res2_g res2_gb
+ track_g track_gb cmp_g cmp_gb latch_g core_wires

.tran 0.02n 450n

* BREAK-BEFORE-MAKE
* The gap runs from the last gate of the opening switch reaching 10 % of its swing to the first
* gate of the closing switch leaving 10 % of its own.
.meas tran tg_off when v(track_g)=low fall=1 td=300n
.meas tran tgb_off when v(track_gb)=high rise=1 td=300n
.meas tran cg_on when v(cmp_g)=low rise=1 td=300n
.meas tran cgb_on when v(cmp_gb)=high fall=1 td=300n
.meas tran gap_cmp_ns param='(min(cg_on,cgb_on)-max(tg_off,tgb_off))*1e9'
.meas tran cg_off when v(cmp_g)=low fall=1 td=390n
.meas tran cgb_off when v(cmp_gb)=high rise=1 td=390n
.meas tran tg_on when v(track_g)=low rise=1 td=390n
.meas tran tgb_on when v(track_gb)=high fall=1 td=390n
.meas tran gap_track_ns param='(min(tg_on,tgb_on)-max(cg_off,cgb_off))*1e9'
.meas tran gap_ns param='min(gap_cmp_ns,gap_track_ns)'

* COMPLEMENT SKEW
.meas tran skew_res1 trig v(res1_g) val=half fall=1 td=250n targ v(res1_gb) val=half rise=1 td=250n
.meas tran skew_res2 trig v(res2_g) val=half fall=1 td=250n targ v(res2_gb) val=half rise=1 td=250n
.meas tran skew_track trig v(track_g) val=half fall=1 td=300n targ v(track_gb) val=half rise=1 td=300n
.meas tran skew_cmp trig v(cmp_g) val=half rise=1 td=300n targ v(cmp_gb) val=half fall=1 td=300n
.meas tran skew_res1_back trig v(res1_g) val=half rise=1 td=390n targ v(res1_gb) val=half fall=1 td=390n
.meas tran skew_track_back trig v(track_g) val=half rise=1 td=390n targ v(track_gb) val=half fall=1 td=390n
.meas tran skew_ps param='1e12*max(max(max(abs(skew_res1),abs(skew_res2)),max(abs(skew_track),abs(skew_cmp))),max(abs(skew_res1_back),abs(skew_track_back)))'

* EDGES
* 10 to 90 % on the heaviest loads
.meas tran edge_cmp_gb trig v(cmp_gb) val=high fall=1 td=300n targ v(cmp_gb) val=low fall=1 td=300n
.meas tran edge_res1_g trig v(res1_g) val=high fall=1 td=250n targ v(res1_g) val=low fall=1 td=250n
.meas tran edge_latch_g trig v(latch_g) val=low rise=1 td=350n targ v(latch_g) val=high rise=1 td=350n
.meas tran edge_ps param='1e12*max(max(edge_cmp_gb,edge_res1_g),edge_latch_g)'

* DELAY
.meas tran delay_latch trig v(latch) val=half rise=1 td=350n targ v(latch_g) val=half rise=1 td=350n
.meas tran delay_cmp trig v(cmp) val=half rise=1 td=300n targ v(cmp_g) val=half rise=1 td=300n
.meas tran delay_latch_ns param='delay_latch*1e9'
.meas tran delay_cmp_ns param='delay_cmp*1e9'

.end
