* test cell: a two-pole loop between xg and x with loading on both sides of the break
.subckt gimfo_fvf_probe vdd vss in out ibias vcm x xg
vref vcm vss 0.2
rbias ibias vss 10k
rout out vss 1k
rin xg vss 10k
cin xg vss 1p
g1 n1 vss xg vss 1m
r1 n1 vss 100k
c1 n1 vss 1.59155p
g2 vss x n1 vss 1m
rx x vss 1k
cx x vss 1.59155p
.ends gimfo_fvf_probe
