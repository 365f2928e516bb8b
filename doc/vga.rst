gimfo_vga
=========

gimfo_vga is a degenerated differential VGA on the IHP SG13G2 1.2 V core devices that drives two gimfo_fvf buffers. A PMOS pair with split tails feeds a resistive load between the two outputs, whose midpoint cm carries no DC current and senses the output common mode. NMOS sinks at outp and outn return the pair current to vss, and a small common-mode amplifier drives their gates so that v(cm) equals v(vcm), the level exported by a buffer. The tails are mirrored from a constant-g_m reference, a beta multiplier on an rppd resistor with a start-up circuit, so that g_m·R of the pair holds over process and temperature. An rppd ladder between the pair sources sets four gains 6.02 dB apart under the two-bit code g1 g0. Its centre segment is never shorted, so the top setting is degenerated too, PMOS switches short the segments outside it, and always-on PMOS devices in series with the two outer segments of each side hold the lower settings against the tails' output resistance over the corners.

``make`` sizes the cell with ``gimfo size vga --spec specs/vga.toml`` (section Sizing), which writes build/vga/design.toml, renders the netlist build/vga/gimfo_vga.spice from it through gimfo/vga/vga.spice.j2, with the instances and their terminals listed in gimfo/vga/cell.py, and holds the sizing's predictions against simulation with ``gimfo check vga`` (section Predictions against simulation). The search starts from gimfo/vga/start.toml, the design point that ngspice runs of the schematic chose before the sizing existed. The sections Gain steps by hand, Input capacitance and Steps across the corners were worked out on that starting point and give its figures. ``python studies/vga_point.py`` runs the testbenches on a design point at the corner points, at the crossing points or under mismatch.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     - 1.2 V and ground
   * - inp, inn
     - input
     - differential input. The cell requires an input common mode of 0.5 V (section Input common-mode level)
   * - outp, outn
     - output
     - to the buffers' inputs, common mode held at v(vcm)
   * - ibias
     - input
     - not connected inside the cell, because the reference is on chip
   * - vcm
     - input
     - common-mode target, taken from a buffer's vcm port
   * - g0, g1
     - input
     - gain code at vss or vdd, code 3 (both high) is the top setting

Devices
-------

The table gives the design point that ``gimfo size vga`` writes (section Sizing). Each MOS size is units × fingers × finger width. The n-well of every PMOS is at vdd unless the table says otherwise. Resistances and the on-resistance of the switches and trim devices are at typical, 27 °C, from ``python studies/vga_hand.py --design build/vga/design.toml``.

.. list-table::
   :header-rows: 1

   * - Size in the design point
     - Instances
     - Kit device
     - Size
     - Role
   * - pair
     - MPA (inp, drain outn), MPB (inn, drain outp)
     - sg13_lv_pmos
     - 3 × 33 × 4.04 µm, L 0.26 µm
     - input pair, n-wells at their sources sa and sb
   * - tail
     - MTA, MTB
     - sg13_lv_pmos
     - 4 × 16 × 6 µm, L 1 µm
     - split tails, 64 times MPT
   * - tail_diode
     - MPT
     - sg13_lv_pmos
     - 6 µm, L 1 µm
     - tail mirror input, fed by MNC
   * - ref_a
     - MRA
     - sg13_lv_pmos
     - 3 × 8.01 µm, L 1 µm
     - beta multiplier diode, the pair's W/L divided by 64
   * - ref_b
     - MRB
     - sg13_lv_pmos
     - 4 × 6 × 8.01 µm, L 1 µm
     - K = 4 device, n-well at its source sr
   * - ref_r
     - RREF
     - rppd
     - 0.5 µm × 43.045 µm, 22.0 kΩ
     - sets g_m·R
   * - ref_mirror
     - MNA, MNB, MNC
     - sg13_lv_nmos
     - 2 µm, L 10 µm
     - 1:1 mirrors of the reference
   * - start_pull, start_sense, start_kick
     - MSP, MSN, MSS
     - pmos 0.3/10 µm, nmos 2/2 µm, nmos 1/0.5 µm
     -
     - start-up: MSP pulls st up, MSN pulls it down once MNB conducts, MSS drives current from pb into nb while st is high
   * - deg0
     - RD0A, RD0B
     - rppd
     - 4 µm × 0.5 µm, 49.9 Ω
     - centre segments a3–mid–b3, never shorted
   * - deg1
     - RD1A, RD1B
     - rppd
     - 1.54 µm × 1.37 µm, 275.0 Ω
     - a2–a3 and b3–b2
   * - deg2
     - RD2A, RD2B
     - rppd
     - 0.74 µm × 1.235 µm, 521.6 Ω
     - c2a–a2 and b2–c2b
   * - deg3
     - RD3A, RD3C, RD3D, RD3B
     - rppd
     - 0.5 µm × 0.845 µm, 569.1 Ω
     - two in series on each side, c3a–e3a–a1 and b1–e3b–c3b
   * - trim3
     - MC3A, MC3B
     - sg13_lv_pmos
     - 16 × 1 µm, L 0.13 µm, 207 Ω
     - always on (gate at vss), sa–c3a and c3b–sb
   * - trim2
     - MC2A, MC2B
     - sg13_lv_pmos
     - 26 × 2.5 µm, L 0.13 µm, 52.2 Ω
     - always on (gate at vss), a1–c2a and c2b–b1
   * - switch3
     - MS3A, MS3B
     - sg13_lv_pmos
     - 76 × 5 µm, L 0.13 µm, 9.07 Ω
     - sa to a3 and b3 to sb, closed at code 3
   * - switch2
     - MS2A, MS2B
     - sg13_lv_pmos
     - 30 × 5 µm, L 0.13 µm, 23.0 Ω
     - sa to a2 and b2 to sb, closed at codes 3 and 2
   * - switch1
     - MS1A, MS1B
     - sg13_lv_pmos
     - 15 × 5 µm, L 0.13 µm, 45.9 Ω
     - sa to a1 and b1 to sb, closed at codes 3, 2 and 1
   * - load
     - RLP, RLN
     - rppd
     - 0.5 µm × 4.645 µm, 2499 Ω
     - outp–cm–outn
   * - sink
     - MKP, MKN
     - sg13_lv_nmos
     - 6 × 17 × 5 µm, L 1 µm
     - output sinks, gates at ng
   * - cm_tail
     - MCT
     - sg13_lv_pmos
     - 6 µm, L 1 µm
     - common-mode amplifier tail, one MPT
   * - cm_pair
     - MCM (cm), MCV (vcm)
     - sg13_lv_pmos
     - 2 × 5 µm, L 0.5 µm
     - n-wells at their source cs
   * - cm_load
     - MCD (diode), MCO (output ng)
     - sg13_lv_nmos
     - 3.98 µm, L 1 µm
     - a sink scaled down by 128, so that ng sits at the sinks' V_GS
   * - logic_p, logic_n
     - ML…
     - pmos 1/0.13 µm, nmos 0.5/0.13 µm
     -
     - t3 = NAND(g1, g0), t2 = NOT g1, t1 = NOR(g1, g0)

