gimfo_vga
=========

gimfo_vga is a degenerated differential VGA on the IHP SG13G2 1.2 V core devices that drives two gimfo_fvf buffers. A PMOS pair with split tails feeds a resistive load between the two outputs, whose midpoint cm carries no DC current and senses the output common mode. NMOS sinks at outp and outn return the pair current to vss, and a small common-mode amplifier drives their gates so that v(cm) equals v(vcm), the level exported by a buffer. The tails are mirrored from a constant-g_m reference, a beta multiplier on an rppd resistor with a start-up circuit, so that g_m·R of the pair holds over process and temperature. An rppd ladder between the pair sources, shorted by PMOS switches, sets four gains 6.02 dB apart under the two-bit code g1 g0.

``make`` renders the netlist build/vga/gimfo_vga.spice from the starting design point specs/vga_start.toml through gimfo/templates/vga.spice.j2, with the instances and their terminals listed in gimfo/vga.py. The design point was chosen by ngspice runs of the schematic at the locked corners, not by a sizing step, which replaces it in a later step.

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

Each MOS size is units × fingers × finger width. The n-well of every PMOS is at vdd unless the table says otherwise.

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
     - 3 × 80 × 5 µm, L 0.35 µm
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
     - 6 × 8.93 µm, L 1 µm
     - beta multiplier diode, the pair's W/L divided by 64
   * - ref_b
     - MRB
     - sg13_lv_pmos
     - 4 × 6 × 8.93 µm, L 1 µm
     - K = 4 device, n-well at its source sr
   * - ref_r
     - RREF
     - rppd
     - 0.5 µm × 26.525 µm, 13.6 kΩ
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
   * - deg3, deg2, deg1
     - RD3A/B, RD2A/B, RD1A/B
     - rppd
     - 2 µm wide, 5.825, 2.375, 0.99 µm long (788, 342, 163 Ω)
     - ladder sa–a1–a2–mid–b2–b1–sb
   * - switch3
     - MS3
     - sg13_lv_pmos
     - 80 × 5 µm, L 0.13 µm
     - sa to sb, closed at code 3
   * - switch2
     - MS2A, MS2B
     - sg13_lv_pmos
     - 40 × 5 µm, L 0.13 µm
     - sa to a2 and b2 to sb, closed at codes 3 and 2
   * - switch1
     - MS1A, MS1B
     - sg13_lv_pmos
     - 20 × 5 µm, L 0.13 µm
     - sa to a1 and b1 to sb, closed at codes 3, 2 and 1
   * - load
     - RLP, RLN
     - rppd
     - 1 µm × 3.6 µm, 995 Ω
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

The switches are nested, so a closed switch shorts every segment outside it and each setting adds only one segment pair to the one above. S2 and S1 are sized so that R_on is about the same share of their settings' degeneration (5.4 % and 5.3 % at typical), because every switch sees the same overdrive and its R_on moves by about the same fraction over the corners, so that it cancels in the step between them. S3 is twice as wide again (2.9 %), which buys top gain.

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
     - 9.6 Ω
     - 13.39 dB
   * - 1 0
     - 2
     - S2, S1
     - 363 Ω
     - 7.38 dB
   * - 0 1
     - 1
     - S1
     - 1085 Ω
     - 1.36 dB
   * - 0 0
     - 0
     - none
     - 2585 Ω
     - −4.66 dB

Currents
--------

At typical, 27 °C each tail carries 245 µA and the pair runs at g_m/I_D = 24.6 (g_m 6.01 mS a side). The reference carries 3.8 µA in each of its three branches (MRA, MRB and MPT), the common-mode amplifier 3.8 µA and the start-up pull-up about 1 µA, so the VGA draws 506 µA. The constant-g_m bias makes the current follow T/R. It rises to 688 µA (1.36 times typical) at the fast corner at 85 °C, which is the worst point, and to 656 µA at ss, 85 °C with fast passives.

