* test cell: a tenth of the supply reaches the output
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
bout out vss v = v(in) + 0.5 + 0.1 * (v(vdd) - 1.2)
.ends gimfo_fvf
