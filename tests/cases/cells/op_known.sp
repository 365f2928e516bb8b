* test cell: 500 mV level shift, 300 mV across m1, 80 uA drawn from vdd inside the cell, ibias at
* 200 mV and ibf halfway down to vss
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias ibf 5k
rfilter ibf vss 5k
bout out vss v = v(in) + 0.5
bx x vss v = v(out) - 0.3
isupply vdd vss 80u
.ends gimfo_fvf
