* gimfo_fvf input-referred noise with a real bias source
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
xdut vdd 0 in out ib vcm gimfo_fvf

* the chip's bias generator: a pmos mirror whose output device alone adds noise,
* because its gate is held by a large ideal capacitor
iref bp 0 {ibias_ref}
xmp0 bp bp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
cbp bp vdd 1u
xmp1 ib bp vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* input at v(vcm)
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