The ladder runs sa–MC3A–RD3A–RD3C–a1–MC2A–RD2A–a2–RD1A–a3–RD0A–mid and on, mirrored, to sb. The switches are nested, so a closed switch shorts every segment outside it, trim devices included, and each setting adds one segment pair to the one above. The top switches are sized for g_m·R_on of 0.047 (each lies in series with its half of the centre segment), and S2 and S1 are narrower, because their junctions at sa and sb load the sources, where they make the lowest setting peak (section Steps across the corners). The resistances in the table are of each device alone, the MOS ones from the operating point of the chain at code 3.

.. list-table::
   :header-rows: 1

   * - g1 g0
     - Code
     - Closed
     - R_S + R_on, sa to sb (typ)
     - Chain gain (typ, 27 °C)
   * - 1 1
     - 3
     - S3, S2, S1
     - 200.5 Ω
     - 13.45 dB
   * - 1 0
     - 2
     - S2, S1
     - 846.1 Ω
     - 7.41 dB
   * - 0 1
     - 1
     - S1
     - 2188.1 Ω
     - 1.39 dB
   * - 0 0
     - 0
     - none
     - 5132.9 Ω
     - −4.65 dB

Currents
--------

At typical, 27 °C each tail carries 240.1 µA and the pair runs at g_m/I_D = 20.3 (g_m 4.875 mS a side), and the VGA draws 496.6 µA. Each of the reference's three branches (MRA, MRB and MPT) carries a 64th of a tail, the common-mode amplifier as much again, and the start-up pull-up about 1 µA. The constant-g_m bias makes the current follow T/R. It rises to 677.3 µA (1.36 times typical) at the fast corner at 85 °C, which is the worst point, and to 649.8 µA at ss, 85 °C with fast passives. These figures come from vga_op in ``gimfo check vga`` (build/vga/check.json), and g_m from ``python studies/vga_hand.py --design build/vga/design.toml``.

The reference devices MRA and MRB are 1 µm long and the NMOS mirrors 10 µm long, because short devices made the beta multiplier's K and mirror ratio depend on the different V_DS across MRA and MRB and across MNA and MNB. On an earlier design point (pair 0.26 µm long), g_m of the pair times a 1 kΩ rppd spread by −8 % to +9 % over the corners with MRA and MRB at the pair's length and 2 µm mirrors, and by −2 % to +2.3 % with the long devices. MRA keeps the pair's W/L divided by 64, so that the pair and MRA run at the same inversion level. At tt, 27 °C the product g_m·R_ref of the pair falls by 1.8 % with fast passives and rises by 1.6 % with slow ones, because the reference's current moves its inversion level.

Input common-mode level
-----------------------

The benches hold inp and inn at 0.5 V. The pair sources then sit at 0.5 V + V_SG, 0.82 V to 0.97 V over the corners. The level is bounded from both sides:

- The pair's V_SD is smallest at ff, 85 °C with slow passives, where v(vcm) is highest (0.480 V) and V_SG lowest. The pair keeps 192 mV above V_Dsat there at rest, which the +107 mV swing of the range row takes down to about 85 mV.
- The tails' V_SD is smallest at ss with fast passives, where the larger current raises the pair's V_SG. They keep 88 mV above V_Dsat at 0 °C and 85 mV at 85 °C. Their r_o shunts each half of the ladder, so a higher level costs the lower settings (section Steps across the corners).
- The switches' gates are at vss, so their overdrive is about the pair source voltage less a body-affected threshold. R_on of S3 is 9.07 Ω at typical.

The margins above V_Dsat are from vga_op in ``gimfo check vga``.

The cell requires an input common mode of 0.5 V, the level input_cm_v of specs/vga.toml at which the sizing and every testbench hold it. The steps and spans move with the level, because it sets the tails' headroom and their r_o, which shunts the ladder, so the spans hold their windows only near 0.5 V.

