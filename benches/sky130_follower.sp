* the source follower of the lesson, on sky130a's nfet_01v8
vdd vdd 0 1.8
vin in 0 dc 1.2 ac 1
xm1 vdd in out 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
ib out 0 20u

.control
op
let vout = v(out)
ac lin 1 1e3 1e3
let gain = mag(v(out))
echo "gain = $&gain"
echo "vout = $&op1.vout"
.endc

.end
