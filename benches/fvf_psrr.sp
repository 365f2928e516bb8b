* gimfo_fvf supply rejection at 10 MHz
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd} ac 1
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* input held at the filtered v(vcm)
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein in 0 vcmf 0 1

rl out 0 2k
cl out 0 1p

.control
ac dec 10 1e6 1e8
let supply_gain = mag(v(out))
meas ac supply_gain_10meg find supply_gain at=1e7
let psrr_10meg_db = -20 * log10(supply_gain_10meg)
echo "psrr_10meg_db = $&psrr_10meg_db"
.endc

.end