``signoff sim signoff/vga.toml chain --schematic --at temp=0,27,85 --at vicm=0.47,0.48,0.49,0.5,0.51,0.52,0.53`` ran the chain on the schematics of both cells at the five locked corners, each at 0 °C, 27 °C and 85 °C, at 1.2 V and without mismatch. Every step and span held its window from 0.48 V to 0.50 V. At 0.47 V the three-step span rose to 18.245 dB (ss with slow passives, 85 °C), and at 0.51 V it fell to 17.865 dB (ss with fast passives, 27 °C), against its window of 17.91 dB to 18.21 dB. At those points and in those 10 mV steps the level's tolerance is therefore 0.48 V to 0.50 V, with 0.5 V at its upper end. At 0.6 V the steps fail their window: ``signoff sim signoff/vga.toml chain --corner slow_fast_passives --schematic --at temp=27 --at vicm=0.5,0.6`` gave 4.60 dB for the step from code 1 to code 0 at ss with fast passives, 27 °C, against 5.52 dB to 6.52 dB.

Gain steps by hand
------------------

The gain of each half circuit is R_eff/(1/g_m + (R_S + R_on)/2) with R_eff = R_L ∥ r_o,sink ∥ [r_o,p·(1 + g_m·(R_S + R_on)/2) + (R_S + R_on)/2]. The relation was evaluated with g_m, r_o of the pair, sink and tail and the R_on of each switch and trim device from an operating point of the chain at typical, 27 °C at every code, the rppd values from a separate operating point, and solves the ladder for R_S + R_on between sa and sb. ``python studies/vga_hand.py --design gimfo/vga/start.toml`` prints it for the starting point. Against the simulated gain at typical, 27 °C, with the buffer's schematic:

.. list-table::
   :header-rows: 1

   * - Code
     - g_m (mS)
     - r_o,p (kΩ)
     - r_o,sink (kΩ)
     - r_o,tail (kΩ)
     - R_S + R_on (Ω)
     - R_eff (Ω)
     - Hand
     - Hand with r_o,tail
     - VGA, simulated
     - Chain, simulated
   * - 3
     - 5.136
     - 14.1
     - 8.72
     - 22.7
     - 200.5
     - 1494
     - 5.065
     - 5.072
     - 5.049
     - 4.705
   * - 2
     - 5.136
     - 14.1
     - 8.72
     - 22.7
     - 846.1
     - 1551
     - 2.510
     - 2.541
     - 2.517
     - 2.346
   * - 1
     - 5.136
     - 14.1
     - 8.72
     - 22.7
     - 2188.1
     - 1579
     - 1.225
     - 1.274
     - 1.259
     - 1.174
   * - 0
     - 5.136
     - 14.1
     - 8.72
     - 22.7
     - 5132.9
     - 1593
     - 0.577
     - 0.637
     - 0.629
     - 0.586

.. list-table::
   :header-rows: 1

   * - Step
     - Hand (dB)
     - Hand with r_o,tail (dB)
     - VGA, simulated (dB)
     - Chain, simulated (dB)
   * - 3 to 2
     - 6.098
     - 6.003
     - 6.046
     - 6.046
   * - 2 to 1
     - 6.231
     - 5.997
     - 6.017
     - 6.015
   * - 1 to 0
     - 6.539
     - 6.021
     - 6.028
     - 6.036

The relation as written leaves out the tails' output resistance, which lies across each half of the ladder (R_S/2 ∥ r_o,tail). It then overstates the three steps by 0.05 dB, 0.21 dB and 0.51 dB. With r_o,tail included, every setting agrees with simulation within 1.3 % and every step within 0.05 dB. The chain's figures come from the chain testbench with the extracted buffer (``python studies/vga_point.py --corners typ --temps 27``). tests/test_vga_steps.py repeats the relation, with the tails' output resistance, from an operating point of the rendered netlist of the sized point at each setting, and holds each setting's simulated gain within 3 % of it, each step within 0.1 dB, the settings in order and g_m·R_on of the top switch at 0.05 or less. On the sized point (``python studies/vga_hand.py --design build/vga/design.toml``) the relation with r_o,tail gives 5.895, 2.962, 1.487 and 0.742 at codes 3 to 0 against 5.877, 2.938, 1.471 and 0.733 simulated, within 1.3 %. The relation leaves the pair's own r_o out of the degenerated transconductance, g_m/(1 + (g_m + g_ds)·R_S/2), which at code 0 of the starting point reads 1.3 % high without it (tests/test_equations.py). The sizing's model keeps the term (equations.vga_setting_gain).

Input capacitance
-----------------

At the top code little degeneration bootstraps the pair's gate-source capacitance, and its gate-drain capacitance is multiplied by the stage gain, so each input presents C_gs/(1 + g_m·R_S/2) + C_gd·(1 + A). C_gs here is the sum of the kit model's cgs, cgsol and cgb of one side's pair (the n-well is at the source), C_gd the sum of cgd and cgdol, and A the differential gain from inp to outn at 50 MHz. At typical, 27 °C the relation gives 1.297 pF at code 3 and 0.725 pF at code 2 against 1.313 pF and 0.746 pF from an AC run (``python studies/vga_hand.py --design gimfo/vga/start.toml``), and tests/test_vga_steps.py holds both codes within 20 %. The pair is 0.25 µm long at the W/L of a 0.35 µm pair 600 µm wide, which has about half the gate area and 71 % of the overlap. In the runs of the section Steps across the corners that change cut the top-code figure from 2.13 pF to 1.39 pF at the worst corner point, at the cost of r_o,p (14.1 kΩ at typical against 21 kΩ).

