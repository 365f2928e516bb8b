* test cell: gain 0.95 through a second-order low-pass of 200 MHz and quality factor 1
.param q = 1
.subckt gimfo_fvf vdd vss in out ibias vcm
vref vcm vss 0.2
rbias ibias vss 10k
ein a vss in vss 0.95
rs a b {1 / (2 * 3.14159265358979 * 200e6 * 1e-12 * q)}
ls b c {1 / ((2 * 3.14159265358979 * 200e6) ** 2 * 1e-12)}
cs c vss 1p
eout out vss c vss 1
.ends gimfo_fvf
