* gimfo_vga common-mode steps at the input and on vcm, both buffers connected
.param vicm = 0.5
.param step_in = 50m
.param step_vcm = 20m

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
xvga vdd 0 inp inn outp outn 0 vcmv g0 g1 gimfo_vga

* the input common mode steps at 0.5 us, vcm at 3 us
vcmi cmi 0 pulse({vicm} {vicm + step_in} 0.5u 1n 1n 10u 20u)
einp inp cmi 0 0 0
einn inn cmi 0 0 0
vstep vcmv vcm pulse(0 {step_vcm} 3u 1n 1n 10u 20u)

ibp vdd ibp 20u
ibn vdd ibn 20u
xbp vdd 0 outp bufp ibp vcm gimfo_fvf
xbn vdd 0 outn bufn ibn vcmn gimfo_fvf
rlp bufp 0 2k
clp bufp 0 1p
rln bufn 0 2k
cln bufn 0 1p

.control
op
let vh = v(vdd)
set vhigh = $&vh
set settle_max = 0
set peak_max = 0
set over_max = 0
set ring_max = 0

set c = 3
while $c ge 0
  if $c eq 2
    alter vg0 dc=0
  end
  if $c eq 1
    alter vg1 dc=0
    alter vg0 dc=$vhigh
  end
  if $c eq 0
    alter vg0 dc=0
  end
  tran 0.1n 6u 0 1n

  * windows: before the input step, after each step, and the last 0.5 us before the next
  let t = time
  let rest = (t ge 0.4u) * (t lt 0.5u)
  let first = (t ge 0.5u) * (t lt 3u)
  let second = (t ge 3u) * (t lt 6u)
  let end1 = (t ge 2.5u) * (t lt 3u)
  let end2 = (t ge 5.5u)
  let settle = 0
  let peak = 0
  let over = 0
  let ring = 0
  let k = 0
  while k lt 3
    if k eq 0
      let s = v(xvga.cm)
    end
    if k eq 1
      let s = v(outp)
    end
    if k eq 2
      let s = v(outn)
    end
    let v0 = mean(s * rest) / mean(rest)
    let v1 = mean(s * end1) / mean(end1)
    let v2 = mean(s * end2) / mean(end2)
    let settle = max(settle, vecmax(t * first * (abs(s - v1) gt 1m)) - 0.5u)
    let settle = max(settle, vecmax(t * second * (abs(s - v2) gt 1m)) - 3u)
    let peak = max(peak, vecmax(abs(s - v0) * first))
    let over = max(over, vecmax((s - v2) * second) / (v2 - v1))
    let r1 = s * end1 + v1 * (1 - end1)
    let r2 = s * end2 + v2 * (1 - end2)
    let ring = max(ring, vecmax(r1) - vecmin(r1))
    let ring = max(ring, vecmax(r2) - vecmin(r2))
    let k = k + 1
  end

  let settle_ns = settle * 1e9
  let peak_mv = peak * 1e3
  let over_pct = over * 100
  let ring_mv = ring * 1e3
  echo "settle{$c}_ns = $&settle_ns"
  echo "peak_in{$c}_mv = $&peak_mv"
  echo "overshoot{$c}_pct = $&over_pct"
  echo "ring{$c}_mv = $&ring_mv"
  if settle_ns gt $settle_max
    set settle_max = $&settle_ns
  end
  if peak_mv gt $peak_max
    set peak_max = $&peak_mv
  end
  if over_pct gt $over_max
    set over_max = $&over_pct
  end
  if ring_mv gt $ring_max
    set ring_max = $&ring_mv
  end
  let next = $c - 1
  set c = $&next
end

echo "settle_max_ns = $settle_max"
echo "peak_in_max_mv = $peak_max"
echo "overshoot_max_pct = $over_max"
echo "ring_max_mv = $ring_max"
.endc

.end
