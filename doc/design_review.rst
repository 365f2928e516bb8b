Design review
=============

The plan of gimfo was reviewed once before any design work. The reviewers had only the receiver group's request, the project's rules, the plan and the locked limits. They worked concrete cases through the plan by reading and by hand calculation, with a two-node small-signal model of the FVF evaluated in Python and no circuit simulation, and reported only faults that they could show with a failing case. Overlapping reports were merged into the ten findings below. Every fix is in the plan or in the locked limits, and no limit was eased.

A finding that is not covered yet names the step that builds its cover, as numbered in the order of work of the gimfo architecture (section Order of work).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``make`` ran ``gimfo views fvf``, which read the sign-off report for the datasheet before ``signoff run`` had written it, so CI stopped on a fresh machine before sign-off. A report left from an earlier run would have put old figures beside a new commit.
     - stops sign-off
     - The views (symbol, LEF, Verilog-A) read only the design, the layout and check.json. ``gimfo datasheet fvf`` runs after sign-off and stops on a report that is missing or older than the GDS.
     - ``gimfo views fvf`` reads only the design point, the layout and check.json, and ``make`` runs it before sign-off. ``gimfo datasheet fvf`` runs after ``signoff run`` in CI, and tests/test_datasheet.py holds that it stops on a missing report and on a report older than the GDS.
   * - R2
     - A figure in dB near 0 dB has no usable relative error. A peaking prediction of 0.00 dB against 0.05 dB simulated, or a VGA step error of 0.00 dB against 0.23 dB, can never come within 15 %. The plan also let the locked pending list take rows of one other family only, so the first prediction miss would have broken the lock.
     - stops sign-off
     - A figure in dB is compared as the linear quantity behind it (peaking as \|H\|max/\|H(1 MHz)\|, a step as its gain ratio). The locked pending list takes the families fvf, vga and gimfo, and a prediction miss stands as gimfo:prediction:ROW.
     - The locked pending list takes the families. ``gimfo check fvf`` compares dB figures as their linear quantity, and tests/test_check.py holds the rule just past 15 % in both directions, a peaking of 0 dB against 0.05 dB, and the pending rows against the misses of check.json in both directions. A prediction miss stands as gimfo:prediction:fvf:ROW.
   * - R3
     - A phase-margin goal of 45 ° admits about 2.4 dB of closed-loop peaking against the 1 dB limit. The two-node model gives 2.2 dB at 46 ° and 0.41 dB at 60 °.
     - fails a row
     - The phase-margin goal is 60 ° at every corner, measured by the probe at schematic level. The peaking row holds stability on the extracted netlist.
     - The peaking row runs at every locked corner at 0 °C and 85 °C in ``signoff run signoff/fvf.toml``. benches/fvf_stb.sp measures the phase margin by double injection at every corner point in ``gimfo check fvf``, and the sizing holds 60 ° in its predictions. tests/test_check.py holds the probe's phase margin against the closed-loop peaking at the same corner.
   * - R4
     - One 10 % margin on every row turns gain ≥ 0.90 into ≥ 0.99, which needs g_m1·r_o1 of at least 115. No table length reaches that, and ``gimfo size`` would exit with status 2 and stop CI. The 10 % was also less than the 15 % prediction error it was meant to absorb.
     - stops sign-off
     - Each binding row carries its own design margin in its own terms in the specification file (gain ≥ 0.92, R_out ≤ 52 Ω, noise ≤ 8.7 nV/√Hz and so on).
     - The margins are in specs/vga_buffer.toml. tests/test_spec.py holds its limits equal to the locked ones and refuses a margin that is not tighter than its limit. tests/test_size.py holds that the default specification leaves survivors, and that the sized design keeps every margin in its predictions.
   * - R5
     - With the input at a fixed level, V_SD1 = v(in) + V_SG1 + V_SG2 − vdd falls by 150 mV to 180 mV from tt 27 °C to ff 85 °C and M1 enters triode. The only range relation of the plan, V_GS + V_Dsat of the sink, belongs to a plain follower and moves the wrong way.
     - fails a row
     - A replica of M2 and M1 sets port vcm, and the VGA's common-mode feedback and the benches hold the input at v(vcm). The equation layer holds the FVF window, the quiescent point is solved at every corner, and span is predicted by a large-signal sweep that takes the greatest slope as its reference.
     - The replica branch and the benches that drive the input from v(vcm) are built, and the gain and span rows run at every locked corner at 0 °C and 85 °C in sign-off. gimfo/equations.py holds the window, and gimfo/fvf/model.py solves the quiescent point with the replica at every corner point and predicts the span by the testbench's rule on a large-signal sweep (doc/sizing.rst).
   * - R6
     - A resistively loaded pair at 1.2 V has g_m·R_L of at most (g_m/I_D)·0.85 V, so a degeneration R_S/2 that is large against 1/g_m leaves only 6.8 dB to 11.3 dB at the top setting. With 1/g_m drifting against rppd and without the g_mb term, the first step errs by 0.52 dB at ff 0 °C with slow resistors.
     - fails a row
     - The tails are biased from a constant-g_m reference on rppd with a start-up circuit. The gain relation includes g_mb and the switch R_on. The rppd loads go to vdd, and common-mode feedback holds the outputs at vcm.
     - Not built yet, step 7 (VGA). The chain bench at every corner, crossings included, and the supply-ramp start-up bench come with it.
   * - R7
     - Sizing and check used the MOS corners only. At ff 0 °C the locked fast capacitor corner lowers Cc by 10 % and raises peaking from 0.78 dB to 1.07 dB, which would first show at sign-off. Nothing ran ss with fast passives or ff with slow passives.
     - fails a row
     - Sizing and check read every corner of the limits file and scale Cc and rppd by their corner. Cc is sized at the fast corner with fast passives. Both crossings are corners of both locked limit files.
     - Sign-off runs every locked corner, crossings included. ``gimfo size fvf`` predicts every candidate at all 15 corner points with RT and CC taken from ngspice runs of the passives at their corner, and chooses CC at the points with fast capacitors. The comparison with simulation at every corner is step 4 (check).
   * - R8
     - The VGA supply row read a bench vga_op that no deck provided, the VGA's sign-off configuration did not name the buffer that the chain instantiates, and the bias net was nb in one table and ibias in another.
     - stops sign-off
     - benches/vga_op.sp measures the VGA alone, signoff/vga.toml names both gimfo_vga and gimfo_fvf, and the bias net is ibias everywhere.
     - The buffer's netlist names the net ibias now. The rest is not built yet, step 7 (VGA), and is covered by ``signoff run`` of both configurations in CI.
   * - R9
     - 1/(g_m + g_mb) gives 3300 Ω from the lesson's values instead of the required 3282 Ω, and the loaded gain of 0.6327 follows only from the printed 3298 Ω. The FVF form left out r_o3 at node x, which is a factor of 2 in R_out at a real bias.
     - wrong figure
     - R_out = 1/(g_m + g_mb + g_ds). The loaded-gain test takes 3298 Ω as its input. The FVF output resistance uses r_o1 ∥ r_o3.
     - tests/test_equations.py recomputes the lesson's gain, output resistance and loaded gain, and holds the FVF closed forms against the two-node model, where leaving r_o3 out is a factor of 2. The fault gmb_dropped in signoff/fvf.toml plants the dropped g_mb and is caught by these tests.
   * - R10
     - A full grid over lengths, g_m/I_D, currents, ratios and Cc is 1.7 million candidates, each predicted at 9 points with about 500 table look-ups. That takes 190 s to 375 s on 2 cores against a budget of 30 s.
     - over budget
     - Every candidate is screened at tt 27 °C first, and only the survivors are predicted at the other corners. Cc and the ratios follow from closed forms. The budget states the grid and the candidate count.
     - ``gimfo size fvf`` screens about 10^6 candidates at tt 27 °C and predicts at most 1000 at every corner point, and prints the count and the time. The search of the default specification took 25.7 s on one core (doc/sizing.rst).

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave three cases. Each was then run on the block where the block exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Span measured around the point of greatest slope passes a buffer biased at the edge of its range. With a 90 % range of 0.80 V to 1.00 V and the quiescent output at 0.83 V, span reads 200 mV while a symmetrical signal clips after 30 mV. Sizing favours such a point, because a lower output level saves load current.
     - fails a row
     - span_mv is twice the distance from the quiescent output (in at v(vcm)) to the nearer edge of the contiguous 90 % range around it, and 0 when the quiescent slope itself is below 90 % of the greatest slope. The sizing step must predict the same figure.
     - benches/fvf_span.sp at every locked corner and in the 30 mismatch samples of sign-off. tests/test_benches.py holds the method to ideal cells with the nearer edge below, the nearer edge above and the quiescent point outside the range. The sizing step predicts the same figure by the same rule on a large-signal sweep.
   * - S2
     - With loads to vdd only, holding the VGA outputs at vcm fixes the load current at (vdd − v(vcm))/R_L, which falls by about 20 % from slow and cold to fast and hot, while a constant-g_m tail must rise by 31 % or more. Either the gain steps move or the outputs fall to about 0.09 V.
     - fails a row
     - The tails stay on the constant-g_m reference, and the common-mode feedback drives PMOS current sources of its own into the outputs, counted in the noise, headroom and supply budgets.
     - Not built yet, step 7. The rule stands in the VGA description and the case in signoff/pending.
   * - S3
     - A VGA whose common-mode loop oscillates passes every row, because the rows come from operating-point, AC and noise analyses and a differential signal does not excite the common-mode loop. A loop gain of 100 with poles at 5 MHz, 50 MHz and 300 MHz has about 185 ° of lag at its unity-gain frequency.
     - fails a row
     - A transient testbench steps the common-mode input with both buffers connected, at every corner, temperature and gain setting, and fails unless both outputs settle at v(vcm) without sustained ringing.
     - Not built yet, step 7. The rule stands in the VGA description and the case in signoff/pending.

