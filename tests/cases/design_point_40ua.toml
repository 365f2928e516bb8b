# The starting design point (design_point.toml) at 40 uA, a current that the
# benches do not run, so every command that reads it stops.

cell = "gimfo_fvf"
origin = "simulation"
ibias_ua = 40

# w_um is the width of one finger, fingers the gate count of one instance and
# units the number of repeated instances in the netlist and in the layout
[device.m1]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 0.26
fingers = 8
units = 1

[device.m2]
model = "sg13_lv_pmos"
w_um = 0.7
l_um = 0.13
fingers = 15
units = 1

[device.m3]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
fingers = 1
units = 8

[device.m4]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
fingers = 1
units = 2

[device.m1r]
model = "sg13_lv_pmos"
w_um = 8.0
l_um = 0.26
fingers = 1
units = 1

[device.m2r]
model = "sg13_lv_pmos"
w_um = 0.45
l_um = 0.13
fingers = 1
units = 1

[device.m3r]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
fingers = 1
units = 1

[device.m5r]
model = "sg13_lv_nmos"
w_um = 1.0
l_um = 1.0
fingers = 1
units = 1

[device.cf]
model = "sg13_lv_nmos"
w_um = 10.0
l_um = 10.0
fingers = 1
units = 2

[device.rf]
model = "rppd"
w_um = 0.5
l_um = 12.0
bends = 3

[device.m6r]
model = "sg13_lv_pmos"
w_um = 10.0
l_um = 0.5
fingers = 4
units = 1

[device.cc]
model = "cap_cmim"
w_um = 21.0
l_um = 21.0
