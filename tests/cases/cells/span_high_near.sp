* test cell: gain 1 from 150 mV below to 80 mV above the quiescent output, 0.5 outside
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
bout out vss v = pwl(v(in), -1, 0.125, 0.05, 0.65, 0.28, 0.88, 2, 1.74)
.ends gimfo_fvf
