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
| gain | ≥ 0.9 V/V | 0.9284 (fast_slow_passives 85 degC) | 0.9282 (fast_slow_passives 85 degC) | 0.928 (fast_slow_passives temp=85) | pass |
| rout | ≤ 60 ohm | 33.52 (slow 85 degC) | 32.83 (slow 85 degC) | 33.14 (slow temp=85) | pass |
| bandwidth | ≥ 150 MHz | 241 (slow 85 degC) | 253.2 (slow 85 degC) | 241.4 (slow temp=85) | pass |
| peaking | ≤ 1 dB | 0.05772 (slow_fast_passives 0 degC) | 0.0797 (slow_fast_passives 0 degC) | 0.01804 (slow_fast_passives temp=0) | pass |
| noise | ≤ 10 nV/rtHz | 5.861 (fast 85 degC) | 5.87 (fast 85 degC) | 5.87 (fast temp=85) | pass |
| supply_current | ≤ 600 uA | 531.6 (fast 0 degC) | 539.4 (fast 0 degC) | 539.2 (fast temp=0) | pass |
| span | ≥ 200 mV | 282.9 (fast 85 degC) | 308.4 (fast 85 degC) | 308.3 (fast temp=85) | pass |
| vcm_floor | ≥ 0.28 V | 0.3059 (slow 0 degC) | 0.3176 (slow_fast_passives 0 degC) | 0.3172 (slow_fast_passives temp=0) | pass |
| vcm_ceiling | ≤ 0.54 V | 0.4641 (fast 85 degC) | 0.48 (fast_slow_passives 85 degC) | 0.4796 (fast_slow_passives temp=85) | pass |
| gain_mismatch | ≥ 0.9 V/V | 0.9328 (30 samples) | 0.9274 (sample 25, the worst of 30) | 0.9301 (typ sample 1, the worst of 30) | pass |
| span_mismatch | ≥ 200 mV | 355.7 (30 samples) | 366.1 (sample 11, the worst of 30) | 348.1 (typ sample 1, the worst of 30) | pass |
| level_shift_sigma (stretch) | ≤ 5 mV | 1.563 (30 samples) | 1.479 (sigma of 30 samples) | 1.677 (sigma of 30 samples) | met (stretch) |
| psrr (stretch) | ≥ 20 dB | 21.85 (fast_slow_passives 85 degC) | 21.78 (fast_slow_passives 85 degC) | 21.69 (fast_slow_passives temp=85) | met (stretch) |
| area (stretch) | ≤ 2500 um2 | 1737 (floorplan of the design point) | 1737 (bounding box of the drawn layout) | 1737 (the bounding box of gimfo_fvf) | met (stretch) |

| Column | Made by | Mismatch samples | Commit |
|---|---|---|---|
| Predicted | `gimfo size fvf` on the device tables, predicted again by `gimfo check fvf` | 30 | 2bd775a |
| Schematic | `gimfo check fvf`, ngspice on the schematic | 30 | 2bd775a |
| Extracted | `signoff run signoff/fvf.toml`, ngspice on the extracted layout | 30 | 2bd775a |

## Figures against corner and temperature

![gain](datasheet_fvf/gain.png)
![rout](datasheet_fvf/rout.png)
![bandwidth](datasheet_fvf/bandwidth.png)
![peaking](datasheet_fvf/peaking.png)
![noise](datasheet_fvf/noise.png)
![supply_current](datasheet_fvf/supply_current.png)
![span](datasheet_fvf/span.png)
![vcm_floor](datasheet_fvf/vcm_floor.png)
![vcm_ceiling](datasheet_fvf/vcm_ceiling.png)

## Gain and noise against frequency

On the extracted netlist at the typical corner at 27 °C, the slow corner at 85 °C and the fast corner at 0 °C.

![gain_frequency](datasheet_fvf/gain_frequency.png)
![noise_frequency](datasheet_fvf/noise_frequency.png)
