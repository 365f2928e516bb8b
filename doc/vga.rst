gimfo_vga
=========

gimfo_vga is a degenerated differential VGA on the IHP SG13G2 1.2 V core devices that drives two gimfo_fvf buffers. A PMOS pair with split tails feeds a resistive load between the two outputs, whose midpoint cm carries no DC current and senses the output common mode. NMOS sinks at outp and outn return the pair current to vss, and a small common-mode amplifier drives their gates so that v(cm) equals v(vcm), the level exported by a buffer. The tails are mirrored from a constant-g_m reference, a beta multiplier on an rppd resistor with a start-up circuit, so that g_m·R of the pair holds over process and temperature. An rppd ladder between the pair sources sets four gains 6.02 dB apart under the two-bit code g1 g0. Its centre segment is never shorted, so the top setting is degenerated too, PMOS switches short the segments outside it, and always-on PMOS devices in series with the two outer segments of each side hold the lower settings against the tails' output resistance over the corners.

``make`` renders the netlist build/vga/gimfo_vga.spice from the starting design point specs/vga_start.toml through gimfo/templates/vga.spice.j2, with the instances and their terminals listed in gimfo/vga.py. The design point was chosen by ngspice runs of the schematic at the locked corners, not by a sizing step, which replaces it in a later step. The ladder lengths of the point come from ``python studies/vga_trim.py`` (section Steps across the corners), and ``python studies/vga_point.py`` runs the testbenches on a design point at the corner points, at the crossing points or under mismatch.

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
     - differential input, common mode 0.5 V in the testbenches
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

Each MOS size is units × fingers × finger width. The n-well of every PMOS is at vdd unless the table says otherwise. Resistances are at typical, 27 °C.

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
     - 3 × 40 × 3.57 µm, L 0.25 µm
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
     - 3 × 8.93 µm, L 1 µm
     - beta multiplier diode, the pair's W/L divided by 64
   * - ref_b
     - MRB
     - sg13_lv_pmos
     - 4 × 6 × 8.93 µm, L 1 µm
     - K = 4 device, n-well at its source sr
   * - ref_r
     - RREF
     - rppd
     - 0.5 µm × 41 µm, 20.96 kΩ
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
     - 4 µm × 1.14 µm, 91.4 Ω
     - centre segments a3–mid–b3, never shorted
   * - deg1
     - RD1A, RD1B
     - rppd
     - 1.54 µm × 1.575 µm, 309.3 Ω
     - a2–a3 and b3–b2
   * - deg2
     - RD2A, RD2B
     - rppd
     - 0.74 µm × 1.355 µm, 563.1 Ω
     - c2a–a2 and b2–c2b
   * - deg3
     - RD3A, RD3C, RD3D, RD3B
     - rppd
     - 0.5 µm × 0.89 µm, 592.0 Ω
     - two in series on each side, c3a–e3a–a1 and b1–e3b–c3b
   * - trim3
     - MC3A, MC3B
     - sg13_lv_pmos
     - 10 × 1 µm, L 0.13 µm, 333 Ω
     - always on (gate at vss), sa–c3a and c3b–sb
   * - trim2
     - MC2A, MC2B
     - sg13_lv_pmos
     - 16 × 2.5 µm, L 0.13 µm, 85 Ω
     - always on (gate at vss), a1–c2a and c2b–b1
   * - switch3
     - MS3A, MS3B
     - sg13_lv_pmos
     - 76 × 5 µm, L 0.13 µm, 9.1 Ω
     - sa to a3 and b3 to sb, closed at code 3
   * - switch2
     - MS2A, MS2B
     - sg13_lv_pmos
     - 30 × 5 µm, L 0.13 µm, 23.1 Ω
     - sa to a2 and b2 to sb, closed at codes 3 and 2
   * - switch1
     - MS1A, MS1B
     - sg13_lv_pmos
     - 15 × 5 µm, L 0.13 µm, 46.2 Ω
     - sa to a1 and b1 to sb, closed at codes 3, 2 and 1
   * - load
     - RLP, RLN
     - rppd
     - 0.5 µm × 3.6 µm, 1968 Ω
     - outp–cm–outn
   * - sink
     - MKP, MKN
     - sg13_lv_nmos
     - 6 × 20 × 5 µm, L 3 µm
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
     - 4.69 µm, L 3 µm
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

At typical, 27 °C each tail carries 249 µA and the pair runs at g_m/I_D = 20.6 (g_m 5.14 mS a side). The reference carries 4.0 µA in each of its three branches (MRA, MRB and MPT), the common-mode amplifier as much again and the start-up pull-up about 1 µA, so the VGA draws 514.5 µA. The constant-g_m bias makes the current follow T/R. It rises to 701.6 µA (1.36 times typical) at the fast corner at 85 °C, which is the worst point, and to 672.9 µA at ss, 85 °C with fast passives.

