supply_v = 1.2
temperature_c = [0, 85]
objective = "noise"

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

# sizing keeps each margin at every corner, and stretch rows carry none
# because they gate nothing
[[row]]
name = "gain"
figure = "ac.gain"
min = 0.90
margin = 0.92
unit = "V/V"

[[row]]
name = "rout"
figure = "rout.rout_1meg"
max = 60
margin = 52
unit = "ohm"

[[row]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 150
margin = 180
unit = "MHz"

[[row]]
name = "peaking"
figure = "ac.peaking_db"
max = 1.0
margin = 0.5
unit = "dB"

[[row]]
name = "noise"
figure = "noise.vn_10meg"
max = 10
margin = 8.7
unit = "nV/rtHz"

[[row]]
name = "supply_current"
figure = "op.idd_ua"
max = 600
margin = 540
unit = "uA"

[[row]]
name = "span"
figure = "span.span_mv"
min = 200
margin = 240
unit = "mV"

[[row]]
name = "gain_mismatch"
figure = "ac.gain"
min = 0.90
margin = 0.92
unit = "V/V"
samples = 30

[[row]]
name = "span_mismatch"
figure = "span.span_mv"
min = 200
margin = 250
unit = "mV"
samples = 30

[[row]]
name = "level_shift_sigma"
figure = "op.level_shift_mv"
max = 5
unit = "mV"
samples = 30
statistic = "sigma"
stretch = true

[[row]]
name = "psrr"
figure = "psrr.psrr_10meg_db"
min = 20
unit = "dB"
stretch = true

[[row]]
name = "area"
figure = "gimfo_fvf.area_um2"
max = 2500
unit = "um2"
stretch = true

[[row]]
name = "vcm_floor"
figure = "op.vcm"
min = 0.28
margin = 0.30
unit = "V"

[[row]]
name = "vcm_ceiling"
figure = "op.vcm"
max = 0.54
margin = 0.52
unit = "V"
