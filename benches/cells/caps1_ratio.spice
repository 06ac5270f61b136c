Cin1 over Cfb1 of the first capacitor array with ampin held as a virtual ground

* The array has no supply. ampin sits at 0.9 V as in the circuit, and each copy drives
* one bottom-plate net while the other stays at the same level.
vampin_in ampin_in 0 dc 0.9
vcap_in cap_in 0 dc 0.9 ac 1
vout_in out_in 0 dc 0.9
xinput cap_in ampin_in out_in 0 caps1

vampin_fb ampin_fb 0 dc 0.9
vcap_fb cap_fb 0 dc 0.9
vout_fb out_fb 0 dc 0.9 ac 1
xfeedback cap_fb ampin_fb out_fb 0 caps1

.control
ac lin 1 1meg 1meg
let cin = mag(i(vampin_in)) / (2 * pi * 1e6)
let cfb = mag(i(vampin_fb)) / (2 * pi * 1e6)
let ratio = cin / cfb
let cin_ff = cin * 1e15
let cfb_ff = cfb * 1e15
echo "cin_ff = $&cin_ff"
echo "cfb_ff = $&cfb_ff"
echo "ratio = $&ratio"
.endc
.end
