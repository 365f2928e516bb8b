# specs/vga.toml with the supply current held below the least that any candidate of the search draws (356.35 uA at ss with fast passives, 85 degC)
supply_v = 1.2
temperature_c = [0, 85]
objective = "noise"

# the vga's inputs sit here in every testbench; the pair's r_o and the switches'
# overdrive both depend on it
input_cm_v = 0.5

# each output drives one gimfo_fvf, whose own load is 2 kohm and 1 pF
[load]
resistance_ohm = 2000
capacitance_pf = 1.0

# passives do not track the transistors, so both crossings are corners
[[corner]]
name = "typ"
process = "tt"

[[corner]]
name = "slow"
process = "ss"
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
res = "bcs"
cap = "bcs"

[[corner]]
name = "slow_fast_passives"
process = "ss"
res = "bcs"
cap = "bcs"

[[corner]]
name = "fast_slow_passives"
process = "ff"
res = "wcs"
cap = "wcs"

[[row]]
name = "step_error"
figure = "chain.step_error_db"
max = 0.5
margin = 0.35
unit = "dB"

[[row]]
name = "top_gain"
figure = "chain.gain_top_db"
min = 12
margin = 13
unit = "dB"

[[row]]
name = "noise"
figure = "chain.vn_top"
max = 10
margin = 8.7
unit = "nV/rtHz"

[[row]]
name = "bandwidth"
figure = "chain.bw_min_mhz"
min = 100
margin = 120
unit = "MHz"

[[row]]
name = "supply_current"
figure = "vga_op.idd_ua"
max = 800
margin = 356
unit = "uA"

# own rows of signoff/vga.toml that the sizing screens
[[row]]
name = "range"
figure = "range.range_mv"
min = 100
margin = 110
unit = "mV"

[[row]]
name = "input_capacitance"
figure = "ports.cin_top_pf"
max = 2.0
margin = 1.8
unit = "pF"
