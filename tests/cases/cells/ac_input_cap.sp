* test cell: ideal follower of gain 0.95 with 1 pF at its input, a 159.2 MHz pole behind a 1 kohm source
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
cin in vss 1p
eout out vss in vss 0.95
.ends gimfo_fvf