The reference devices MRA and MRB are 1 µm long and the NMOS mirrors 10 µm long, because short devices made the beta multiplier's K and mirror ratio depend on the different V_DS across MRA and MRB and across MNA and MNB. On an earlier design point (pair 0.26 µm long), g_m of the pair times a 1 kΩ rppd spread by −8 % to +9 % over the corners with MRA and MRB at the pair's length and 2 µm mirrors, and by −2 % to +2.3 % with the long devices. MRA keeps the pair's W/L divided by 64, so that the pair and MRA run at the same inversion level. At tt, 27 °C the product g_m·R_ref of the pair falls by 1.8 % with fast passives and rises by 1.6 % with slow ones, because the reference's current moves its inversion level.

Input common-mode level
-----------------------

The benches hold inp and inn at 0.5 V. The pair sources then sit at 0.5 V + V_SG, 0.82 V to 0.97 V over the corners. The level is bounded from both sides:

- The pair's V_SD is smallest at ff, 85 °C with slow passives, where v(vcm) is highest (0.479 V) and V_SG lowest. The pair keeps 189 mV above V_Dsat there at rest, which the +107 mV swing of the range row takes down to about 80 mV.
- The tails' V_SD is smallest at ss with fast passives, where the larger current raises the pair's V_SG. They keep 89 mV above V_Dsat at 0 °C (V_SD 232 mV) and 86 mV at 85 °C. Their r_o shunts each half of the ladder, so a higher level costs the lower settings (section Steps across the corners).
- The switches' gates are at vss, so their overdrive is about the pair source voltage less a body-affected threshold. R_on of S3 is 9.1 Ω at typical.

Gain steps by hand
------------------

The gain of each half circuit is R_eff/(1/g_m + (R_S + R_on)/2) with R_eff = R_L ∥ r_o,sink ∥ [r_o,p·(1 + g_m·(R_S + R_on)/2) + (R_S + R_on)/2]. The relation was evaluated with g_m, r_o of the pair, sink and tail and the R_on of each switch and trim device from an operating point of the chain at typical, 27 °C at every code, the rppd values from a separate operating point, and solves the ladder for R_S + R_on between sa and sb. ``python studies/vga_hand.py`` prints it. Against the simulated gain at typical, 27 °C, with the buffer's schematic:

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

The relation as written leaves out the tails' output resistance, which lies across each half of the ladder (R_S/2 ∥ r_o,tail). It then overstates the three steps by 0.05 dB, 0.21 dB and 0.51 dB. With r_o,tail included, every setting agrees with simulation within 1.3 % and every step within 0.05 dB. The chain's figures come from the chain testbench with the extracted buffer (``python studies/vga_point.py --corners typ --temps 27``). tests/test_vga_steps.py repeats the relation, with the tails' output resistance, from an operating point of the rendered netlist at each setting, and holds each setting's simulated gain within 3 % of it, each step within 0.1 dB, the settings in order and g_m·R_on of the top switch at 0.05 or less.

Input capacitance
-----------------

At the top code little degeneration bootstraps the pair's gate-source capacitance, and its gate-drain capacitance is multiplied by the stage gain, so each input presents C_gs/(1 + g_m·R_S/2) + C_gd·(1 + A). C_gs here is the sum of the kit model's cgs, cgsol and cgb of one side's pair (the n-well is at the source), C_gd the sum of cgd and cgdol, and A the differential gain from inp to outn at 50 MHz. At typical, 27 °C the relation gives 1.297 pF at code 3 and 0.725 pF at code 2 against 1.313 pF and 0.746 pF from an AC run (``python studies/vga_hand.py``), and tests/test_vga_steps.py holds both codes within 20 %. The pair is 0.25 µm long at the W/L of a 0.35 µm pair 600 µm wide, which has about half the gate area and 71 % of the overlap. In the runs of the section Steps across the corners that change cut the top-code figure from 2.13 pF to 1.39 pF at the worst corner point, at the cost of r_o,p (14.1 kΩ at typical against 21 kΩ).

Steps across the corners
------------------------

Each span (two steps, 12.04 dB, and three steps, 18.06 dB) must hold within 0.15 dB at every corner point, so that codes of the same channel gain agree once the step attenuator is in front. The constant-g_m reference holds g_m·R of the pair within about 2 %, and that alone would hold the spans within about 0.1 dB. What moves them more is the tails' output resistance, which lies across each half of the ladder. At code 0 each half is about 2.57 kΩ, and r_o,tail runs from 14.5 kΩ at ss with fast passives, where the tails carry the most current with the least headroom, to 31 kΩ at ff with slow passives. The lowest setting then gains most where r_o,tail is lowest, and the three-step span falls there. On a design point without trim devices (attempt 2 below), the hand relation of the section Gain steps by hand gave the VGA's own three-step span from 17.68 dB to 18.32 dB over the ten corner points, 17.92 dB to 18.14 dB with r_o,tail held at its typical value, and 18.05 dB to 18.20 dB with r_o,tail, r_o,p and R_on all held.

