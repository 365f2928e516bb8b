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
     - Not built yet, step 6 (views and datasheet). A test of the datasheet step on a missing and on a stale report comes with it.
   * - R2
     - A figure in dB near 0 dB has no usable relative error. A peaking prediction of 0.00 dB against 0.05 dB simulated, or a VGA step error of 0.00 dB against 0.23 dB, can never come within 15 %. The plan also let the locked pending list take rows of one other family only, so the first prediction miss would have broken the lock.
     - stops sign-off
     - A figure in dB is compared as the linear quantity behind it (peaking as \|H\|max/\|H(1 MHz)\|, a step as its gain ratio). The locked pending list takes the families fvf, vga and gimfo, and a prediction miss stands as gimfo:prediction:ROW.
     - The locked pending list holds the three families now. The comparison and its tests just past 15 % in both directions, and the test of the pending rows against check.json, are not built yet, step 4 (check).
   * - R3
     - A phase-margin goal of 45 ° admits about 2.4 dB of closed-loop peaking against the 1 dB limit. The two-node model gives 2.2 dB at 46 ° and 0.41 dB at 60 °.
     - fails a row
     - The phase-margin goal is 60 ° at every corner, measured by the probe at schematic level. The peaking row holds stability on the extracted netlist.
     - The peaking row runs at every locked corner at 0 °C and 85 °C in ``signoff run signoff/fvf.toml`` now. The probe bench is not built yet, step 4 (check).
   * - R4
     - One 10 % margin on every row turns gain ≥ 0.90 into ≥ 0.99, which needs g_m1·r_o1 of at least 115. No table length reaches that, and ``gimfo size`` would exit with status 2 and stop CI. The 10 % was also less than the 15 % prediction error it was meant to absorb.
     - stops sign-off
     - Each binding row carries its own design margin in its own terms in the specification file (gain ≥ 0.92, R_out ≤ 52 Ω, noise ≤ 8.7 nV/√Hz and so on).
     - The margins are in specs/vga_buffer.toml now. tests/test_spec.py holds its limits equal to the locked ones and refuses a margin that is not tighter than its limit. The test that the default specification leaves survivors is not built yet, step 3 (equation layer and sizing).
   * - R5
     - With the input at a fixed level, V_SD1 = v(in) + V_SG1 + V_SG2 − vdd falls by 150 mV to 180 mV from tt 27 °C to ff 85 °C and M1 enters triode. The only range relation of the plan, V_GS + V_Dsat of the sink, belongs to a plain follower and moves the wrong way.
     - fails a row
     - A replica of M2 and M1 sets port vcm, and the VGA's common-mode feedback and the benches hold the input at v(vcm). The equation layer holds the FVF window, the quiescent point is solved at every corner, and span is predicted by a large-signal sweep that takes the greatest slope as its reference.
     - The replica branch and the benches that drive the input from v(vcm) are built, and the gain and span rows run at every locked corner at 0 °C and 85 °C in sign-off now. The window, the quiescent solution and the span prediction are not built yet, step 3 (equation layer and sizing).
   * - R6
     - A resistively loaded pair at 1.2 V has g_m·R_L of at most (g_m/I_D)·0.85 V, so a degeneration R_S/2 that is large against 1/g_m leaves only 6.8 dB to 11.3 dB at the top setting. With 1/g_m drifting against rppd and without the g_mb term, the first step errs by 0.52 dB at ff 0 °C with slow resistors.
     - fails a row
     - The tails are biased from a constant-g_m reference on rppd with a start-up circuit. The gain relation includes g_mb and the switch R_on. The rppd loads go to vdd, and common-mode feedback holds the outputs at vcm.
     - Not built yet, step 7 (VGA). The chain bench at every corner, crossings included, and the supply-ramp start-up bench come with it.
   * - R7
     - Sizing and check used the MOS corners only. At ff 0 °C the locked fast capacitor corner lowers Cc by 10 % and raises peaking from 0.78 dB to 1.07 dB, which would first show at sign-off. Nothing ran ss with fast passives or ff with slow passives.
     - fails a row
     - Sizing and check read every corner of the limits file and scale Cc and rppd by their corner. Cc is sized at the fast corner with fast passives. Both crossings are corners of both locked limit files.
     - Sign-off runs every locked corner, crossings included, now. Sizing is not built yet, step 3 (equation layer and sizing), and check is step 4.
   * - R8
     - The VGA supply row read a bench vga_op that no deck provided, the VGA's sign-off configuration did not name the buffer that the chain instantiates, and the bias net was nb in one table and ibias in another.
     - stops sign-off
     - benches/vga_op.sp measures the VGA alone, signoff/vga.toml names both gimfo_vga and gimfo_fvf, and the bias net is ibias everywhere.
     - The buffer's netlist names the net ibias now. The rest is not built yet, step 7 (VGA), and is covered by ``signoff run`` of both configurations in CI.
   * - R9
     - 1/(g_m + g_mb) gives 3300 Ω from the lesson's values instead of the required 3282 Ω, and the loaded gain of 0.6327 follows only from the printed 3298 Ω. The FVF form left out r_o3 at node x, which is a factor of 2 in R_out at a real bias.
     - wrong figure
     - R_out = 1/(g_m + g_mb + g_ds). The loaded-gain test takes 3298 Ω as its input. The FVF output resistance uses r_o1 ∥ r_o3.
     - Not built yet, step 3 (equation layer and sizing). The equation tests on the lesson's values and the closed forms against the two-node model come with it.
   * - R10
     - A full grid over lengths, g_m/I_D, currents, ratios and Cc is 1.7 million candidates, each predicted at 9 points with about 500 table look-ups. That takes 190 s to 375 s on 2 cores against a budget of 30 s.
     - over budget
     - Every candidate is screened at tt 27 °C first, and only the survivors are predicted at the other corners. Cc and the ratios follow from closed forms. The budget states the grid and the candidate count.
     - Not built yet, step 3 (equation layer and sizing). The runtime printed by ``gimfo size`` covers it.

Second review
-------------

The cases of the second review follow in the same form.
