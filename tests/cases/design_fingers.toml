cell = "gimfo_fvf"
origin = "simulation"
ibias_ua = 20

# other finger and unit counts than design_point.toml, a longer rppd of three
# stripes, which sets the cell's width and goes above the wells, and an oblong
# capacitor, for the predicted box against the drawn one
[device.m1]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 0.26
fingers = 6
units = 2

[device.m2]
model = "sg13_lv_pmos"
w_um = 0.7
l_um = 0.13
fingers = 24
units = 1

[device.m3]
model = "sg13_lv_nmos"
w_um = 1.5
l_um = 0.5
fingers = 2
units = 6

[device.m4]
model = "sg13_lv_nmos"
w_um = 1.5
l_um = 0.5
fingers = 2
units = 2

[device.m1r]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 0.26
fingers = 1
units = 1

[device.m2r]
model = "sg13_lv_pmos"
w_um = 0.45
l_um = 0.13
fingers = 2
units = 1

[device.m3r]
model = "sg13_lv_nmos"
w_um = 1.5
l_um = 0.5
fingers = 2
units = 1

[device.m5r]
model = "sg13_lv_nmos"
w_um = 1.5
l_um = 0.5
fingers = 2
units = 1

[device.cf]
model = "sg13_lv_nmos"
w_um = 8.0
l_um = 8.0
fingers = 1
units = 3

[device.rf]
model = "rppd"
w_um = 0.5
l_um = 40.0
bends = 2

[device.m6r]
model = "sg13_lv_pmos"
w_um = 6.0
l_um = 0.5
fingers = 3
units = 1

[device.cc]
model = "cap_cmim"
w_um = 16.0
l_um = 26.0
