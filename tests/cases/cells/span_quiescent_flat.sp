* test cell: the quiescent point lies in the flat part, gain 1 only from 50 to 250 mV above it
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
bout out vss v = pwl(v(in), -1, 0.2, 0.25, 0.825, 0.45, 1.025, 2, 1.8)
.ends gimfo_fvf