Review of the built buffer
--------------------------

The replica that sets vcm, the testbenches and the span definition then went through a review of the block as built, run apart from the design work, with ngspice runs of the schematic at every locked corner at 0 °C and 85 °C and 30 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The testbenches feed ibias from an ideal, noiseless source. With the 5:1 mirror, noise on ibias reaches the input through 4 kΩ, and M4 alone gave 5.4 of 8.27 nV/√Hz. Fed from one PMOS output device of a real bias generator (2 µm/1 µm at 20 µA), the noise rose to 10.5 nV/√Hz at three corners at 85 °C.
     - fails a row (in the chip)
     - An RC low-pass (rppd RF and a MOS capacitor CF) between the gate of M4 and the gates of the mirror outputs.
     - The noise row of sign-off, and the project's own row noise_real_bias, which feeds ibias from a PMOS mirror device in benches/fvf_noise_bias.sp.
   * - B2
     - v(vcm) runs from 0.13 V to 0.44 V over the corners. An NMOS pair with loads to vdd can't hold its outputs there, and the replica's sink M5R was in triode at 6 of 10 points.
     - blocks the VGA
     - M1 at a lower current density and the mirror at a lower overdrive raise vcm and keep M5R closer to saturation. The VGA of step 7 must accept the buffer's vcm range, for example with a PMOS input pair and loads to vss.
     - The op testbench prints vcm at every corner. The VGA part is not built yet, step 7, and stands in signoff/pending.
   * - B3
     - The replica ran M2R at 16 µA to 20 µA per finger against 29 µA to 35 µA for M2, because M2 also carries the load current. M1 then held 92 mV to 126 mV more than I·R_T, and a sizing step that took I·R_T as the target would miss the quiescent point by about 100 mV.
     - wrong figure
     - M2R is drawn 0.45 µm wide, at M2's current density at the nominal output level.
     - The op testbench (vsd1_mv) at every corner. The sizing step solves the replica and the main path together at every corner point and sizes M2R at M2's density with the load current included.
   * - B4
     - A netlist rendered from an older design point was simulated, because nothing tied the rendered file to its source.
     - wrong figure
     - The Makefile renders the netlist again whenever the design point or the template changes, and CI builds everything from source.
     - CI, which removes build/ first.
   * - B5
     - M3 at the slow corner at 85 °C and M2 at the fast corner with slow passives at 85 °C sat just out of saturation, which set the worst R_out without failing a row.
     - none
     - The mirror unit was widened, which gives M3 at least 80 mV of margin. M2 at the fast, hot corner with slow passives keeps less than 20 mV, because the slow rppd raises the output level there. The sizing step keeps both margins as screening terms.
     - The sizing step holds M1 and M3 saturated at every corner point, lets M2, M4 and the replica devices leave saturation by 50 mV at most, and ranks a candidate whose every device stays saturated first. The sized design keeps every device saturated in its predictions.