Steps across the corners
------------------------

Each span (two steps, 12.04 dB, and three steps, 18.06 dB) must hold within 0.15 dB at every corner point, so that codes of the same channel gain agree once the step attenuator is in front. The constant-g_m reference holds g_m·R of the pair within about 2 %, and that alone would hold the spans within about 0.1 dB. What moves them more is the tails' output resistance, which lies across each half of the ladder. At code 0 each half is about 2.57 kΩ, and r_o,tail runs from 14.5 kΩ at ss with fast passives, where the tails carry the most current with the least headroom, to 31 kΩ at ff with slow passives. The lowest setting then gains most where r_o,tail is lowest, and the three-step span falls there. On a design point without trim devices (attempt 2 below), the hand relation of the section Gain steps by hand gave the VGA's own three-step span from 17.68 dB to 18.32 dB over the ten corner points, 17.92 dB to 18.14 dB with r_o,tail held at its typical value, and 18.05 dB to 18.20 dB with r_o,tail, r_o,p and R_on all held.

A longer tail raises r_o,tail, and a wider one gains headroom, but both add junction capacitance at sa and sb, where at code 0 it meets the whole half ladder and makes the chain peak. Smaller switches take capacitance off those nodes but make R_on, which the reference does not track, a larger share of the settings. The trim devices MC3A, MC3B, MC2A and MC2B act on the lower settings alone, because the switches above them short them. Their R_on rises at ss, where the tails' headroom is least, and their share of the ladder rises with fast passives, where the tails' current is greatest, so the degeneration of the lower settings rises where the tails' shunt lowers it. Their R_on also rises with temperature, which the three-step span does not need. The segment deg3 is therefore two rppd units in series on each side, because the contact resistance of an rppd does not move with the passive corner and falls with temperature (tc1rc of −950 ppm/K against 170 ppm/K of the body), which takes back part of the trims' rise.

The ladder lengths of the starting point were trimmed by ``python studies/vga_trim.py --design gimfo/vga/start.toml``: Newton steps on the four lengths at typical, 27 °C toward the top gain (13.45 dB) and three step targets, after which each target moves by the offset of the centre of its corner spread (step 1, the two-step span and the three-step span), twice. Run on the starting point, it returns the lengths of gimfo/vga/start.toml, with step targets at typical of 6.045 dB, 6.009 dB and 6.040 dB. The attempts below were run at the ten corner points with the buffer's schematic. Attempt 7 and the starting point were trimmed that way. Attempts 1 to 6 were trimmed by an earlier form of the procedure, which centred each step rather than the spans, once, and they were run on versions of the cell's instance list without the trim devices or with a single deg3 unit, which are not kept in the repository.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Three-step span
     - Chain peaking
     - Input capacitance
   * - 1: R_L 1.97 kΩ, a centre segment, pair 3 × 40 × 5 µm at 0.35 µm, switches of 80, 40 and 20 fingers, no trim devices
     - 17.73 dB to 18.40 dB
     - 0.48 dB
     - 2.13 pF
   * - 2: pair at 0.25 µm and the same W/L
     - 17.75 dB to 18.39 dB
     - 0.99 dB
     - 1.39 pF
   * - 3: attempt 2 with the tails 3 µm long and three times as wide
     - 17.86 dB to 18.29 dB
     - 5.10 dB
     - 1.39 pF
   * - 4: attempt 1 with the tails 2 µm long and twice as wide
     - 17.81 dB to 18.35 dB
     - 2.33 dB
     - 2.13 pF
   * - 5: attempt 1 with switches of 30, 15 and 8 fingers
     - 17.64 dB to 18.49 dB
     - 0.00 dB
     - 2.13 pF
   * - 6: attempt 2 with trim devices (8 × 1 µm and 16 × 2.5 µm), switches of 60, 30 and 15 fingers
     - 17.96 dB to 18.22 dB
     - 0.45 dB
     - 1.39 pF
   * - 7: attempt 6 with deg3 as two units and trim3 of 10 × 1 µm
     - 17.97 dB to 18.14 dB
     - 0.47 dB
     - 1.40 pF
   * - the starting point: attempt 7 with top switches of 76 fingers
     - 17.97 dB to 18.15 dB
     - 0.83 dB
     - 1.40 pF

The starting point's top switches are wider than attempt 7's so that g_m·R_on stays at 0.05 or less, at the cost of peaking, which the extracted buffer brings down to 0.66 dB. On the point of attempt 6 with RREF 41 µm long, R_L of 2.2 kΩ and 2.4 kΩ (load 4.0 µm and 4.4 µm long, trimmed the same way) spread the three-step span over 0.27 dB and 0.30 dB against 0.24 dB at 1.97 kΩ, for 2 mV to 4 mV more range with the vcm input low, so R_L is held where the span rows leave a margin.

Sizing
------

