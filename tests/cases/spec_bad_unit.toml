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
name = "rout"
figure = "rout.rout_1meg"
max = 60
margin = 52
unit = "kohm"
