cell = "gimfo_fvf"
origin = "simulation"
ibias_ua = 20

[device.m1]
model = "sg13_lv_pmos"
w_um = 4.0
l_um = 0.26
fingers = 10
units = 1

[device.m2]
model = "sg13_lv_pmos"
w_um = "0.7u"
l_um = 0.13
fingers = 15
units = 1

[device.m3]
model = "sg13_lv_nmos"
w_um = 0.5
l_um = 1.0
fingers = 1
units = 10

[device.m4]
model = "sg13_lv_nmos"
w_um = 0.5
l_um = 1.0
fingers = 1
units = 2

[device.m1r]
model = "sg13_lv_pmos"
w_um = 4.0
l_um = 0.26
fingers = 1
units = 1

[device.m2r]
model = "sg13_lv_pmos"
w_um = 0.7
l_um = 0.13
fingers = 1
units = 1

[device.m3r]
model = "sg13_lv_nmos"
w_um = 0.5
l_um = 1.0
fingers = 1
units = 1

[device.m5r]
model = "sg13_lv_nmos"
w_um = 0.5
l_um = 1.0
fingers = 1
units = 1

[device.rt]
model = "rppd"
w_um = 0.5
l_um = 11.5
bends = 3

[device.cc]
model = "cap_cmim"
w_um = 16.3
l_um = 16.3
