* gimfo_fvf closed-loop gain, bandwidth and peaking from a source resistance
.param ibias_ref = 20u
.param rsource = 1k

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* source at v(vcm)
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein inb 0 vcmf 0 1
vsig source inb dc 0 ac 1

* source resistance, 1 kohm unless a row sets another
rsource source in {rsource}

rl out 0 2k
cl out 0 1p

.control
ac dec 100 1e6 1e11
let gain_v = mag(v(out) / v(source))
let gain_db = db(v(out) / v(source))
meas ac gain_1meg find gain_v at=1e6
meas ac gain1_db find gain_db at=1e6
let edge_db = gain1_db - 3
meas ac edge_hz when gain_db=edge_db fall=1
meas ac gain_peak max gain_v
let bw_mhz = edge_hz / 1e6
let peaking_db = 20 * log10(gain_peak / gain_1meg)
echo "gain = $&gain_1meg"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc

.end