The review found the start-up sound (a supply ramp settles to the same operating point at every corner) and found that the 160 Hz filter in the testbenches hides replica noise and supply gain that are common to both buffers of a channel. The differential noise row of the chain testbench, step 7, must show that they cancel.

Review of the filtered bias and the final sizes
-----------------------------------------------

The bias filter, the final sizes and the project's own noise row went through one more review of the block as built, run apart from the design work, with ngspice runs of the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every testbench drives in from an ideal source. With a source resistance in front of the buffer, as the VGA's loads will present, the peaking rose from 0.34 dB to 1.22 dB at 1 kΩ and 2.74 dB at 3 kΩ at the slow corner with fast passives at 0 °C, because the follower's input has a negative real part at high frequency.
     - fails a row (in the chain)
     - CC widened from 17.5 µm to 21 µm, sized for a 1 kΩ source. The VGA must present 1 kΩ or less at the buffer's input.
     - The project's own row peaking_source with benches/fvf_ac_source.sp, and peaking_vga from 1.9 kΩ, the sized VGA's greatest output resistance (1.89 kΩ) once its R_L was raised, which the buffer holds with the same CC (0.27 dB after extraction). The VGA's part is its chain_peaking row in signoff/vga.toml.

The same review found the start-up, the single operating point, the filter's settling after steps of ibias and of the supply, the MOS capacitor's inversion at every corner, its gate leakage and the noise of RF sound. Over 500 mismatch samples at the fast corner with slow passives at 85 °C the supply current reached 582 µA at most, and over 500 samples at the slow corner with fast passives at 85 °C the span fell to 201 mV at least, 3.1σ below its mean of 256 mV. RT was then lengthened from 17 µm to 18 µm to move the quiescent point away from the lower edge. The same scratch runs over 300 samples on the extracted netlist then gave a span of 228 mV at least (mean 281 mV, σ 19 mV) and a supply current of 588 µA at most (mean 569 µA, σ 6 µA). These corner Monte Carlo runs are not part of the project or of sign-off, which runs mismatch at the typical corner only.