The reference devices MRA and MRB are 1 µm long and the NMOS mirrors 10 µm long, because short devices made the beta multiplier's K and mirror ratio depend on the different V_DS across MRA and MRB and across MNA and MNB. On an earlier design point (pair 0.26 µm long), g_m of the pair times a 1 kΩ rppd spread by −8 % to +9 % over the corners with MRA and MRB at the pair's length and 2 µm mirrors, and by −2 % to +2.3 % with the long devices. MRA keeps the pair's W/L divided by 64, so that the pair and MRA run at the same inversion level.

Input common-mode level
-----------------------

The benches hold inp and inn at 0.5 V. The pair sources then sit at 0.5 V + V_SG, 0.77 V to 0.93 V over the corners. The level is bounded from both sides:

- The pair's V_SD is smallest at ff, 85 °C with slow passives, where v(vcm) is highest (0.538 V) and V_SG lowest. At 0.5 V the pair keeps 99 mV above V_Dsat there. The same cell run at 0.45 V kept 50 mV, its r_o fell, and the first step dropped from 5.79 dB to 5.72 dB at that point, the worst step error rising from 0.23 dB to 0.30 dB (ladder not trimmed again).
- The tails' V_SD is smallest at ss, 0 °C with fast passives, where they keep 131 mV above V_Dsat at 0.5 V. Their r_o shunts each half of the ladder, so a higher level costs the lower steps.
- The switches' gates are at vss, so their overdrive is about the pair source voltage less a body-affected threshold. At 0.5 V R_on of S3 is 9.8 Ω at typical (g_m·R_on/2 = 0.030).

Gain steps by hand
------------------

The gain of each half circuit is R_eff/(1/g_m + (R_S + R_on)/2) with R_eff = R_L ∥ r_o,sink ∥ [r_o,p·(1 + g_m·(R_S + R_on)/2) + (R_S + R_on)/2]. The relation was evaluated with g_m, r_o of the pair, sink and tail and each switch's R_on from an operating point of the chain at typical, 27 °C at every code, the rppd values from a separate operating point, and solves the ladder for R_S + R_on between sa and sb. Against the simulated gain at typical, 27 °C:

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
     - 6.014
     - 24.8
     - 8.25
     - 27.5
     - 9.6
     - 858
     - 5.016
     - 5.016
     - 5.015
     - 4.672
   * - 2
     - 6.014
     - 24.8
     - 8.25
     - 27.5
     - 363.2
     - 873
     - 2.510
     - 2.518
     - 2.509
     - 2.338
   * - 1
     - 6.014
     - 24.8
     - 8.25
     - 27.5
     - 1084.5
     - 881
     - 1.243
     - 1.261
     - 1.255
     - 1.169
   * - 0
     - 6.014
     - 24.8
     - 8.25
     - 27.5
     - 2585.2
     - 884
     - 0.606
     - 0.631
     - 0.627
     - 0.585

.. list-table::
   :header-rows: 1

   * - Step
     - Hand (dB)
     - Hand with r_o,tail (dB)
     - VGA, simulated (dB)
     - Chain, simulated (dB)
   * - 3 to 2
     - 6.015
     - 5.986
     - 6.015
     - 6.015
   * - 2 to 1
     - 6.104
     - 6.005
     - 6.019
     - 6.019
   * - 1 to 0
     - 6.236
     - 6.014
     - 6.021
     - 6.020

The relation as written leaves out the tails' output resistance, which lies across each half of the ladder (R_S/2 ∥ r_o,tail). It then overstates the two lower steps by 0.09 dB and 0.22 dB. With r_o,tail included, every step agrees with simulation within 0.03 dB. The ladder lengths were set by simulation at typical, 27 °C, so the simulated steps there are 6.02 dB.

tests/test_vga_steps.py repeats the relation, with the tails' output resistance, from an operating point of the rendered netlist at each setting, and holds each setting's simulated gain within 3 % of it, each step within 0.1 dB, the settings in order and g_m·R_on/2 of the top switch at 0.05 or less.

