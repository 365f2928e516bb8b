* test cell: a unity follower for the vga testbenches, exporting 0.4 V at vcm
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.4
rbias ibias vss 10k
eout out vss in vss 1
.ends gimfo_fvf
