Bias start-up with both amplifiers held in reset

.param en_start = 0 ramp = 0

* SUPPLIES
* ramp = 1 holds avdd at zero for 1 us and then ramps it to vdd over 20 us
vavdd avdd 0 pwl(0 {vdd * (1 - ramp)} {1n + 1u * ramp} {vdd * (1 - ramp)} {2n + 21u * ramp} {vdd})
vctl ctl 0 pwl(0 {en_start} 100n {en_start} 101n 1)
ben en 0 v = v(ctl) * v(avdd)

* BIAS AND A UNIT MIRROR
* The bias current is read in a copy of the unit NMOS, because the supply current of the bias
* cell carries the gate currents of every bias line.
xbias avdd 0 en vbn vcn vcp vbp bias
vsense sense_src 0 0.6
vib sense_src sense 0
xsense sense vbn 0 0 sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* INPUTS
vvamp vamp_src 0 0.9
rvamp vamp_src vamp 2k
cvamp vamp 0 10p
vvth vth_src 0 0.9
rvth vth_src vth 1k
cvth vth 0 2p
vvin vin_src 0 0.9
rvin vin_src vin 1k
cvin vin 0 2p

* CORE IN RESET
* Both feedback switches and the threshold gate are closed, the input gate is open.
.include $ROOT/benches/core_wires.spice
xcore avdd 0 vin vth vamp vbn vcn vcp vbp avdd 0 0 avdd avdd 0 avdd 0 out2 amp_core
xlatch avdd 0 out2 vamp 0 q latch
xwires 0 vamp en q out2 vbn vcn vcp vbp avdd 0 avdd 0 avdd 0 0 avdd 0 core_wires

* FORCED OPERATING POINT
* Guesses near the running state, so that the reference does not depend on the start-up circuit.
.nodeset v(vbn)=0.75 v(vcn)=1.0 v(vcp)=0.4 v(vbp)=0.62

* Trapezoidal integration rings on the sense current by about 1 % long after the bias
* lines have settled, which would read as a late settling time, so this bench uses gear.
.option method=gear

.save i(vib) v(xcore.out1) v(out2)

.control
* REFERENCE
alterparam en_start = 1
alterparam ramp = 0
reset
op
let iref = i(vib)
let iref_ua = iref * 1e6
echo "iref_ua = $&iref_ua"

* STEP OF EN AT 100 NS
alterparam en_start = 0
reset
tran 0.5n 1.5u 0 1n
let ibias = i(vib)
let last = length(ibias) - 1
let final_error = abs(ibias[last] - op1.iref) / op1.iref
echo "final_current_error = $&final_error"

* A start-up that ends away from the reference gives no settling time.
if final_error < 0.01
  let ierr = abs(ibias - op1.iref) / op1.iref
  let err1 = abs(v(xcore.out1) - v(xcore.out1)[last])
  let err2 = abs(v(out2) - v(out2)[last])
  meas tran t_bias when ierr = 0.01 cross = last
  meas tran t_out1 when err1 = 1m cross = last
  meas tran t_out2 when err2 = 1m cross = last
  let settle = t_bias
  if t_out1 > settle
    let settle = t_out1
  end
  if t_out2 > settle
    let settle = t_out2
  end
  let settle_ns = (settle - 100n) * 1e9
  echo "pd_settle_ns = $&settle_ns"
else
  echo "start-up failed, no settling time"
end

* SLOW SUPPLY RAMP WITH EN HIGH
alterparam en_start = 1
alterparam ramp = 1
reset
tran 5n 23u 0 10n
meas tran i_ramp find i(vib) at = 23u
let ratio = i_ramp / op1.iref
echo "ramp_ratio = $&ratio"
.endc
.end