``gimfo size vga --spec specs/vga.toml [--minimise noise|current|area]`` sizes the cell from the device tables and the equation layer (gimfo/vga/model.py, gimfo/vga/size.py) and writes build/vga/design.toml, build/vga/prediction.json and the netlist. The model solves the operating point of the reference, the tails, the pair, the sinks and the common-mode amplifier at each corner point from the tables. On that point it solves the small-signal chain, each half circuit with the ladder, the switches and trim devices in triode and the buffer's two-node model on its output, for the gain at each setting, the bandwidth, the peaking, the noise at 10 MHz and the input capacitance at 50 MHz. The range comes from a large-signal sweep of the half circuit through the buffer's DC transfer, taken where the slope falls to 90 %. The rppd values come from the passives' runs, as for the buffer. The tables hold one 2 µm finger, so a short ngspice characterisation at each process and temperature (build/vga/junctions) adds the drain junctions of multi-finger devices, the overlap capacitance that grows with finger width and the current per µm of a wide finger. Without it the bandwidth was predicted 29 % low.

The search runs over the grid below, with the widths drawn as whole fingers near 4 µm (pair), 5 µm (sinks and switches) and 6 µm (tails). The reference diode keeps the pair's W/L over the mirror ratio, the cm_load device is the sink scaled down by 128, and switch2 and switch1 take 0.4 and 0.2 of the top switch's fingers. The reference mirrors, the start-up devices, the common-mode amplifier's pair and tail, the decoder and the finger widths of the trim devices are taken from the starting point gimfo/vga/start.toml.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Values
   * - R_L per side
     - 1000, 1375, 1750, 2125 and 2500 Ω
   * - pair length
     - 0.13, 0.26 and 0.5 µm
   * - pair width
     - 200, 300, 400, 550 and 700 µm
   * - centre segment (both deg0 units)
     - 100, 140 and 180 Ω
   * - top switch
     - 50, 76 and 100 fingers
   * - reference resistor, which sets the tail current
     - 16, 19, 22 and 26 kΩ
   * - tail mirror ratio
     - 48, 64 and 80
   * - sinks
     - 1, 2 and 3 µm long, 300, 500 and 700 µm wide
   * - v(vcm) window
     - the narrowest of 0.30 V to 0.50 V, 0.28 V to 0.50 V, 0.30 V to 0.54 V and 0.28 V to 0.54 V that holds the buffer's predicted v(vcm) at every corner point

