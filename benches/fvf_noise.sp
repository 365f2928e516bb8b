* gimfo_fvf input-referred noise
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* in follows v(vcm) through a 160 hz low-pass, which keeps the replica's noise
* off the input so that the figure is the buffer's alone; in a channel the vga's
* common-mode loop passes that noise to both outputs at 10 mhz as common mode,
* which cancels only in the differential signal
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein inb 0 vcmf 0 1
vsig in inb dc 0 ac 1

rl out 0 2k
cl out 0 1p

.control
noise v(out) vsig lin 1 1e7 1e7
setplot noise1
let vn_10meg = inoise_spectrum * 1e9
echo "vn_10meg = $&vn_10meg"
.endc

.end
