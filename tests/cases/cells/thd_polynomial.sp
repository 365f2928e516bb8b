* test cell: out = 0.7 + 0.95 x + 2 x^2 + 4 x^3 with x the input off v(vcm), no memory
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
bout out vss v = 0.7 + 0.95 * (v(in) - v(vcm)) + 2 * (v(in) - v(vcm)) * (v(in) - v(vcm)) + 4 * (v(in) - v(vcm)) * (v(in) - v(vcm)) * (v(in) - v(vcm))
.ends gimfo_fvf
