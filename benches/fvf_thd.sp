* gimfo_fvf harmonic distortion at 10 MHz
.param ibias_ref = 20u
.param amplitude = 0.05

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
iref vdd ib {ibias_ref}
xdut vdd 0 in out ib vcm gimfo_fvf

* input at v(vcm) plus a 10 mhz sine
evcm vcmb 0 vcm 0 1
rcm vcmb vcmf 1meg noisy=0
ccm vcmf 0 1n
ein inb 0 vcmf 0 1
vsig in inb dc 0 sin(0 {amplitude} 10meg)

rl out 0 2k
cl out 0 1p

.control
* harmonics 1 to 5 over ten periods after one to settle, from a uniform resampling
let results = vector(6)
let k = 0
foreach peak 0.05 0.1
  alterparam amplitude = $peak
  reset
  tran 0.05n 1.1u 0.1u
  linearize v(out)
  let t = time - 0.1u
  let vo = v(out) - mean(v(out))
  let power = 0
  let harmonic = 1
  while harmonic le 5
    let c = mean(vo * cos(2 * pi * 10meg * harmonic * t))
    let s = mean(vo * sin(2 * pi * 10meg * harmonic * t))
    let amplitude_k = 2 * sqrt(c * c + s * s)
    if harmonic eq 1
      let fundamental = amplitude_k
    else
      let power = power + amplitude_k * amplitude_k
    end
    if harmonic eq 2
      let second = amplitude_k
    end
    if harmonic eq 3
      let third = amplitude_k
    end
    let harmonic = harmonic + 1
  end
  let results[k] = 100 * second / fundamental
  let results[k + 1] = 100 * third / fundamental
  let results[k + 2] = 100 * sqrt(power) / fundamental
  let k = k + 3
end
let hd2_100mv_pct = results[0]
let hd3_100mv_pct = results[1]
let thd_100mv_pct = results[2]
let hd2_200mv_pct = results[3]
let hd3_200mv_pct = results[4]
let thd_200mv_pct = results[5]
echo "hd2_100mv_pct = $&hd2_100mv_pct"
echo "hd3_100mv_pct = $&hd3_100mv_pct"
echo "thd_100mv_pct = $&thd_100mv_pct"
echo "hd2_200mv_pct = $&hd2_200mv_pct"
echo "hd3_200mv_pct = $&hd3_200mv_pct"
echo "thd_200mv_pct = $&thd_200mv_pct"
.endc

.end
