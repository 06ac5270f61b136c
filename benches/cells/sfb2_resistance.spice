Sfb2 on-resistance with both terminals at 0.9 V and the gates at the rails

vavdd avdd 0 {vdd}
von on 0 {vdd}
von_b on_b 0 0

* A small-signal drive on a, with b held at the same level.
va a 0 dc 0.9 ac 1
vb b 0 dc 0.9
xdut a b on on_b avdd 0 tgate_small

.control
ac lin 1 1 1
let resistance = 1 / mag(i(vb))
echo "resistance_ohm = $&resistance"
.endc
.end