A longer tail raises r_o,tail, and a wider one gains headroom, but both add junction capacitance at sa and sb, where at code 0 it meets the whole half ladder and makes the chain peak. Smaller switches take capacitance off those nodes but make R_on, which the reference does not track, a larger share of the settings. The trim devices MC3A, MC3B, MC2A and MC2B act on the lower settings alone, because the switches above them short them. Their R_on rises at ss, where the tails' headroom is least, and their share of the ladder rises with fast passives, where the tails' current is greatest, so the degeneration of the lower settings rises where the tails' shunt lowers it. Their R_on also rises with temperature, which the three-step span does not need. The segment deg3 is therefore two rppd units in series on each side, because the contact resistance of an rppd does not move with the passive corner and falls with temperature (tc1rc of −950 ppm/K against 170 ppm/K of the body), which takes back part of the trims' rise.

The ladder lengths are trimmed by ``python studies/vga_trim.py``: Newton steps on the four lengths at typical, 27 °C toward the top gain (13.45 dB) and three step targets, after which each target moves by the offset of the centre of its corner spread (step 1, the two-step span and the three-step span), twice. Run on the design point, it returns the lengths of specs/vga_start.toml, with step targets at typical of 6.045 dB, 6.009 dB and 6.040 dB. The attempts below were run at the ten corner points with the buffer's schematic. Attempt 7 and the design were trimmed that way. Attempts 1 to 6 were trimmed by an earlier form of the procedure, which centred each step rather than the spans, once, and they were run on versions of the cell's instance list without the trim devices or with a single deg3 unit, which are not kept in the repository.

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
   * - the design: attempt 7 with top switches of 76 fingers
     - 17.97 dB to 18.15 dB
     - 0.83 dB
     - 1.40 pF

The design's top switches are wider than attempt 7's so that g_m·R_on stays at 0.05 or less, at the cost of peaking, which the extracted buffer brings down to 0.66 dB. On the point of attempt 6 with RREF 41 µm long, R_L of 2.2 kΩ and 2.4 kΩ (load 4.0 µm and 4.4 µm long, trimmed the same way) spread the three-step span over 0.27 dB and 0.30 dB against 0.24 dB at 1.97 kΩ, for 2 mV to 4 mV more range with the vcm input low, so R_L is held where the span rows leave a margin.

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

``signoff run signoff/vga.toml`` runs every testbench on the schematic of the VGA with the extracted buffer, at the five locked corners at 0 °C and 85 °C, and draws the 30 mismatch samples of range_mismatch at typical, 0 °C and 85 °C. Every row is met on the schematic. The table gives the worst figure of that run, on the tree of this release.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - step_error (locked)
     - ≤ 0.5 dB
     - 0.084 dB
     - ss, slow passives, 0 °C
   * - top_gain (locked)
     - ≥ 12 dB
     - 13.18 dB
     - ss, fast passives, 85 °C
   * - noise (locked)
     - ≤ 10 nV/√Hz
     - 5.90 nV/√Hz
     - ff, slow passives, 85 °C
   * - bandwidth (locked)
     - ≥ 100 MHz
     - 139.2 MHz
     - ss, slow passives, 85 °C
   * - supply_current (locked)
     - ≤ 800 µA
     - 701.6 µA
     - ff, fast passives, 85 °C
   * - step_3_to_2
     - 6.02 ± 0.5 dB
     - 5.952 dB
     - ff, fast passives, 85 °C
   * - step_2_to_1
     - 6.02 ± 0.5 dB
     - 5.939 dB
     - ff, slow passives, 0 °C
   * - step_1_to_0
     - 6.02 ± 0.5 dB
     - 5.936 dB
     - ss, slow passives, 0 °C
   * - span_two_steps
     - 12.04 ± 0.15 dB
     - 11.964 dB (11.964 dB to 12.112 dB)
     - ff, slow passives, 85 °C
   * - span_three_steps
     - 18.06 ± 0.15 dB
     - 18.148 dB (17.974 dB to 18.148 dB)
     - tt, 85 °C
   * - chain_peaking
     - ≤ 1 dB
     - 0.66 dB (code 0)
     - ss, fast passives, 0 °C
   * - cm_error
     - ± 10 mV
     - −0.26 mV
     - ff, slow passives, 85 °C
   * - cm_settling
     - ≤ 1 µs
     - 292 ns
     - ss, slow passives, 85 °C
   * - cm_overshoot
     - ≤ 10 %
     - 0.24 %
     - ff, fast passives, 85 °C
   * - cm_ringing
     - ≤ 0.1 mV
     - 6 nV
     - ff, fast passives, 0 °C
   * - range
     - ≥ ±100 mV
     - ±122.3 mV
     - ff, slow passives, 85 °C
   * - range_vcm_low
     - ≥ ±100 mV
     - ±119.4 mV
     - ff, slow passives, 85 °C
   * - range_mismatch
     - ≥ ±100 mV
     - ±128.3 mV (sample 25)
     - tt, 0 °C
   * - input_capacitance
     - ≤ 2 pF
     - 1.395 pF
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
     - 1.36 µs
     - ss, slow passives, 0 °C