Review of the VGA revision
--------------------------

The buffer as built exports v(vcm) between about 0.16 V and 0.54 V and wants a source of 1 kΩ or less, so the VGA of the first plan, an NMOS pair with rppd loads to vdd, could not drive it. The VGA section of the plan was rewritten as a PMOS degenerated pair with split tails, a resistive load between the outputs that carries no DC current, NMOS output sinks under common-mode feedback and a constant-g_m reference. A review of the revision worked it by hand calculation at the worst corners, with only the requirements and the revised plan. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Only the VGA's sizing step rendered its netlist, and the cell came one step before that command, so CI never built or simulated a VGA netlist and every VGA row stayed pending.
     - stops the work
     - The cell was first drawn from a starting design point chosen by simulation, which ``make`` rendered from the first landing. ``gimfo size vga`` now writes build/vga/design.toml from that point (gimfo/vga/start.toml) and ``make`` renders the netlist from it.
     - tests/test_vga.py holds that ``make`` leaves the netlist, and CI runs ``signoff run signoff/vga.toml`` whole.
   * - V2
     - The constant-g_m reference holds g_m·R, but not the switch R_on or the pair's r_o, and R_eff differs from setting to setting. With one R_L for every setting the top 6 dB step erred by −0.66 dB at typical and −1.18 dB at ff 85 °C with fast passives (r_o,p of 4 kΩ).
     - fails a row
     - The gain relation is taken per setting with R_eff = R_L ∥ r_o,sink ∥ [r_o,p·(1 + g_m(R_S + R_on)/2) + (R_S + R_on)/2]. The top switch is sized for g_m·R_on/2 of about 0.05 or less, and the pair's length and input level keep r_o,p high at the fast, hot corner. Each step is a row of the project's own at every corner.
     - The chain testbench at every corner and setting in sign-off, and the test that holds each simulated step against the relation with the g_m, r_o and R_on of an operating-point run.
   * - V3
     - Constant g_m makes the current follow T/R, 1.37 to 1.39 times typical at ss 85 °C with fast passives. With the top-gain row met, the VGA drew 795 µA to 939 µA there at g_m/I_D of 18.8 to 20.
     - fails a row
     - The supply row is budgeted at that corner and at the fast, hot one, the pair runs at g_m/I_D of 24.6 at 27 °C and the reference branches carry 3.8 µA each against 245 µA in a tail. The VGA draws 506 µA at typical and 688 µA at most (ff, 85 °C).
     - vga_op.idd_ua at every corner in sign-off.
   * - V4
     - Prediction misses were keyed gimfo:prediction:ROW, and both blocks have rows named noise and supply_current, so a mended buffer miss and a new VGA miss would share one key.
     - wrong record
     - The keys are gimfo:prediction:BLOCK:ROW.
     - tests/test_check.py holds the pending rows gimfo:prediction:fvf:ROW equal to the misses of the buffer's check.
   * - V5
     - At ss 0 °C with v(vcm) at 0.16 V the output sinks kept 37 mV to 55 mV over V_Dsat, so each output compressed near ±45 mV while the buffer carries ±100 mV. Every VGA testbench was small-signal.
     - blind spot
     - A large-signal chain testbench and a row of the project's own of at least ±100 mV at each output.
     - benches/vga_range.sp at every corner in sign-off.
   * - V6
     - A supply ramp can start a beta multiplier through junction capacitance, so a passing ramp proves nothing unless a copy without the start-up circuit fails.
     - blind spot
     - A slow ramp and a release from the zero-current state at full supply, and a planted fault that removes the start-up circuit and must fail the start-up testbench.
     - benches/vga_startup.sp, and the fault startup_removed in signoff/vga.toml.

