* test cell: gain 1 from 80 mV below to 150 mV above the quiescent output, 0.5 outside
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
bout out vss v = pwl(v(in), -1, 0.16, 0.12, 0.72, 0.35, 0.95, 2, 1.775)
.ends gimfo_fvf
