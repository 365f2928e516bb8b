* gimfo_vga input capacitance and output resistance per side, every setting, into both gimfo_fvf
.param vicm = 0.5

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

vdd vdd 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
xvga vdd 0 inp inn outp outn 0 vcm g0 g1 gimfo_vga

* differential input about vicm, each side through a probe source
vcmi cmi 0 {vicm}
vsig sig 0 dc 0 ac 1
einp dp cmi sig 0 0.5
einn dn cmi sig 0 -0.5
vip dp inp dc 0
vin dn inn dc 0

* differential test current at the outputs, switched on for the second run
iop 0 outp dc 0 ac 0
ion outn 0 dc 0 ac 0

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

set cin_top = 0
set rout_max = 0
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

  * input capacitance of the greater side at 50 MHz, 0.5 V of signal on each input
  alter vsig ac=1
  alter iop ac=0
  alter ion ac=0
  ac lin 1 50e6 50e6
  let cp = imag(i(vip)) / (2 * pi * 50e6 * 0.5) * 1e12
  let cn = -imag(i(vin)) / (2 * pi * 50e6 * 0.5) * 1e12
  let cin = cp
  if cn gt cp
    let cin = cn
  end
  echo "cin{$c}_pf = $&cin"
  if $c eq 3
    set cin_top = $&cin
  end

  * output resistance of each side in differential mode at 1 MHz, inputs held
  alter vsig ac=0
  alter iop ac=1
  alter ion ac=1
  ac lin 1 1e6 1e6
  let rout = real(v(outp) - v(outn)) / 2
  echo "rout{$c}_ohm = $&rout"
  if rout gt $rout_max
    set rout_max = $&rout
  end

  let next = $c - 1
  set c = $&next
end

echo "cin_top_pf = $cin_top"
echo "rout_max_ohm = $rout_max"
.endc

.end
