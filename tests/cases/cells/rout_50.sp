* test cell: unity follower behind 50 ohm
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
ein a vss in vss 1
rs a out 50
.ends gimfo_fvf
