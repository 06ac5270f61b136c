AMP1 open-loop DC gain with inp, inn and out at 0.9 V

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
ven en 0 {vdd}
xbias avdd 0 en vbn vcn vcp vbp bias

* AMPLIFIER
* The inductor closes the loop only at DC and holds out and inn at vamp. The capacitor
* grounds inn for AC, and the drive on inp then meets the open-loop gain.
vinp inp 0 dc 0.9 ac 1
xdut avdd 0 inp inn out vbn vcn vcp vbp ota1
lhold out inn 1e9
chold inn 0 1

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
ac dec 10 1 100
let gain = vdb(out)
let gain_db = gain[0]
echo "gain_db = $&gain_db"
.endc
.end
