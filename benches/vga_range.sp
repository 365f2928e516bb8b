* gimfo_vga large-signal range at the top setting through both gimfo_fvf
.param vicm = 0.5

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
xvga vdd 0 inp inn outp outn 0 vcm g0 g1 gimfo_vga

vcmi cmi 0 {vicm}
vsig sig 0 dc 0
einp inp cmi sig 0 0.5
einn inn cmi sig 0 -0.5

ibp vdd ibp 20u
ibn vdd ibn 20u
xbp vdd 0 outp bufp ibp vcm gimfo_fvf
xbn vdd 0 outn bufn ibn vcmn gimfo_fvf
rlp bufp 0 2k
clp bufp 0 1p
rln bufn 0 2k
cln bufn 0 1p

.control
* differential input swept about the quiescent point, index 240
dc vsig -0.12 0.12 0.5m
* the same rule on the buffer outputs (chain) and on the vga outputs alone
let quiescent = 240
let ranges = vector(2) * 0
let lows = vector(2) * 0
let highs = vector(2) * 0
let gains = vector(2) * 0
let k = 0
while k lt 2
  if k eq 0
    let vp = v(bufp)
    let vn = v(bufn)
  else
    let vp = v(outp)
    let vn = v(outn)
  end
  let slope = deriv(vp - vn)
  let threshold = 0.9 * slope[quiescent]
  let last = length(slope) - 1
  let low = quiescent
  let high = quiescent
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
  let swings = vector(4)
  let swings[0] = abs(vp[low] - vp[quiescent])
  let swings[1] = abs(vp[high] - vp[quiescent])
  let swings[2] = abs(vn[low] - vn[quiescent])
  let swings[3] = abs(vn[high] - vn[quiescent])
  let ranges[k] = vecmin(swings) * 1e3
  let lows[k] = swings[0] * 1e3
  let highs[k] = swings[1] * 1e3
  let gains[k] = slope[quiescent]
  let k = k + 1
end
let range_mv = ranges[0]
let range_low_mv = lows[0]
let range_high_mv = highs[0]
let gain_dc = gains[0]
let vga_range_mv = ranges[1]
let vga_gain_dc = gains[1]
echo "range_mv = $&range_mv"
echo "range_low_mv = $&range_low_mv"
echo "range_high_mv = $&range_high_mv"
echo "gain_dc = $&gain_dc"
echo "vga_range_mv = $&vga_range_mv"
echo "vga_gain_dc = $&vga_gain_dc"
.endc

.end