Review of the next release and of the common-mode interface
-----------------------------------------------------------

The plan gained the step attenuator, the channel and the PA driver, and the VGA section its common-mode interface with the buffer. A simulation study of the built VGA and buffer at every corner showed where the VGA's range is lost, and a first review of the new blocks worked them through with runs of the built cells. A second review worked the interface through with operating-point and span runs of the sized buffer at the passive crossings, re-sizings with a raised floor and a sweep of one VGA sink. The rows below are those of the buffer's v(vcm) window and the two that the VGA holds for the attenuator (N1, N2). The other rows of the attenuator, the channel and the PA driver come with those blocks. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V7
     - The VGA's range row stood at ±49.7 mV at ss with fast passives at 0 °C against ±100 mV, and three attempts that all added current did not move it. At typical the pair limits it with R_L near 1 kΩ, and where v(vcm) is 0.173 V the output sinks leave saturation after about 20 mV of input.
     - misses a row
     - The buffer and the VGA are sized together across a window for v(vcm), and R_L is raised as far as the bandwidth, noise and peaking rows allow. The range is held under mismatch too.
     - The rows vcm_floor and vcm_ceiling from benches/fvf_op.sp, and the VGA's rows range (every corner point) and range_mismatch (30 samples at typical, 0 °C and 85 °C) from benches/vga_range.sp, in ``signoff run signoff/fvf.toml`` and ``signoff run signoff/vga.toml``. The VGA is held on its schematic until its layout (doc/vga.rst, section Results).
   * - C1
     - Raising the floor alone moves the whole v(vcm) window up. RT 1.33 times longer gave 0.254 V to 0.626 V and, at ff with slow passives at 85 °C, a span of 143 mV and 584 µA. ``gimfo size fvf`` with a floor of 0.25 V still spread v(vcm) by 375 mV.
     - misses a row
     - The spread is what is sized. The replica's reference is a PMOS diode M6R in place of RT, and ``gimfo size fvf`` screens both ends of the window together.
     - ``gimfo size fvf`` screens vcm_floor and vcm_ceiling at both passive crossings and holds them at every corner point, and tests/test_size.py holds both ends just past their margins and each end at its own worst point. The sized design spreads v(vcm) by 162 mV on the schematic (``gimfo check fvf``).
   * - C2
     - There was no ceiling. With v(vcm) at 0.63 V the VGA's pair keeps 3 mV to 11 mV over its saturation voltage at ff with slow passives at 85 °C, and the +107 mV swing of the range row drives it into triode. The tails leave no room to move the input level at the other end.
     - misses a row
     - v(vcm) at most 0.54 V at every corner point, a row of the buffer's own and a constraint of both sizings.
     - vcm_ceiling in signoff/fvf.toml and in specs/vga_buffer.toml (design margin 0.50 V), and the VGA's range row at ff with slow passives at 85 °C in signoff/vga.toml, where the pair keeps 189 mV over its saturation voltage at rest.
   * - C3
     - The plan put the drift of V_SG1 + V_SG2 at 150 mV to 180 mV and proposed a reference that flattens R_T·I. In simulation the replica's source-gate voltages fall by 272 mV from ss with fast passives at 0 °C to ff with slow passives at 85 °C, and R_T·I rises by 93 mV, so flattening it lowers the ceiling and leaves the floor at 0.173 V.
     - wrong figure
     - The reference across M1 falls from the slow, cold end to the fast, hot end with V_SG1 + V_SG2. It is V_SG of the diode M6R, and v(vcm) = vdd − V_SG1R − V_SG2R + V_SG6R (doc/fvf.rst, section Input level).
     - ``gimfo check fvf`` prints v(vcm) and every device's saturation margin at every corner point beside the prediction, under the 15 % rule, and ``python studies/replica.py`` gives V_SG1R, V_SG2R and V_SG6R by the tables and by ngspice at every corner point.
   * - C4
     - The floor of 0.25 V was worked out with R_L near 1 kΩ. At 1.8 kΩ, with 30 mV of common-mode error and a −107 mV swing, a sink at 113 mV of V_DS costs 9 % of the slope, and no testbench applied the common-mode error at a corner.
     - misses a row
     - The floor is 0.28 V, and the range is held with the VGA's vcm input 30 mV low at both passive crossings.
     - vcm_floor in signoff/fvf.toml and in specs/vga_buffer.toml (design margin 0.30 V), and range_vcm_low in signoff/vga.toml, benches/vga_range.sp with the VGA's vcm input 30 mV low at both passive crossings at 0 °C and 85 °C.
   * - C5
     - The VGA variant of the simulation study gives 12.91 dB of top gain and 113.6 MHz, below the VGA's design margins of 13 dB and 120 MHz, before the input-capacitance target and extraction take their share.
     - misses a margin
     - ``gimfo size vga`` sizes to the file's margins with the input-capacitance cap and the v(vcm) window applied together, screened at ff with slow passives at 85 °C.
     - ``gimfo size vga`` screens every candidate at ff with slow passives at 85 °C for bandwidth, input capacitance and top gain, and keeps only points with every design margin at every corner point. ``gimfo check vga`` holds each prediction within 15 % of simulation and found no miss at the sized point, whose top gain is 14.21 dB, bandwidth 149.8 MHz and input capacitance 1.533 pF at the worst corner point on the schematic (doc/vga.rst, sections Sizing and Predictions against simulation).
   * - N1
     - At the VGA's top code its input is about 4.4 pF per side (Miller on the pair's gate-drain capacitance, little degeneration), so the attenuator's 1/2 tap has its pole near 110 MHz, and the channel reaches only 73.9 MHz at −6 dB with the top code (ff, slow passives, 85 °C) against 100 MHz.
     - misses a row
     - The VGA holds its top-code input capacitance to 2 pF per side with a centre degeneration segment and a shorter pair. The attenuator's testbenches load it with the VGA cell at its top code, and that case is a screening point of both sizings.
     - The VGA's part: input_capacitance in signoff/vga.toml from benches/vga_ports.sp at every corner point, and the hand relation against an AC run at two codes in tests/test_vga_steps.py. The attenuator's part comes with the attenuator.
   * - N2
     - Codes of the same nominal channel gain differ by the VGA's accumulated step error. At ss with fast passives at 85 °C, attenuator −18 dB with the top code lay 0.281 dB below attenuator 0 dB with code 0, against the channel's 0.25 dB, although every single step met 0.5 dB.
     - misses a row
     - The VGA holds its two- and three-step spans within 0.15 dB of 12.04 dB and 18.06 dB at every corner point, with the ladder centred across the corners and trim devices that hold the lower settings against the tails' output resistance. The attenuator's total error is held to 0.05 dB.
     - The VGA's part: span_two_steps and span_three_steps in signoff/vga.toml from benches/vga_chain.sp (doc/vga.rst, section Steps across the corners). The attenuator's and the channel's parts come with those blocks.

