* gimfo_fvf loop gain of the local loop, opened at the gate of M2
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm x xg gimfo_fvf_probe

* input held at the filtered v(vcm)
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein in 0 vcmf 0 1

rl out 0 2k
cl out 0 1p

* middlebrook's double injection: a series voltage from x to the gate side xg,
* then a shunt current into x, each in its own ac run
vprobe xg x dc 0 ac 1
iprobe 0 x dc 0 ac 0

.control
ac dec 100 1e5 1e11
let tv = -v(x) / v(xg)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1e5 1e11
let forward = -i(vprobe)
let ti = (1 - forward) / forward
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_at find loop_phase at=ugf_hz
let pm_deg = 180 + phase_at
let ugf_mhz = ugf_hz / 1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