Every candidate is screened at three points. At ss with fast passives, 85 °C, where the reference runs hottest, it must keep the supply current's design margin. At ff with slow passives, 85 °C, the narrowest case of the channel, the top code with a first ladder from the relation must keep the margins of bandwidth, input capacitance and top gain. At ss with fast passives, 0 °C, code 0 must peak by 0.9 dB at most. Of the candidates that pass, at most 120 are predicted at all 15 corner points, taken from each group of lengths in turn by their least screened margin. For each of them the trim devices are scaled by 0.6, 1 or 1.6, and deg1, deg2 and deg3 are set by the model so that the first step, the two-step span and the three-step span are centred over the corner points. The scale that holds the spans closest is kept. The range is predicted at the two ends of the window, the sinks' edge at the window's floor at ss with fast passives, 0 °C, and the pair's edge at its ceiling at ff with slow passives, 85 °C, with the vcm input also 30 mV low. A candidate is kept where every row of specs/vga.toml keeps its design margin at its worst corner point, both spans stay within 0.12 dB of 12.04 dB and 18.06 dB (the rows' 0.15 dB less 0.03 dB for the model's own error), the chain peaks by 0.9 dB at most and g_m·R_on of the top switch is 0.05 or less at typical. The objective (the specification's, noise by default) picks one, and ties go to current, then area, then the order of the grid. Where no candidate is kept, the command exits with status 2 and names the binding row and the best margin found. The range under mismatch is predicted from the pair's and sinks' offset (2.04 σ, the expected worst of 30 samples) and printed, but not screened.

On the default specification the search screened 72 900 candidates, of which 2 245 passed the screen, 120 were predicted at every corner point and 7 were kept, in 23.7 s (the run of ``make`` on 8 cores before the commit that added this section). ``python benchmarks/vga_size_speed.py`` times the search on one core against the 30 s budget and gave 26.3 s and 27.3 s in two runs on that tree. The cost lies mostly in the survivors' predictions, one batch for each of the nine groups of lengths at each corner point, so it hardly falls with fewer survivors. With 200 survivors the same point was chosen. The sized point differs from the starting point in the pair (3 × 33 × 4.04 µm at L 0.26 µm against 3 × 40 × 3.57 µm at L 0.25 µm), R_L (2.50 kΩ against 1.97 kΩ), the centre segment (49.9 Ω against 91.4 Ω per unit), the reference resistor (22.0 kΩ against 20.96 kΩ), shorter sinks (L 1 µm against 3 µm), the trims (16 and 26 fingers against 10 and 16) and the outer ladder lengths. Its window is 0.30 V to 0.50 V, and the buffer's predicted v(vcm) runs from 0.306 V to 0.464 V.

Predictions against simulation
------------------------------

``gimfo check vga`` runs vga_op, vga_chain, vga_range and vga_ports on the sized schematic with the buffer's schematic at the 15 corner points, and vga_op, vga_chain and vga_range on 30 mismatch samples at typical, 27 °C (seeds 1 to 30), and holds each row's prediction within 15 % of the simulated figure, dB figures as their voltage ratio. The common-mode step and start-up testbenches take two thirds of the time of all six and no prediction covers them, so the check lists their rows as not run and leaves them to sign-off, which runs both at every corner point. The run of ``make`` on 8 cores before the commit that added this section made 150 ngspice runs in 37.8 s and found no miss:

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted worst
     - Simulated worst
     - Where simulated
     - Largest error
   * - step_error
     - 0.087 dB
     - 0.107 dB
     - ff, fast passives, 85 °C
     - +0.3 %
   * - top_gain
     - 14.15 dB
     - 14.21 dB
     - ss, fast passives, 85 °C
     - −1.9 %
   * - noise
     - 5.51 nV/√Hz
     - 5.49 nV/√Hz
     - ss, slow passives, 85 °C
     - +0.4 %
   * - bandwidth
     - 147.9 MHz
     - 149.8 MHz
     - ff, slow passives, 85 °C
     - −3.4 %
   * - supply_current
     - 688.8 µA
     - 677.3 µA
     - ff, fast passives, 85 °C
     - +2.5 %
   * - range
     - ±119.8 mV
     - ±120.5 mV
     - ff, slow passives, 85 °C
     - −2.2 %
   * - range_mismatch
     - ±130.6 mV
     - ±133.7 mV
     - sample 8
     - −2.3 %
   * - input_capacitance
     - 1.532 pF
     - 1.533 pF
     - ff, fast passives, 0 °C
     - −0.9 %
   * - chain_peaking
     - 0.73 dB
     - 0.84 dB
     - ss, fast passives, 0 °C
     - −1.3 %
   * - range_vcm_low
     - ±114.5 mV
     - ±116.9 mV
     - ff, slow passives, 85 °C
     - −4.2 %

Each step and span is also held at each corner point, within 1 % as voltage ratios, and the spans are predicted 0.017 dB to 0.086 dB high, most at the fast corners. The output common-mode level is predicted as the buffer's v(vcm), which the loop holds, and reads 3.1 % to 3.7 % low because the buffer's own model puts v(vcm) 12 mV to 16 mV below simulation. The model's figures at the starting point, against its simulated figures in tests/cases/vga_start_simulated.json, are held within 15 % by tests/test_vga_size.py, with the spans within 0.1 dB.

Testbenches
-----------

Every deck has a title line and ``.param vicm``, takes its supply from the parameter vdd, and prints each figure as ``name = number``. Sign-off supplies the models, the temperature and the cells, with the buffer extracted from its layout. The buffers take 20 µA into ibias from ideal sources and drive 2 kΩ ∥ 1 pF (2 kΩ in vga_op and vga_startup). The first buffer's vcm port feeds the VGA's vcm input. The gain code comes from ideal sources on g0 and g1, and the decks step it with ``alter``. The decks solve their operating point from zero with ``.option noopiter`` and no ``.nodeset``, as the buffer's testbenches do (doc/check.rst, section Start from zero). The five decks other than vga_ports, on the design point of that time, were run once outside CI at the 15 corner points of the check and the 12 crossing points of ``gimfo check fvf --crossings`` in three ways: with the option and vga_startup's earlier nodeset on the reference node pb, without the option, and with the option and without that nodeset. Every run reached its operating point, and the three agreed on every figure within 0.01 % except the nanovolt ringing figures of vga_cm_step and release_us of vga_startup, which moved by at most 0.04 µs. The start-up testbench's operating current idd_op_ua was the same with and without the nodeset at all 27 points, so vga_startup carries no nodeset. Its copy b still starts from the zero-current state through ``.ic``, because that state is what it tests.

.. list-table::
   :header-rows: 1

   * - Deck
     - Method
     - Figures
   * - vga_op.sp
     - operating point, the VGA on a supply of its own
     - idd_ua, cm_error_mv ((v(outp) + v(outn))/2 − v(vcm)), vcm, tail_ua, saturation margins of pair, tail and sink
   * - vga_chain.sp
     - noise at 10 MHz at code 3 referred to the differential source, then AC at codes 3 to 0
     - gain_top_db and gain0…3_db at 1 MHz, step1…3_db, step_error_db, span2_db and span3_db (code 3 against codes 1 and 0), bw0…3_mhz (first −3 dB point), bw_min_mhz, peak0…3_db (greatest gain over the 1 MHz value), peaking_db, vn_top
   * - vga_cm_step.sp
     - transient at each code: input common mode +50 mV at 0.5 µs, v(vcm) +20 mV at 3 µs through a source between the buffer's vcm port and the VGA
     - settle{code}_ns (last time any of cm, outp, outn is more than 1 mV from its final value), peak_in{code}_mv, overshoot{code}_pct after the vcm step, ring{code}_mv (peak to peak over the last 0.5 µs of each window), and their maxima
   * - vga_range.sp
     - DC sweep of the differential input over ±120 mV in 0.5 mV steps at code 3, then the same sweep with the VGA's vcm input 30 mV below the buffer's v(vcm)
     - range_mv, the smaller excursion of either buffer output at the edges of the contiguous range around the quiescent point where d(v(bufp) − v(bufn))/dv_in stays at 90 % of its quiescent value or more, and range_vcm_low_mv from the second sweep; vga_range_mv and vga_range_vcm_low_mv apply the same rule at outp and outn
   * - vga_ports.sp
     - AC at 50 MHz at codes 3 to 0 with 0.5 V of signal on each input through a probe source, then AC at 1 MHz with 1 A into outp and out of outn and the input held
     - cin3…0_pf (the greater side, from the imaginary part of the input current), cin_top_pf (code 3), rout3…0_ohm (half the differential voltage), rout_max_ohm
   * - vga_startup.sp
     - two copies in one transient of 200 µs: copy a with all supplies ramped from 0 V over 100 µs, copy b at full supply with ``.ic`` holding pb at vdd and nb at 0 V
     - ramp_pct and release_pct (VGA current over 190 µs to 200 µs against the operating point of the same copy), ramp_us (time after the ramp ends that copy a was last more than 5 % off), release_us

Each deck also runs as it stands in this folder at typical, 27 °C, with the kit's .spiceinit beside it. ``signoff run signoff/vga.toml`` runs every deck at the five locked corners at 0 °C and 85 °C with the extracted buffer. The locked rows come from signoff/vga.limits.toml, and the project's own rows, with their limits, stand in signoff/vga.toml. tests/test_vga_benches.py runs vga_chain, vga_ports and vga_range on behavioural cells of known gains, capacitances and limits (tests/cases/cells), in both orders where a testbench picks the greater side or setting.

Results
-------

``signoff run signoff/vga.toml`` runs every testbench on the schematic of the sized VGA with the extracted buffer, at the five locked corners at 0 °C and 85 °C, and draws the 30 mismatch samples of range_mismatch at typical, 0 °C and 85 °C. Every row is met on the schematic. The table gives the worst figure of the run on the tree of the commit that sized the VGA.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - step_error (locked)
     - ≤ 0.5 dB
     - 0.107 dB
     - ff, fast passives, 85 °C
   * - top_gain (locked)
     - ≥ 12 dB
     - 14.20 dB
     - ss, fast passives, 85 °C
   * - noise (locked)
     - ≤ 10 nV/√Hz
     - 5.49 nV/√Hz
     - ss, slow passives, 85 °C
   * - bandwidth (locked)
     - ≥ 100 MHz
     - 144.7 MHz
     - ff, slow passives, 85 °C
   * - supply_current (locked)
     - ≤ 800 µA
     - 677.3 µA
     - ff, fast passives, 85 °C
   * - step_3_to_2
     - 6.02 ± 0.5 dB
     - 5.914 dB
     - ff, fast passives, 85 °C
   * - step_2_to_1
     - 6.02 ± 0.5 dB
     - 5.959 dB
     - ff, slow passives, 0 °C
   * - step_1_to_0
     - 6.02 ± 0.5 dB
     - 6.105 dB
     - ff, fast passives, 0 °C
   * - span_two_steps
     - 12.04 ± 0.15 dB
     - 11.902 dB (11.902 dB to 12.087 dB)
     - ff, fast passives, 85 °C
   * - span_three_steps
     - 18.06 ± 0.15 dB
     - 17.954 dB (17.954 dB to 18.098 dB)
     - ss, fast passives, 0 °C
   * - chain_peaking
     - ≤ 1 dB
     - 0.67 dB
     - ss, fast passives, 0 °C
   * - cm_error
     - ± 10 mV
     - −0.90 mV
     - ff, slow passives, 85 °C
   * - cm_settling
     - ≤ 1 µs
     - 42.2 ns
     - ss, slow passives, 85 °C
   * - cm_overshoot
     - ≤ 10 %
     - 0.073 %
     - ff, fast passives, 85 °C
   * - cm_ringing
     - ≤ 0.1 mV
     - 3 nV
     - ff, fast passives, 0 °C
   * - range
     - ≥ ±100 mV
     - ±120.5 mV
     - ff, slow passives, 85 °C
   * - range_vcm_low
     - ≥ ±100 mV
     - ±116.9 mV
     - ff, slow passives, 85 °C
   * - range_mismatch
     - ≥ ±100 mV
     - ±124.6 mV (sample 7)
     - tt, 0 °C
   * - input_capacitance
     - ≤ 2 pF
     - 1.533 pF
     - ff, fast passives, 0 °C
   * - startup_ramp
     - 100 ± 1 %
     - 100 %
     - every point
   * - startup_release
     - 100 ± 1 %
     - 100 %
     - every point
   * - startup_time
     - ≤ 5 µs
     - 0.67 µs
     - ss, slow passives, 85 °C

The margins against the design margins of specs/vga.toml are 0.24 dB on the step error (0.35 dB), 1.20 dB on the top gain (13 dB), 3.2 nV/√Hz on the noise (8.7 nV/√Hz), 24.7 MHz on the bandwidth (120 MHz), 42.7 µA on the supply current (720 µA), 10.5 mV on the range (110 mV) and 0.27 pF on the input capacitance (1.8 pF). The two-step span keeps only 0.012 dB to its lower limit at ff with fast passives, 85 °C, and the three-step span 0.044 dB, against 0.074 dB and 0.062 dB on the starting point. The sizing held both 0.03 dB inside their windows by its own prediction, which reads the spans 0.017 dB to 0.086 dB high (section Predictions against simulation), so that guard is smaller than the model's error at the fast corners. With the extracted buffer the bandwidth is 144.7 MHz, against 149.8 MHz with its schematic. Each output presents 1.55 kΩ in differential mode at typical, 27 °C and at most 1.89 kΩ (code 0, ff with slow passives at 0 °C, vga_ports in ``gimfo check vga``), so the buffer's own row peaking_vga in signoff/fvf.toml drives it from 1.9 kΩ. The sizing does not screen that output resistance against the buffer's row. At rest the pair keeps at least 192 mV above V_Dsat, the tails 85 mV and the sinks 189 mV (vga_op in ``gimfo check vga``). The switches and trim devices work in triode by design, and the start-up sense device MSN holds st low in triode.

Corners, crossings and mismatch
-------------------------------

``gimfo check vga --crossings`` runs vga_op, vga_chain, vga_range and vga_startup on the sized schematic with the buffer's schematic at the 12 crossing points of ``gimfo check fvf --crossings`` (sf and fs with typical passives and both passive crossings at 0 °C and 85 °C, ss with slow passives at 0 °C, and ff with fast passives at 85 °C at 1.2 V, 1.14 V and 1.26 V), and 30 mismatch samples at each end of the v(vcm) window, and writes build/vga/crossings.md. It ran once outside CI at the commit that sized the VGA (168 ngspice runs, 248 s on 3 workers). Every row holds at 1.2 V. The table gives the figures that come nearest their limits.

.. list-table::
   :header-rows: 1

   * - Point
     - span_two_steps
     - span_three_steps
     - range
     - step_error
     - startup_time
   * - ff, fast passives, 85 °C
     - 11.901 dB
     - 18.000 dB
     - ±123.3 mV
     - 0.107 dB
     - 0.55 µs
   * - ff, slow passives, 85 °C
     - 11.927 dB
     - 18.007 dB
     - ±120.5 mV
     - 0.065 dB
     - 0.60 µs
   * - ss, fast passives, 0 °C
     - 11.996 dB
     - 17.953 dB
     - ±132.4 mV
     - 0.064 dB
     - 0.59 µs
   * - ff, fast passives, 85 °C, 1.14 V
     - 11.881 dB (miss)
     - 17.884 dB (miss)
     - ±128.6 mV
     - 0.090 dB
     - 0.55 µs
   * - ff, fast passives, 85 °C, 1.26 V
     - 11.846 dB (miss)
     - 17.993 dB
     - ±106.6 mV
     - 0.164 dB
     - 0.53 µs

The crossings run takes only one point off the supply, ff with fast passives at 85 °C, and there the spans leave their windows: the two-step span at 1.14 V and at 1.26 V, the three-step span at 1.14 V (table above). That point does not bound the other corners off the supply. At 1.14 V and ss with fast passives, 85 °C, the step from code 1 to code 0 and both spans also fail: ``signoff sim signoff/vga.toml chain --corner slow_fast_passives,fast --schematic --at temp=85 --at vdd=1.14,1.2`` gave 5.496 dB for that step against 5.52 dB to 6.52 dB, and 11.672 dB and 17.168 dB for the spans, with the schematics of both cells. The supply is fixed at 1.2 V in the locked corners, so no row holds these cases, and they stand in signoff/pending as gimfo:crossings:vga:spans_off_supply. The starting point reached 17.91 dB for the three-step span at ff with fast passives, 85 °C and 1.14 V, on the limit. The sizing centres the spans at 1.2 V only. At 1.26 V the range also falls to ±106.6 mV, because the buffer's v(vcm) rises to 0.537 V and takes the pair's headroom.

Under mismatch, 30 samples at ss with fast passives, 0 °C, hold the range at ±127.6 mV at the worst sample and ±129.8 mV with the vcm input 30 mV low, and 30 samples at ff with slow passives, 85 °C, at ±115.6 mV and ±109.6 mV, with the output common-mode error within 8.4 mV. The check's 30 samples at typical, 27 °C give the spans up to 12.30 dB and 18.29 dB, outside the 0.15 dB that the rows allow at the corner points, as on the starting point. The spans are held at the corner points only.

Start-up fault
--------------

The fault startup_removed of signoff/vga.toml renders the cell without MSP, MSN and MSS, and sign-off holds that the start-up testbench fails then. In the fault's runs of the sign-off of the sized point at the ten corner points, copy b draws 0.001 % of its operating current after 200 µs at ss, 0 °C with either passive corner, and at the other points it starts only through leakage after 2.4 µs to 138 µs, against 0.56 µs to 0.67 µs with the start-up circuit. The slow ramp passes without the start-up circuit at every point, so the ramp alone would not have shown the fault. On the sized point the copy without start-up stalled ngspice's trapezoidal integration at ff with fast passives, 0 °C, where the reference kicks on after 35 µs (timestep too small at pb), and a run that stops is no catch, so vga_startup integrates with gear. On the same deck with gear the copy ran to its end, and the healthy cell's figures in the sign-off stayed within every row.

Range
-----

At the top setting the pair's sources are joined through the centre segment and the top switches, so the pair is degenerated and its linear range grows. On the starting point they gave 200.5 Ω at typical, g_m·R of about 0.51 per side, and R_L of 1.97 kΩ per side doubled the impedance level of the first design, so ±107 mV at the VGA output needed about ±72 µA of the 249 µA in each side, against ±125 µA of 245 µA at R_L near 1 kΩ. The sized point has 117.4 Ω between the sources at typical (g_m·R of about 0.29 per side) and R_L of 2.50 kΩ, so the same swing needs about ±69 µA of its 240 µA (107 mV over R_eff of 1554 Ω, section Gain steps by hand). With the buffer's v(vcm) at 0.317 V or more, the sinks keep their output resistance over the swing, and the range is least (±120.5 mV) at ff with slow passives at 85 °C, where the pair's headroom is least. The sizing predicts the range at both ends of the v(vcm) window (section Sizing).

Sign-off
--------

signoff/vga.toml includes the locked limits and names gimfo_vga with no layout and gimfo_fvf with its layout, so every row is held on the schematic of the VGA (the item ROW/schematic) with the extracted buffer in each testbench. The extracted items of the VGA stand in signoff/pending as vga: rows with their schematic figures until its layout, which belongs to the next release, and ``signoff run signoff/vga.toml`` ends in SIGNOFF OPEN.
