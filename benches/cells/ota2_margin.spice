AMP2 phase margin in unity feedback with the latch input and caps2 on its output


* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
ven en 0 {vdd}
xbias avdd 0 en vbn vcn vcp vbp bias
vvamp vamp 0 0.9

* FIRST-STAGE OUTPUT
vout1 out1_src 0 0.9
rout1 out1_src out1 1k

* AMPLIFIER IN RESET
* The loop is broken at the inverting gate, which the probe drives from ampin2.
xcaps2 out1 ampin2 out2 0 caps2
xsfb2 ampin2 out2 avdd 0 avdd 0 tgate_small
vprobe ampin2 gate2 dc 0 ac 0
iprobe 0 ampin2 dc 0 ac 0
xdut avdd 0 vamp gate2 out2 vbn vcn vcp vbp ota2
xlatch avdd 0 out2 vamp 0 q latch

.control
* Middlebrook double injection: voltage run, then current run
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 3G
let tv = -v(ampin2) / v(gate2)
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