Over the corners the first step moves with g_m·R (the pair's 1/g_m is 97 % of the top setting's degeneration) and with r_o,p, which differs between codes 3 and 2 in R_eff. The last step moves with r_o,tail and with S1's R_on. The worst steps are 5.79 dB at ff, 85 °C with slow passives and 5.81 dB at ss, 85 °C with fast passives.

Testbenches
-----------

Every deck has a title line and ``.param vicm``, takes its supply from the parameter vdd, and prints each figure as ``name = number``. Sign-off supplies the models, the temperature and the cells, with the buffer extracted from its layout. The buffers take 20 µA into ibias from ideal sources and drive 2 kΩ ∥ 1 pF (2 kΩ in vga_op and vga_startup). The first buffer's vcm port feeds the VGA's vcm input. The gain code comes from ideal sources on g0 and g1, and the decks step it with ``alter``. The decks solve their operating point from zero with ``.option noopiter`` and no ``.nodeset``, as the buffer's testbenches do (doc/check.rst, section Start from zero). All five decks were run once outside CI at the 15 corner points of the check and the 12 crossing points of ``gimfo check fvf --crossings`` in three ways: with the option and vga_startup's earlier nodeset on the reference node pb, without the option, and with the option and without that nodeset. Every run reached its operating point, and the three agreed on every figure within 0.01 % except the nanovolt ringing figures of vga_cm_step and release_us of vga_startup, which moved by at most 0.04 µs. The start-up testbench's operating current idd_op_ua was the same with and without the nodeset at all 27 points, so vga_startup carries no nodeset. Its copy b still starts from the zero-current state through ``.ic``, because that state is what it tests.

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
     - gain_top_db and gain0…3_db at 1 MHz, step1…3_db, step_error_db, bw0…3_mhz (first −3 dB point), bw_min_mhz, peak0…3_db (greatest gain over the 1 MHz value), peaking_db, vn_top
   * - vga_cm_step.sp
     - transient at each code: input common mode +50 mV at 0.5 µs, v(vcm) +20 mV at 3 µs through a source between the buffer's vcm port and the VGA
     - settle{code}_ns (last time any of cm, outp, outn is more than 1 mV from its final value), peak_in{code}_mv, overshoot{code}_pct after the vcm step, ring{code}_mv (peak to peak over the last 0.5 µs of each window), and their maxima
   * - vga_range.sp
     - DC sweep of the differential input over ±120 mV in 0.5 mV steps at code 3
     - range_mv, the smaller excursion of either buffer output at the edges of the contiguous range around the quiescent point where d(v(bufp) − v(bufn))/dv_in stays at 90 % of its quiescent value or more; vga_range_mv applies the same rule at outp and outn
   * - vga_startup.sp
     - two copies in one transient of 200 µs: copy a with all supplies ramped from 0 V over 100 µs, copy b at full supply with ``.ic`` holding pb at vdd and nb at 0 V
     - ramp_pct and release_pct (VGA current over 190 µs to 200 µs against the operating point), ramp_us (time after the ramp ends that copy a was last more than 5 % off), release_us

Each deck also runs as it stands in this folder at typical, 27 °C, with the kit's .spiceinit beside it. ``signoff run signoff/vga.toml`` runs every deck at the five locked corners at 0 °C and 85 °C with the extracted buffer. The locked rows come from signoff/vga.limits.toml, and the project's own rows, with their limits, stand in signoff/vga.toml.

Results
-------

The figures of this section and of the next were taken with the buffer of the earlier release, whose replica set its level with the resistor RT and exported v(vcm) from 0.173 V to 0.538 V. With the buffer's diode reference (doc/fvf.rst, section Input level), v(vcm) lies between 0.317 V and 0.480 V, and ``signoff run signoff/vga.toml`` on the schematic of the VGA with the extracted buffer gave a top gain of 13.06 dB at least, a step error of 0.218 dB at most, 139 MHz, 4.21 nV/√Hz, 688 µA, a chain peaking of 0.21 dB, common-mode settling in 291 ns, start-up in 1.47 µs and a range of ±61.1 mV at the slow corner at 0 °C (±83.2 mV at the best corner). The VGA's range sizing, which comes next, takes up the rest of the range and sets these figures again.