Review after the buffer's window
--------------------------------

With the replica's diode reference in place (main at 8a2ee4a), the signed-off buffer was run from zero at the crossing points, drawn with new mismatch seeds at both ends of the v(vcm) window, and put through a fault draw of six changes and a probe of bad inputs. The rows below are the findings on the buffer. The bad inputs are repaired in an issue of their own. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - From zero at sf 0 °C every buffer testbench landed on a root of the device models (ibf near −9.65·10¹⁵ V, ibias −6.77 V, every sink off, 2037 µA) that remains with every source at zero. ``gimfo check fvf --crossings`` stopped at the loop-gain testbench there, and the THD testbench ran for 15 minutes before it was stopped.
     - run stops
     - Every testbench and every deck of the project's own starts its operating point with ``.option noopiter`` (gmin stepping from zero), and the circuit is unchanged. A run of every buffer and VGA testbench at 27 points with and without the option shows what it changes (doc/check.rst, section Start from zero). vga_startup lost its nodeset.
     - tests/test_start.py, which runs the op testbench from zero at the 15 corner points of the check and the 12 crossing points and fails on a bias node outside 0 V to vdd. ``gimfo check fvf --crossings`` runs to its end (doc/fvf.rst, section Corners and crossings).
   * - B2
     - With the guard ring's gap at 0.32 µm, a change that moves nothing of the circuit, mismatch sample 15 of the extracted op testbench was reported on the same root (v(vcm) −0.176 V, 2866 µA), failing gain_mismatch at 0.814 V/V.
     - gate fails on a benign change
     - As B1, and a power-up row of the buffer's own: vdd and the bias current ramp from zero over 10 µs and over 100 ns, and ibias, x and v(vcm) must lie within 1 mV of the operating point at 20 µs.
     - powerup_bias, powerup_x and powerup_vcm at every locked corner in ``signoff run signoff/fvf.toml``, with the fault bias_never_rises. The gap case did not reproduce on this machine before the fix, and passed after it (doc/check.rst, section Guard-ring gap).
   * - B3
     - A fault that left out the right dummy of the NMOS row passed DRC, LVS and every spec row, and only the comparison of the committed LEF failed. Nothing measured the dummies and the common-centroid mirror that the layout promises.
     - unguarded promise
     - A layout structure check of the project's own, run on every layout beside the rule measurement, which extracts the transistors and their nets from the GDS and holds the row's end dummies and the mirror's centroids.
     - tests/test_structure.py on drawn cases past each rule, and the fault dummy_dropped in signoff/fvf.toml (doc/rules.rst, section Structure check).
   * - B4
     - The design point's ibias_ua fed the predictions and the Verilog-A model while every testbench fixed 20 µA, so a point at 40 µA was simulated at 20 µA, predicted at 40 µA, and its differences read as prediction misses with exit 0.
     - wrong figure
     - The testbenches' ``.param ibias_ref`` is the one bias current. ``gimfo size fvf`` sizes at it, the check's and the datasheet's own decks run at it, and every command refuses a design point at another current with exit 2.
     - tests/test_bias.py, with a design point at 40 µA.
   * - B5
     - The window held only at the corner points. At 300 samples the floor reached 0.2962 V (ss with fast passives, 0 °C) and the ceiling 0.4967 V (ff with slow passives, 85 °C), σ about 7.2 mV, and no row held the margins of about 16 mV and 43 mV.
     - margin unguarded
     - Both ends of the window are held under mismatch where they bind.
     - vcm_floor_mismatch and vcm_ceiling_mismatch (30 samples each) in ``signoff run signoff/fvf.toml``, and the 300-sample table of ``gimfo check fvf --crossings`` in doc/check.rst.

The drawn area, which the check could not hold to the 15 % rule, is predicted by ``gimfo size fvf`` from the layout's own floorplan (doc/sizing.rst, section Drawn area).
