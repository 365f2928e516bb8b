* gimfo_fvf operating point
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* input at v(vcm)
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein inb 0 vcmf 0 1
vsig in inb dc 0

rl out 0 2k
cl out 0 1p

.control
op
let idd = -i(vdd) * 1e6
let vout = v(out)
let vcm = v(vcm)
let level_shift = (v(out) - v(in)) * 1e3
let vsd1 = (v(out) - v(xdut.x)) * 1e3
let bias = v(ib)
let bias_filter = v(xdut.ibf)
let x = v(xdut.x)
echo "idd_ua = $&idd"
echo "vout = $&vout"
echo "vcm = $&vcm"
echo "level_shift_mv = $&level_shift"
echo "vsd1_mv = $&vsd1"
echo "bias_v = $&bias"
echo "bias_filter_v = $&bias_filter"
echo "x_v = $&x"
.endc

.end
