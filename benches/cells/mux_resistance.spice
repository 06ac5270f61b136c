Input mux on-resistance of the threshold gate and of the input gate at one signal level

.param level = 0.9

vavdd avdd 0 {vdd}
vhigh high 0 {vdd}

* THRESHOLD GATE CLOSED
vvth1 vth1 0 dc {level} ac 1
vcap1 cap1 0 dc {level}
vvin1 vin1 0 dc {level}
xthreshold avdd 0 vin1 vth1 cap1 high 0 0 high mux

* INPUT GATE CLOSED
vvin2 vin2 0 dc {level} ac 1
vcap2 cap2 0 dc {level}
vvth2 vth2 0 dc {level}
xinput avdd 0 vin2 vth2 cap2 0 high high 0 mux

.control
ac lin 1 1 1
let threshold = 1 / mag(i(vcap1))
let input = 1 / mag(i(vcap2))
echo "threshold_ohm = $&threshold"
echo "input_ohm = $&input"
* Both gates are printed under the row's figure, so the row holds the larger.
echo "resistance_ohm = $&threshold"
echo "resistance_ohm = $&input"
.endc
.end
