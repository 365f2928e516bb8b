* gimfo_vga operating point: supply current of the vga alone, output common-mode error
.param vicm = 0.5

* operating point by gmin stepping from zero, because a bare newton run
* from zero can land on a root of the device models far outside their range
.option noopiter

* the vga has a supply of its own, so that idd is its current alone
vddv vddv 0 {vdd}
vdd vdd 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vinp inp 0 {vicm}
vinn inn 0 {vicm}
xvga vddv 0 inp inn outp outn 0 vcm g0 g1 gimfo_vga

ibp vdd ibp 20u
ibn vdd ibn 20u
xbp vdd 0 outp bufp ibp vcm gimfo_fvf
xbn vdd 0 outn bufn ibn vcmn gimfo_fvf
rlp bufp 0 2k
rln bufn 0 2k

.control
op
let idd_ua = -i(vddv) * 1e6
let vcm = v(vcm)
let cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
* a tail is four instances
let tail_ua = abs(@n.xvga.xmta_1.nsg13_lv_pmos[ids]) * 4e6
let sat_tail_mv = (abs(@n.xvga.xmta_1.nsg13_lv_pmos[vds]) - abs(@n.xvga.xmta_1.nsg13_lv_pmos[vdss])) * 1e3
let sat_pair_mv = (abs(@n.xvga.xmpa_1.nsg13_lv_pmos[vds]) - abs(@n.xvga.xmpa_1.nsg13_lv_pmos[vdss])) * 1e3
let sat_sink_mv = (abs(@n.xvga.xmkp_1.nsg13_lv_nmos[vds]) - abs(@n.xvga.xmkp_1.nsg13_lv_nmos[vdss])) * 1e3
echo "idd_ua = $&idd_ua"
echo "cm_error_mv = $&cm_error_mv"
echo "vcm = $&vcm"
echo "tail_ua = $&tail_ua"
echo "sat_tail_mv = $&sat_tail_mv"
echo "sat_pair_mv = $&sat_pair_mv"
echo "sat_sink_mv = $&sat_sink_mv"
.endc

.end