The table gives the worst figure of ngspice runs of the schematic of the VGA with the schematic of the buffer, at the locked corners at 0 °C and 85 °C and at typical, 27 °C. The sign-off run with the extracted buffer moves the bandwidth to 120.5 MHz and the chain peaking to 0.14 dB, and every other row by less than 1 %.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Met
   * - step_error (locked)
     - ≤ 0.5 dB
     - 0.234 dB
     - ff, slow passives, 85 °C
     - yes
   * - top_gain (locked)
     - ≥ 12 dB
     - 12.98 dB
     - ss, fast passives, 85 °C
     - yes
   * - noise (locked)
     - ≤ 10 nV/√Hz
     - 4.21 nV/√Hz
     - ff, slow passives, 85 °C
     - yes
   * - bandwidth (locked)
     - ≥ 100 MHz
     - 125 MHz (code 3)
     - ff, slow passives, 85 °C
     - yes
   * - supply_current (locked)
     - ≤ 800 µA
     - 688 µA
     - ff, fast passives, 85 °C
     - yes
   * - step from code 3 to 2
     - 6.02 ± 0.5 dB
     - 5.786 dB
     - ff, slow passives, 85 °C
     - yes
   * - step from code 2 to 1
     - 6.02 ± 0.5 dB
     - 5.951 dB
     - ss, fast passives, 85 °C
     - yes
   * - step from code 1 to 0
     - 6.02 ± 0.5 dB
     - 5.810 dB
     - ss, fast passives, 85 °C
     - yes
   * - chain peaking, every code
     - ≤ 1 dB
     - 0.26 dB (code 0)
     - ss, fast passives, 0 °C
     - yes
   * - output common-mode error
     - ± 10 mV
     - −0.28 mV
     - ff, slow passives, 85 °C
     - yes
   * - common-mode settling to 1 mV
     - ≤ 1 µs
     - 293 ns
     - ss, slow passives, 85 °C
     - yes
   * - common-mode overshoot
     - ≤ 10 %
     - 0.49 %
     - ff, slow passives, 85 °C
     - yes
   * - ringing at the end of each window
     - ≤ 0.1 mV
     - 7 nV
     - typ, 85 °C
     - yes
   * - large-signal range
     - ≥ ±100 mV
     - ±49.7 mV
     - ss, fast passives, 0 °C
     - no
   * - start-up, ramp
     - 100 ± 1 %
     - 100 %
     - every point
     - yes
   * - start-up, release
     - 100 ± 1 %
     - 100 %
     - every point
     - yes
   * - start-up time after the ramp
     - ≤ 5 µs
     - 0 µs
     - every point
     - yes
   * - start-up time after the release
     - ≤ 5 µs
     - 1.48 µs
     - ss, slow passives, 0 °C
     - yes

The margins of the locked rows are 53 % (step error), 12 % in linear gain (top gain, 0.98 dB), 58 % (noise), 25 % (bandwidth) and 14 % (supply current). The chain's top gain runs from 12.98 dB to 13.64 dB over the corners. Each output presents 858 Ω in differential mode at typical and at most 940 Ω at the slow-passive corners (an AC current into outp and out of outn with the input held), within the 1 kΩ the buffer is compensated for. Every device is saturated at every corner except the start-up sense device MSN, which holds st low in triode. The sinks keep 49 mV above V_Dsat at ss, 0 °C with fast passives, where v(vcm) is 0.173 V.

The five decks were run once at points outside the locked corners: sf and fs with typical passives at 0 °C and 85 °C, ff with fast passives at 85 °C and ss with slow passives at 0 °C, both at 1.14 V. Every row holds there except the range (49.7 mV to 82.4 mV). The worst figures were 13.17 dB top gain, 0.124 dB step error, 144 MHz bandwidth, 677 µA and 1.51 µs release.

