* gimfo_fvf power-up: supply and bias current ramped from zero over 10 us and over 100 ns
.param ibias_ref = 20u
.param ramp = 10u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

* dc values give the operating point, the ramps the transients
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
iref vdd ib dc {ibias_ref} pwl(0 0 {ramp} {ibias_ref})
xdut vdd 0 in out ib vcm gimfo_fvf

* input at v(vcm), unfiltered so that it follows the ramp
ein in 0 vcm 0 1

rl out 0 2k
cl out 0 1p

.control
op
let bias_op = v(ib)
let x_op = v(xdut.x)
let vcm_op = v(vcm)
let errors = vector(6)

* slow ramp, every node from zero
tran 2n 20u uic
meas tran bias_end find v(ib) at=20u
meas tran x_end find v(xdut.x) at=20u
meas tran vcm_end find v(vcm) at=20u
let op1.errors[0] = abs(bias_end - op1.bias_op)
let op1.errors[2] = abs(x_end - op1.x_op)
let op1.errors[4] = abs(vcm_end - op1.vcm_op)

* fast ramp
alterparam ramp = 100n
reset
tran 2n 20u uic
meas tran bias_end find v(ib) at=20u
meas tran x_end find v(xdut.x) at=20u
meas tran vcm_end find v(vcm) at=20u
let op1.errors[1] = abs(bias_end - op1.bias_op)
let op1.errors[3] = abs(x_end - op1.x_op)
let op1.errors[5] = abs(vcm_end - op1.vcm_op)

* distance from the operating point at 20 us, the worse ramp
setplot op1
let bias_mv = 1e3 * vecmax(errors[0,1])
let x_mv = 1e3 * vecmax(errors[2,3])
let vcm_mv = 1e3 * vecmax(errors[4,5])
echo "bias_mv = $&bias_mv"
echo "x_mv = $&x_mv"
echo "vcm_mv = $&vcm_mv"
.endc

.end
