<!-- written by gimfo datasheet fvf from check.json and the sign-off report, do not edit -->

# gimfo_fvf

The sign-off run, `signoff run signoff/fvf.toml`, gave the verdict SIGNOFF PASS, so gimfo_fvf is signed off.

gimfo_fvf is a flipped voltage follower on the IHP SG13G2 1.2 V core devices. It follows a baseband VGA output one source-gate voltage higher and drives 2 kΩ ∥ 1 pF to ground. Its input device is a PMOS with its n-well at its source, and a replica branch exports the input level at which the input device stays saturated.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.2 V |
| vss | supply | ground and substrate |
| in | input | signal from the VGA, quiescent level equal to v(vcm) |
| out | output | drives 2 kΩ ∥ 1 pF to ground |
| ibias | input | 20 µA sunk into the mirror, from the chip's bias generator |
| vcm | output | preferred input level, the reference of the VGA's common-mode feedback |

## Specification

Each figure is the worst over the corners of the specification at 0 °C and 85 °C (the predicted and schematic columns also at 27 °C). The mismatch rows are taken at the typical corner, and each of their cells gives the number of samples it stands on. Their predictions are made for 30 samples, whatever count the schematic run used.

| Row | Limit | Predicted | Schematic | Extracted | Sign-off |
|---|---|---|---|---|---|
| gain | ≥ 0.9 V/V | 0.9277 (fast_slow_passives 85 degC) | 0.9265 (fast_slow_passives 85 degC) | 0.926 (fast_slow_passives temp=85) | pass |
| rout | ≤ 60 ohm | 36.88 (slow_fast_passives 85 degC) | 36.21 (slow_fast_passives 85 degC) | 36.44 (slow_fast_passives temp=85) | pass |
| bandwidth | ≥ 150 MHz | 191.4 (fast_slow_passives 85 degC) | 199.1 (fast_slow_passives 85 degC) | 188.8 (fast_slow_passives temp=85) | pass |
| peaking | ≤ 1 dB | 0.03668 (slow_fast_passives 0 degC) | 0.05552 (slow_fast_passives 0 degC) | 0.00637 (slow_fast_passives temp=0) | pass |
| noise | ≤ 10 nV/rtHz | 5.826 (slow_fast_passives 85 degC) | 5.846 (slow_fast_passives 85 degC) | 5.847 (slow_fast_passives temp=85) | pass |
| supply_current | ≤ 600 uA | 537.7 (fast_slow_passives 85 degC) | 544.5 (fast_slow_passives 85 degC) | 544.4 (fast_slow_passives temp=85) | pass |
| span | ≥ 200 mV | 289.4 (slow_fast_passives 85 degC) | 306.3 (fast_slow_passives 85 degC) | 298.8 (fast_slow_passives temp=85) | pass |
| gain_mismatch | ≥ 0.9 V/V | 0.9322 (30 samples) | 0.9265 (sample 25, the worst of 30) | 0.9299 (typ sample 1, the worst of 30) | pass |
| span_mismatch | ≥ 200 mV | 328.8 (30 samples) | 356.5 (sample 9, the worst of 30) | 347.8 (typ sample 19, the worst of 30) | pass |
| level_shift_sigma (stretch) | ≤ 5 mV | 1.376 (30 samples) | 1.22 (sigma of 30 samples) | 1.303 (sigma of 30 samples) | met (stretch) |
| psrr (stretch) | ≥ 20 dB | 21.15 (fast_slow_passives 85 degC) | 21.03 (fast_slow_passives 85 degC) | 20.91 (fast_slow_passives temp=85) | met (stretch) |
| area (stretch) | ≤ 2500 um2 | not predicted | 1523 (bounding box of the drawn layout) | 1523 (the bounding box of gimfo_fvf) | met (stretch) |

| Column | Made by | Mismatch samples | Commit |
|---|---|---|---|
| Predicted | `gimfo size fvf` on the device tables, predicted again by `gimfo check fvf` | 30 | 38dacf4 |
| Schematic | `gimfo check fvf`, ngspice on the schematic | 30 | 38dacf4 |
| Extracted | `signoff run signoff/fvf.toml`, ngspice on the extracted layout | 30 | 38dacf4 |

## Figures against corner and temperature

![gain](datasheet_fvf/gain.png)
![rout](datasheet_fvf/rout.png)
![bandwidth](datasheet_fvf/bandwidth.png)
![peaking](datasheet_fvf/peaking.png)
![noise](datasheet_fvf/noise.png)
![supply_current](datasheet_fvf/supply_current.png)
![span](datasheet_fvf/span.png)

## Gain and noise against frequency

On the extracted netlist at the typical corner at 27 °C, the slow corner at 85 °C and the fast corner at 0 °C.

![gain_frequency](datasheet_fvf/gain_frequency.png)
![noise_frequency](datasheet_fvf/noise_frequency.png)
