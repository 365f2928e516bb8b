* gimfo_vga start-up: a slow supply ramp (copy a) and a release from the zero-current state at full supply (copy b)
.param vicm = 0.5

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

* gear integration, because trapezoidal steps can stall on the fast kick of a
* reference that leaves its zero-current state late (timestep too small at pb)
.option method=gear

* copy a: supplies ramped from 0 V over 100 us, their dc values give the operating point
vdda vdda 0 dc {vdd} pwl(0 0 100u {vdd})
vinpa inpa 0 {vicm}
vinna inna 0 {vicm}
xa vdda 0 inpa inna outpa outna 0 vcma vdda vdda gimfo_vga
vbufa bufa 0 dc {vdd} pwl(0 0 100u {vdd})
ipa bufa ibpa 20u
ina bufa ibna 20u
xbpa bufa 0 outpa bufpa ibpa vcma gimfo_fvf
xbna bufa 0 outna bufna ibna vcmna gimfo_fvf
rlpa bufpa 0 2k
rlna bufna 0 2k

* copy b: full supply, reference held at zero current until the transient starts
vddb vddb 0 {vdd}
vinpb inpb 0 {vicm}
vinnb innb 0 {vicm}
xb vddb 0 inpb innb outpb outnb 0 vcmb vddb vddb gimfo_vga
vbufb bufb 0 {vdd}
ipb bufb ibpb 20u
inb bufb ibnb 20u
xbpb bufb 0 outpb bufpb ibpb vcmb gimfo_fvf
xbnb bufb 0 outnb bufnb ibnb vcmnb gimfo_fvf
rlpb bufpb 0 2k
rlnb bufnb 0 2k
.ic v(xb.pb)={vdd} v(xb.nb)=0

.control
* each copy against its own operating point, because under mismatch the two copies differ
op
let iop = -i(vdda)
set idd_op = $&iop
let iopb = -i(vddb)
set idd_op_b = $&iopb

tran 50n 200u
let ia = -i(vdda)
let ib = -i(vddb)
meas tran ia_end avg ia from=190u to=200u
meas tran ib_end avg ib from=190u to=200u
let ramp_pct = ia_end / $idd_op * 100
let release_pct = ib_end / $idd_op_b * 100

* time after full supply and after the release that each copy was last more than 5 % off
let ramp_us = max(vecmax(time * (abs(ia - $idd_op) gt 0.05 * $idd_op)) * 1e6 - 100, 0)
let release_us = vecmax(time * (abs(ib - $idd_op_b) gt 0.05 * $idd_op_b)) * 1e6
let idd_op_ua = $idd_op * 1e6
echo "idd_op_ua = $&idd_op_ua"
echo "ramp_pct = $&ramp_pct"
echo "release_pct = $&release_pct"
echo "ramp_us = $&ramp_us"
echo "release_us = $&release_us"
.endc

.end
