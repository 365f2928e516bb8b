* gimfo_fvf output resistance at 1 MHz
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* input held at the filtered v(vcm)
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein in 0 vcmf 0 1

rl out 0 2k
cl out 0 1p
itest 0 out dc 0 ac 1

.control
ac dec 10 1e6 1e7
* the 2 kohm load is removed from the measured admittance
let block_admittance = 1 / v(out) - 1 / 2000
let rout_v = mag(1 / block_admittance)
meas ac rout_at_1meg find rout_v at=1e6
echo "rout_1meg = $&rout_at_1meg"
.endc

.end
