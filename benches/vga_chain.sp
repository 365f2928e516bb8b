* gimfo_vga through two gimfo_fvf: gain at each setting, steps, spans, bandwidth, peaking, noise
.param vicm = 0.5

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
xvga vdd 0 inp inn outp outn 0 vcm g0 g1 gimfo_vga

* differential input about vicm, one source for the noise reference
vcmi cmi 0 {vicm}
vsig sig 0 dc 0 ac 1
einp inp cmi sig 0 0.5
einn inn cmi sig 0 -0.5

* buffers, the first one's vcm feeds the vga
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

noise v(bufp, bufn) vsig lin 1 1e7 1e7
setplot noise1
let vn = inoise_spectrum * 1e9
echo "vn_top = $&vn"

set step_error = 0
set bw_min = 1e6
set peaking = 0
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
  ac dec 50 1e5 1e10
  let gv = mag(v(bufp) - v(bufn))
  let gdb = db(v(bufp) - v(bufn))
  meas ac gain_db find gdb at=1e6
  meas ac gain find gv at=1e6
  meas ac peak max gv
  let edge = gain_db - 3
  meas ac bw when gdb=edge fall=1
  let bw_mhz = bw / 1e6
  let peak_db = 20 * log10(peak / gain)
  echo "gain{$c}_db = $&gain_db"
  echo "bw{$c}_mhz = $&bw_mhz"
  echo "peak{$c}_db = $&peak_db"
  if $c eq 3
    echo "gain_top_db = $&gain_db"
    set top = $&gain_db
  else
    let step = $previous - gain_db
    let next = 3 - $c
    set k = $&next
    echo "step{$k}_db = $&step"
    if abs(step - 6.0206) gt $step_error
      let error = abs(step - 6.0206)
      set step_error = $&error
    end
  end
  if $c lt 2
    let span = $top - gain_db
    let steps = 3 - $c
    set k = $&steps
    echo "span{$k}_db = $&span"
  end
  set previous = $&gain_db
  if bw_mhz lt $bw_min
    set bw_min = $&bw_mhz
  end
  if peak_db gt $peaking
    set peaking = $&peak_db
  end
  let next = $c - 1
  set c = $&next
end

echo "step_error_db = $step_error"
echo "bw_min_mhz = $bw_min"
echo "peaking_db = $peaking"
.endc

.end
