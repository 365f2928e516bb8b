* gimfo_fvf output span
.param ibias_ref = 20u

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* in sweeps about v(vcm)
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein inb 0 vcmf 0 1
vsig in inb dc 0

rl out 0 2k
cl out 0 1p

.control
dc vsig -0.5 0.5 1m
let vo = v(out)
let slope = deriv(vo)
let threshold = 0.9 * vecmax(slope)
let last = length(vo) - 1

* the quiescent point at vsig = 0, the middle of the sweep, and with the
* input held 30 mV below and above it, as the vga's common-mode offset may
let quiescents = vector(3)
let quiescents[0] = 500
let quiescents[1] = 470
let quiescents[2] = 530
let spans = vector(3)
let lows = vector(3)
let highs = vector(3)
let k = 0
while k lt 3
  let quiescent = quiescents[k]
  let low = quiescent
  let high = quiescent
  if slope[quiescent] lt threshold
    let spans[k] = 0
  else
    while low gt 1
      if slope[low - 1] lt threshold
        break
      end
      let low = low - 1
    end
    while high lt last - 1
      if slope[high + 1] lt threshold
        break
      end
      let high = high + 1
    end
    let below = vo[quiescent] - vo[low]
    let above = vo[high] - vo[quiescent]
    let spans[k] = 2e3 * below
    if above lt below
      let spans[k] = 2e3 * above
    end
  end
  let lows[k] = vo[low]
  let highs[k] = vo[high]
  let k = k + 1
end
let span_mv = spans[0]
let span_below_mv = spans[1]
let span_above_mv = spans[2]
let span_low = lows[0]
let span_high = highs[0]
echo "span_mv = $&span_mv"
echo "span_below_mv = $&span_below_mv"
echo "span_above_mv = $&span_above_mv"
echo "span_low = $&span_low"
echo "span_high = $&span_high"
.endc

.end
