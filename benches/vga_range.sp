* gimfo_vga large-signal range at the top setting through both gimfo_fvf
.param vicm = 0.5

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
xvga vdd 0 inp inn outp outn 0 vcmv g0 g1 gimfo_vga

* the vga's target, taken from the first buffer and moved by the second sweep
vofs vcmv vcm dc 0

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
* differential input swept about the quiescent point, index 240, first with the
* vga's vcm input at the buffer's level, then 30 mV below it
set sweep = 0
while $sweep lt 2
  if $sweep eq 1
    alter vofs dc=-0.03
  end
  dc vsig -0.12 0.12 0.5m
  let quiescent = 240
  * the same rule on the buffer outputs (chain) and on the vga outputs alone
  set k = 0
  while $k lt 2
    if $k eq 0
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
    let range = vecmin(swings) * 1e3
    let below = swings[0] * 1e3
    let above = swings[1] * 1e3
    let gain = slope[quiescent]
    if $sweep eq 0
      if $k eq 0
        echo "range_mv = $&range"
        echo "range_low_mv = $&below"
        echo "range_high_mv = $&above"
        echo "gain_dc = $&gain"
      else
        echo "vga_range_mv = $&range"
        echo "vga_gain_dc = $&gain"
      end
    else
      if $k eq 0
        echo "range_vcm_low_mv = $&range"
        echo "range_vcm_low_low_mv = $&below"
        echo "range_vcm_low_high_mv = $&above"
        echo "gain_vcm_low_dc = $&gain"
      else
        echo "vga_range_vcm_low_mv = $&range"
      end
    end
    let next = $k + 1
    set k = $&next
  end
  let next = $sweep + 1
  set sweep = $&next
end
.endc

.end
