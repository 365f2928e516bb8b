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
name = "gain"
figure = "ac.gain"
min = 0.90
margin = 0.92
unit = "V/V"
frequency_mhz = 1
