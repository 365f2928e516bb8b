supply_v = 1.2
temperature_c = [0, 85]
objective = "noise"

[load]
resistance_ohm = 2000
capacitance_pf = 1.0

[[corner]]
name = "typ"
process = "tt"

[[row]]
name = "noise"
figure = "noise.vn_10meg"
max = 10
margin = 10
unit = "nV/rtHz"