The margins against the design margins of specs/vga.toml are 0.27 dB on the step error (0.35 dB), 0.18 dB on the top gain (13 dB), 2.8 nV/√Hz on the noise (8.7 nV/√Hz), 19 MHz on the bandwidth (120 MHz) and 18 µA on the supply current (720 µA). The spans keep 0.074 dB and 0.062 dB to their nearer limits. Each output presents 1.49 kΩ in differential mode at typical, 27 °C and at most 1.76 kΩ (code 0, ff with slow passives at 85 °C), so the buffer holds a peaking row of its own from 1.8 kΩ (peaking_vga in signoff/fvf.toml) beside the one from 1 kΩ. At typical, 27 °C vga_ports gives 1493.8 Ω at code 3 and 1591.6 Ω at code 0, against R_eff of the relation of 1494 Ω and 1593 Ω (section Gain steps by hand). At rest the pair keeps at least 189 mV above V_Dsat, the tails 86 mV and the sinks 166 mV (vga_op at every corner point). The switches and trim devices work in triode by design, and the start-up sense device MSN holds st low in triode.

Corners, crossings and mismatch
-------------------------------

``python studies/vga_point.py --buffer FILE --crossings`` runs the testbenches at the 12 crossing points of ``gimfo check fvf --crossings`` (sf and fs with typical passives, both passive crossings, ss with slow passives at 0 °C and ff with fast passives at 85 °C at 1.14 V, 1.2 V and 1.26 V), with the extracted buffer that sign-off had written. Every row holds at 1.2 V. Off the supply, the three-step span reaches 17.91 dB at 1.14 V (ff, fast passives, 85 °C), on its limit, and the range falls to ±107.1 mV at 1.26 V, where the buffer's higher v(vcm) takes the pair's headroom.

``python studies/vga_point.py --buffer FILE --samples 30`` runs the six testbenches on 30 mismatch samples at typical, 0 °C and 85 °C. The range holds at ±128.3 mV at the worst sample, the top gain at 13.10 dB, the input capacitance at 1.34 pF and the output common-mode error at 5.8 mV. The spans are held at the corner points only, and under mismatch they reach 12.30 dB and 18.30 dB (typical, 85 °C), outside the 0.15 dB that the rows allow at the corner points. The start-up testbench compares each copy with its own operating point, because the two copies draw different samples, and with that every sample starts within 1.25 µs (``python studies/vga_point.py --buffer FILE --benches startup --samples 30``).

Start-up fault
--------------

The fault startup_removed of signoff/vga.toml renders the cell without MSP, MSN and MSS, and sign-off holds that the start-up testbench fails then. In runs of that copy at the ten corner points (``python studies/vga_point.py --benches startup`` on a patched copy of the tree), copy b draws 0.001 % of its operating current after 200 µs at ss, 0 °C with either passive corner, and at the other points it starts only through leakage after 2.9 µs to 140 µs, against 0.97 µs to 1.36 µs with the start-up circuit. The slow ramp passes without the start-up circuit at every point, so the ramp alone would not have shown the fault.

Range
-----

At the top setting the pair's sources are joined through the centre segment and the top switches (200.5 Ω at typical), so the pair is degenerated by g_m·R of about 0.51 per side and its linear range grows. R_L of 1.97 kΩ per side doubles the impedance level of the first design, so ±107 mV at the VGA output needs about ±72 µA of the 249 µA in each side at typical, against ±125 µA of 245 µA at R_L near 1 kΩ. With the buffer's v(vcm) at 0.317 V or more, the sinks keep their output resistance over the swing, and the range is least (±122.3 mV) at ff with slow passives at 85 °C, where the pair's headroom is least. R_L is held where the span rows leave a margin (section Steps across the corners).

Sign-off
--------

signoff/vga.toml includes the locked limits and names gimfo_vga with no layout and gimfo_fvf with its layout, so every row is held on the schematic of the VGA (the item ROW/schematic) with the extracted buffer in each testbench. The extracted items of the VGA stand in signoff/pending as vga: rows with their schematic figures until its layout, which belongs to the next release, and ``signoff run signoff/vga.toml`` ends in SIGNOFF OPEN.
