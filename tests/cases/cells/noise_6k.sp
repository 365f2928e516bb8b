* test cell: ideal follower behind a 6 kohm input resistor, whose noise is sqrt(4kTR)
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k noisy=0
rin in g 6k
rg g vss 1e12 noisy=0
eout out vss g vss 1
.ends gimfo_fvf
