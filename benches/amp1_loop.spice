AMP1 reset loop gain with its switch, capacitor arrays and second stage

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
ven en 0 {vdd}
xbias avdd 0 en vbn vcn vcp vbp bias
vvamp vamp_src 0 0.9
rvamp vamp_src vamp 2k
cvamp vamp 0 10p

* THRESHOLD THROUGH THE MUX
* The closed threshold gate is modelled by its on-resistance.
vvth vth_src 0 0.9
rvth vth_src vth 1k
cvth vth 0 2p
rmux vth cap 1k

* FIRST STAGE IN RESET
* The loop is broken at the inverting gate, which the probe drives from ampin1.
xcaps1 cap ampin1 out1 0 caps1
xsfb1 ampin1 out1 avdd 0 avdd 0 tgate
vprobe ampin1 gate1 dc 0 ac 0
iprobe 0 ampin1 dc 0 ac 0
xamp1 avdd 0 vamp gate1 out1 vbn vcn vcp vbp ota1

* SECOND STAGE IN RESET
xcaps2 out1 ampin2 out2 0 caps2
xamp2 avdd 0 vamp ampin2 out2 vbn vcn vcp vbp ota2
xsfb2 ampin2 out2 avdd 0 avdd 0 tgate_small
xlatch avdd 0 out2 vamp 0 q latch

* WIRE ESTIMATES
cw_cap cap 0 10f
cw_ampin1 ampin1 0 5f
cw_out1 out1 0 15f
cw_ampin2 ampin2 0 5f
cw_out2 out2 0 15f

.control
* Middlebrook double injection: voltage run, then current run
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 3G
let tv = -v(ampin1) / v(gate1)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 3G
let ti = (1 - i(vprobe)) / i(vprobe)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf when loop_db = 0
meas ac phase_ugf find loop_deg when loop_db = 0
let pm = 180 + phase_ugf
let dc_gain = loop_db[0]
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain"
.endc
.end