Start-up fault
--------------

The fault startup_removed of signoff/vga.toml renders the cell without MSP, MSN and MSS, and sign-off holds that the start-up testbench fails then. In ngspice runs of that copy it fails the release rows. At ss, 0 °C with either passive corner copy b draws 0.001 % of its operating current after 200 µs, and at the other points it starts only through leakage after 3.1 µs to 155 µs, against 0.99 µs to 1.48 µs with the start-up circuit. The slow ramp passes without the start-up circuit at every point, so the ramp alone would not have shown the fault.

Not met: large-signal range
---------------------------

The chain keeps 90 % of its small-signal slope over ±49.7 mV at each buffer output at the worst point (ss, 0 °C, fast passives), 71 mV at typical, and 83 mV at best, against the project's row of ±100 mV. The VGA alone reaches ±53.6 mV to ±92.8 mV at outp and outn, so the VGA sets the limit. Two mechanisms add:

- At code 3 the pair sources are joined through about 10 Ω, so the differential current follows the pair's own large-signal law. ±100 mV at a buffer output needs ±107 mV at the VGA output across R_eff ≈ 860 Ω, which is ±125 µA of the 245 µA in each side. The pair at g_m/I_D ≈ 25 loses 10 % of its slope near ±36 % of its current, which gives the 71 mV at typical. With R_L near 1 kΩ the pair's own linear range sets this limit.
- Where v(vcm) is lowest (0.173 V at ss, 0 °C with fast passives), a swing of 107 mV leaves 66 mV across the sink, under 3 U_T. One sink (600 µm, L 3 µm, 242 µA) has an output resistance of 1.0 kΩ at 70 mV at that corner in a separate sweep, comparable with R_L, so the low output compresses whatever the pair does.

Three attempts were run, and each of them added current. Each trims the reference resistor until the chain's top gain at typical, 27 °C is 13.40 dB again (the design's is 13.39 dB) and then runs vga_op, vga_chain and vga_range at every locked point:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Range, worst
     - Range, typ
     - Supply current, worst
     - Top gain, worst
     - Bandwidth, worst
   * - the design
     - 49.7 mV
     - 71.0 mV
     - 688 µA
     - 12.98 dB
     - 125 MHz
   * - 1: an rppd of about 80 Ω in series with S3, so the top setting is degenerated
     - 48.3 mV
     - 102.7 mV
     - 942 µA
     - 12.99 dB
     - 130 MHz
   * - 2: pair and MRA at a third of the width, in stronger inversion
     - 45.3 mV
     - 117.3 mV
     - 1094 µA
     - 12.86 dB
     - 163 MHz
   * - 3: attempt 1 with sinks of twice the width, deeper in weak inversion
     - 58.4 mV
     - 106.1 mV
     - 997 µA
     - 12.96 dB
     - 111 MHz

Attempts 1 and 2 reach the range at typical, and none reaches it where v(vcm) is lowest, because the sinks compress there. Current is not what limits the range. A simulation study of the same cell, recorded in the design review (section Review of the next release, row V7), doubled R_L and the degeneration at half the widths and half the current and kept the range, 49.2 mV at the worst point with 355 µA. The limits are the pair's linear range with R_L near 1 kΩ, and the sinks' headroom where v(vcm) is 0.173 V. The row stays unmet in signoff/pending with its best figure, the design's ±49.7 mV, until the buffer holds v(vcm) within the window of the architecture's section Common-mode interface and the VGA is sized again for range.

Sign-off
--------

signoff/vga.toml includes the locked limits and names gimfo_vga with no layout and gimfo_fvf with its layout, so every row is held on the schematic of the VGA (the item ROW/schematic) with the extracted buffer in each testbench. The extracted items of the VGA stand in signoff/pending as vga: rows until its layout, which belongs to the next release, and ``signoff run signoff/vga.toml`` ends in SIGNOFF OPEN. The range row stands there as unmet, with its best figure and the mechanism above.
