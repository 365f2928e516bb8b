* gimfo_fvf output span
.param ibias_ref = 20u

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

* the quiescent point is vsig = 0, the middle of the sweep
let quiescent = 500
let low = quiescent
let high = quiescent
if slope[quiescent] lt threshold
  let span = 0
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
  let span = 2e3 * below
  if above lt below
    let span = 2e3 * above
  end
end
let span_low = vo[low]
let span_high = vo[high]
echo "span_mv = $&span"
echo "span_low = $&span_low"
echo "span_high = $&span_high"
.endc

.end
