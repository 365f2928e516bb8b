Own rule measurements
=====================

The layout of gimfo_fvf is held against two of the kit's rules by a measurement of the project's own, written with KLayout's region operations and independent of the kit's DRC deck. The first is the latch-up rule LU.b of the SG13G2 Layout Rules, section 7.2 Latch-up, and the second is the group of wide-metal spacing rules M1.e and M1.f (section 5.16 Metal1), Mn.e and Mn.f (section 5.17 Metal(n)) and TM2.bR (section 5.25 TopMetal2). The script runs under a Python that has the klayout module, from the top of the checkout::

    $PYTHON_EXE -m gimfo.rules.measure build/fvf/gimfo_fvf.gds [--top CELL]

It reads the GDS, flattens its single top cell (or the cell named by --top) and measures both rules on it. On gimfo_fvf it takes about 2.5 s. A second script of the project's own checks the structure that the layout promises for its NMOS row, the dummies at its ends and the common centroid of the mirror (section Structure check).

Rules and values
----------------

Every value is read from the kit by its name. LU_b and the M1 and Mn values are taken from the kit's technology parameters (techParams), the same source as the layout's own rules. The technology parameters do not hold the recommended TopMetal2 rule, so the three TM2_bR values are read from the rule values that the kit's DRC deck loads. Layer numbers are read by name from the kit's KLayout layer properties (sg13g2.lyp).

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Condition
     - Limit
     - Kit names
   * - LU.b
     - Activ, pSD, nSD:block, NWell, PWell:block, GatPoly
     - every part of an N+ area in the p-well
     - 20 µm to a substrate tie at most
     - LU_b
   * - M1.e
     - Metal1
     - a line wider than 0.3 µm, parallel run above 1 µm
     - 0.22 µm space
     - M1_e, M1_e_w, M1_e_cr
   * - M1.f
     - Metal1
     - a line wider than 10 µm, parallel run above 10 µm
     - 0.6 µm space
     - M1_f, M1_f_w, M1_f_cr
   * - Mn.e
     - Metal2 to Metal5, each alone
     - a line wider than 0.39 µm, parallel run above 1 µm
     - 0.24 µm space
     - Mn_e, Mn_e_w, Mn_e_cr
   * - Mn.f
     - Metal2 to Metal5, each alone
     - a line wider than 10 µm, parallel run above 10 µm
     - 0.6 µm space
     - Mn_f, Mn_f_w, Mn_f_cr
   * - TM2.bR
     - TopMetal2, outside IND
     - a line wider than 5 µm, parallel run above 50 µm
     - 5 µm space
     - TM2_bR, TM2_bR_w, TM2_bR_cr

LU.b
----

The N+ area follows the kit's deck. It is Activ without pSD and without nSD:block, outside NWell and outside PWell:block, and it keeps the channel under gate poly. A substrate tie is Activ with pSD, outside NWell and outside PWell:block, and unlike the deck the script leaves out any part under GatPoly, because p+ Activ under a gate is no tie.

The distance is Euclidean. The ties are grown by their Minkowski sum with a polygon inscribed in a circle, with enough sides (320 at 20 µm) that its sag stays below one database unit, so a corner is never credited with more reach than the circle gives. Every part of the N+ area that the ties grown by LU_b do not cover is a violation. The worst figure is the greatest distance from any part of the N+ area to the nearest tie, found by bisection on the growth to one database unit.

Wide-metal spacing
------------------

The wide part of each metal is what survives shrinking by half the width limit and growing back, so a line exactly at the limit is not wide. The spacing is a separation check of the metal against its wide part with projection metrics, counting only edge pairs whose projection on each other exceeds the run limit by at least one database unit. The check is unshielded, as the wide part's own edges would otherwise shield a neighbour that is wide as well. It searches to twice the limit, so that a clean layout still shows its least spacing under the rule, and reports a pair closer than the limit as a violation. The wide part of TopMetal2 leaves out the IND regions, which the rule exempts. Each of Metal2 to Metal5 is checked alone and Mn.e and Mn.f report the layer.

Output and exit status
----------------------

The script prints each violation with its rule, its layer and its place as a box in µm, then one line for each rule with its worst figure, and last PASS or FAIL with the count of violations. The worst figure of LU.b is the greatest distance from N+ to a tie, and that of each spacing rule is the least spacing found under it, or none found within the search distance.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - both rules measured, no violation
   * - 1
     - at least one violation
   * - 2
     - no measurement, with the reason on stderr

Status 2 covers a missing file, a file KLayout can't read (empty or garbled), a library without cells, more than one top cell without --top, a --top name that is not in the file, a top cell without shapes, a kit folder that is missing under PDK_ROOT, a kit value that is missing and a layer name that the kit's layer properties do not resolve.

Drawn cases
-----------

tests/cases/rules/draw.py draws the cases with gdstk into tests/cases/rules/. The files end in .gds2, because .gitignore hides \*.gds, and KLayout and the kit's DRC runner read them as GDS. The drawing writes its layer numbers out rather than reading them from the kit, so a misread layer map in the script fails a case. In the LU.b cases the tie is a 1 µm square of p+ Activ at the origin. tests/test_rules.py runs the script on each case with $PYTHON_EXE and fails, rather than skips, when PYTHON_EXE is unset or lacks klayout. It also checks that draw.py still writes the committed files byte for byte.

.. list-table::
   :header-rows: 1

   * - Case
     - Drawn
     - Result
     - Worst figure
   * - lu_near
     - N+ island whose far end is 19.9 µm from the tie
     - pass
     - 19.900 µm
   * - lu_far
     - N+ island whose far end is 20.1 µm from the tie
     - fail
     - 20.100 µm
   * - lu_beyond
     - N+ island from 20.1 µm to 21.1 µm from the tie
     - fail
     - 21.100 µm
   * - lu_diagonal
     - N+ island whose far corner is 19.898 µm from the tie at 45°
     - pass
     - 19.898 µm
   * - lu_in_well
     - N+ island 29 µm away inside an NWell
     - pass
     - none found
   * - lu_under_gate
     - the tie covered by GatPoly, N+ island 5 µm away
     - fail
     - no substrate tie
   * - lu_order_ab, lu_order_ba
     - islands with far ends 21 µm and 23 µm from the tie, drawn in both orders
     - fail, 2 violations
     - 23.000 µm
   * - m1e_0215, m1e_0220
     - Metal1 0.31 µm wide, 1.01 µm run, at 0.215 µm and 0.22 µm
     - fail, pass
     - 0.215 µm, 0.220 µm
   * - m1e_narrow
     - Metal1 0.30 µm wide, 1.01 µm run, at 0.215 µm
     - pass
     - none found
   * - m1e_short
     - Metal1 0.31 µm wide, 0.99 µm run, at 0.215 µm
     - pass
     - none found
   * - m1e_both_wide
     - two Metal1 lines 0.31 µm wide, 1.01 µm run, at 0.215 µm
     - fail
     - 0.215 µm
   * - m1e_order_ab, m1e_order_ba
     - pairs at 0.20 µm and 0.21 µm, drawn in both orders
     - fail, 2 violations
     - 0.200 µm
   * - m1f_0590, m1f_0600
     - Metal1 10.01 µm wide, 10.01 µm run, at 0.59 µm and 0.6 µm
     - fail, pass
     - 0.590 µm, 0.600 µm
   * - m5f_0590, m5f_0600
     - the same on Metal5
     - fail, pass
     - 0.590 µm, 0.600 µm
   * - m3e_0235, m3e_0240
     - Metal3 0.395 µm wide, 1.005 µm run, at 0.235 µm and 0.24 µm
     - fail, pass
     - 0.235 µm, 0.240 µm
   * - m3e_narrow
     - Metal3 0.39 µm wide, 1.005 µm run, at 0.235 µm
     - pass
     - none found
   * - m3e_short
     - Metal3 0.395 µm wide, 1.0 µm run, at 0.235 µm
     - pass
     - none found
   * - tm2_4995, tm2_5000
     - TopMetal2 5.01 µm wide, 50.01 µm run, at 4.995 µm and 5.0 µm
     - fail, pass
     - 4.995 µm, 5.000 µm
   * - tm2_inductor
     - tm2_4995 with the wide line inside IND
     - pass
     - none found

The broken inputs each stop the script with status 2 and a message that names the file. They are empty.gds2 (a library without cells), blank.gds2 (a top cell without shapes), garbled.gds2 (a drawn case cut off halfway with text after it), two_tops.gds2 (two top cells, and a --top name that is not there), a file of zero bytes and a file that does not exist. A test also runs the script against a copy of the kit whose layer properties lack Metal3.drawing, and it stops with status 2.

Comparison with the kit's deck
------------------------------

The kit's DRC deck was run on the passing and the failing case of every rule, one table at a time, with the command below (for m1e_0215 and the table metal1), and its markers were compared with the script's violations by rule and place. The deck names the Metal2 to Metal5 rules by layer, so Mn.e on Metal3 is its M3.e. test_same_as_kit_deck in tests/test_rules.py makes these twelve runs, two at a time, in about 20 s.

::

    cd $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
    $PYTHON_EXE run_drc.py --path=tests/cases/rules/m1e_0215.gds2 --table=metal1 --run_dir=DIR --density_thr=1

.. list-table::
   :header-rows: 1

   * - Case
     - Table
     - Kit's deck
     - Script
   * - lu_near, lu_beyond
     - latchup
     - clean, LU.b at (21.1, 0) to (22.1, 1)
     - the same
   * - m1e_0220, m1e_0215
     - metal1
     - clean, M1.e at (0, 0.31) to (1.01, 0.525)
     - the same
   * - m1f_0600, m1f_0590
     - metal1
     - clean, M1.f at (0, 10.01) to (10.01, 10.6)
     - the same
   * - m3e_0240, m3e_0235
     - metaln
     - clean, M3.e at (0, 0.395) to (1.005, 0.63)
     - the same
   * - m5f_0600, m5f_0590
     - metaln
     - clean, M5.f at (0, 10.01) to (10.01, 10.6)
     - the same
   * - tm2_5000, tm2_4995
     - topmetal2
     - clean, TM2.bR at (0, 5.01) to (50.01, 10.005)
     - the same

The same command on the other cases shows where the two differ by design. The deck passes lu_far, because it flags only an N+ shape that has no part within 20 µm of a tie, while the script flags every part beyond. The deck passes m1e_both_wide, because its separation check is shielded and each wide line's own edges hide the other. The deck passes lu_under_gate, because it counts p+ Activ under GatPoly as a tie. It agrees with the script on lu_in_well, lu_diagonal and tm2_inductor.

gimfo_fvf
---------

The table is the output of ``$PYTHON_EXE -m gimfo.rules.measure build/fvf/gimfo_fvf.gds`` on the layout of the design point of doc/sizing.rst, section The design. The last line was PASS and the exit status 0. The kit's deck, run with the tables latchup, metal1, metaln and topmetal2 on the same file, reported no marker.

.. list-table::
   :header-rows: 1

   * - Rule
     - Limit
     - Worst figure
   * - LU.b
     - 20 µm at most
     - 13.862 µm from N+ to the nearest tie
   * - M1.e
     - 0.22 µm at least
     - 0.325 µm
   * - M1.f
     - 0.6 µm at least
     - none found within 1.2 µm
   * - Mn.e
     - 0.24 µm at least
     - none found within 0.48 µm
   * - Mn.f
     - 0.6 µm at least
     - none found within 1.2 µm
   * - TM2.bR
     - 5 µm at least
     - none found within 10 µm

Structure check
---------------

The layout of gimfo_fvf makes promises about its NMOS row that neither the kit's DRC and LVS nor any spec row measure. gimfo/fvf/layout.py draws the current mirror M3 (gate on ibf, drain on x) and M4 (gate and drain on ibias) as repeated units in one row, in the order of centroid_order, which spreads the M4 units among the M3 units about a common centroid. The row begins with a dummy (Floorplan.left_roles starts with "dummy") and ends with one (right_roles ends with "dummy"), and row_wiring ties the gate, source and drain of each dummy to vss. doc/fvf.rst, section Layout, states the same: one NMOS row with a dummy at each end, M3 and M4 interdigitated about a common centroid.

The other device rows promise nothing of the kind, and the check does not look at them. The CF units below the row stand without dummies. The PMOS devices stand in one band above the row, in three n-wells: M2R and M2 in the vdd well, M1 in the M1 well, M1R and M6R in the replica well. A PMOS device of several units is drawn as copies side by side (Floorplan.copies), with no dummy and no centroid order. What doc/fvf.rst promises for the PMOS groups is where they stand (M2R above M3R, M1R above M5R, M6R beside M1R on the side away from M1) and which net ties each well, which LVS covers.

gimfo/rules/structure.py checks the two promises of the NMOS row on the drawn GDS. It runs under the same Python as the rule measurement, from the top of the checkout::

    $PYTHON_EXE -m gimfo.rules.structure build/fvf/gimfo_fvf.gds [--netlist build/fvf/gimfo_fvf.spice] [--top CELL] [--tolerance UM]

``make rules`` runs it after the rule measurement, with the netlist, and writes its output to build/fvf/structure.txt (through build/fvf/structure.txt.part, renamed when the check passes, and printed when it fails). ``make`` runs it too, as its default target includes rules. On gimfo_fvf it takes about 0.2 s.

Extraction
~~~~~~~~~~

The check reads the GDS and flattens its single top cell (or the cell named by --top) as the rule measurement does, and reads every layer number by name from the kit's sg13g2.lyp. It uses none of the generator's records: every device, net and role comes from the drawn shapes and the labels.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn as
   * - gate
     - GatPoly over Activ, NMOS outside NWell and PMOS inside
   * - source and drain
     - Activ outside GatPoly, split at the NWell edge
   * - poly conductor
     - GatPoly outside the poly resistor markers PolyRes and RES
   * - poly resistor
     - the area of PolyRes or RES, whose two terminals are the GatPoly that touches it
   * - connections
     - Cont to diffusion, poly and Metal1, then Via1 to Via4, TopVia1 and TopVia2 up the metal stack to TopMetal2
   * - net names
     - the labels of the top cell itself on MetalN.text (texttype 25) or MetalN.pin, each naming the net of the metal under its origin

KLayout's db.LayoutToNetlist extracts the nets, with db.DeviceExtractorMOS3Transistor for each gate finger and db.DeviceExtractorResistor for the poly resistors. A unit is one Activ island with its gate fingers, that is one instance of a device, and its place is the box of its gates. Units of one kind whose gates overlap in y form a row, ordered along x.

Labels vss, vdd, ibias and out must be present on metal in the top cell. Two nets carry no label and are found by connectivity. ibf is the net at the far terminal of a poly resistor whose other terminal is on ibias (RF). x is the gate net of the PMOS with one diffusion on vdd and the other on out (M2). Each NMOS unit then takes the role that all of its fingers fit:

.. list-table::
   :header-rows: 1

   * - Role
     - Gate
     - Source and drain
   * - dummy
     - vss
     - vss and vss
   * - M4
     - ibias
     - ibias and vss
   * - M3
     - ibf
     - x and vss

Any other unit, such as M3R (drain on xr) or M5R (drain on vcm), has no role and prints as other. The row checked is the NMOS row that holds the most M3 and M4 units.

Rules
~~~~~

DUMMY
  The outermost unit at each end of the row is a dummy. A finding names the end (left end, right end), the unit's Activ box and the nets of its gate, source and drain, so a dummy whose gate is off vss shows up as not a dummy, with its gate net.

CENTROID
  The mirror units form one contiguous, mirror-symmetric group whose M4 and M3 centroids coincide. The group runs from the first to the last M3 or M4 unit of the row. The findings are a unit of another role inside the group (in the group), an M3 or M4 unit in another NMOS row (outside the row), a role with no unit (no M3, no M4), a unit count that differs from the netlist (M3 count, M4 count, with --netlist), a sequence of roles that does not read the same from either end (pattern) and centroids further apart than the tolerance (centroids). The centroid of a role is the mean of the centres of its units' gate boxes, computed exactly in database units. The tolerance is one database unit (0.001 µm) unless --tolerance gives another, in µm.

With --netlist the check reads the subcircuit named as the top cell (or the only one) of a spice netlist, finds ibf and x there by the same two definitions and counts the M3 and M4 units, each device line counting its m= factor.

Output and exit status
~~~~~~~~~~~~~~~~~~~~~~

Each finding is one line of the rule, the finding's name, its place as a box in µm and what was found. After the findings comes one line for each rule in the form ``RULE  worst  ...``, then PASS or FAIL with the count of findings. The DUMMY line names the height of the row's gates and its unit count, and whether dummies stand at both ends. The CENTROID line gives the distance between the two centroids, the unit counts and the sequence of roles of the group.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Meaning
   * - 0
     - both rules checked, no finding
   * - 1
     - at least one finding
   * - 2
     - no check, with the reason on stderr

Status 2 covers everything that stops the rule measurement with status 2 (a missing, empty, garbled or shapeless file, more than one top cell without --top, an unresolved layer name), and also a label that does not lie on a shape of its metal, a missing label vss, vdd, ibias or out, no NMOS row that holds an M3 or M4 unit, and a netlist that can't be read or lacks the subcircuit. KLayout's reader warnings go to stderr.

Drawn cases
~~~~~~~~~~~

tests/cases/structure/draw.py draws the cases with gdstk into tests/cases/structure/, with the layer numbers written out. Each case is a row of one-finger units 1.2 µm wide at a pitch of 1.6 µm from x 0, with each terminal carried up on Metal1 to a Metal2 track of its net. A poly resistor from ibias to ibf stands left of the row and a PMOS from vdd to out with its gate on x right of it, in an n-well. The tracks of vss, ibias, vcm, vdd and out are labelled on Metal2. In the table D is a dummy, R a unit with its gate on ibf and its drain on vcm (as M5R), and the second M4 of the cc_exact pattern is the seventh unit. tests/test_structure.py runs the check on each with $PYTHON_EXE and checks that draw.py still writes the committed files byte for byte.

.. list-table::
   :header-rows: 1

   * - Case
     - Row
     - Result
   * - row_ok
     - D M3 M4 M4 M3 D
     - pass
   * - no_left_ab, no_left_ba
     - R M3 M4 M4 M3 D, drawn from the left and from the right
     - fail, DUMMY left end at (0, 0) to (1.2, 1), the same output for both
   * - no_right_ab, no_right_ba
     - D M3 M4 M4 M3 R, drawn from the left and from the right
     - fail, DUMMY right end at (8, 0) to (9.2, 1), the same output for both
   * - dummy_gate_open
     - row_ok with the left dummy's gate open
     - fail, DUMMY left end, gate on an unlabelled net
   * - dummy_gate_ibf
     - row_ok with the right dummy's gate on ibf
     - fail, DUMMY right end, gate on ibf
   * - cc_exact
     - D M3 M3 M4 M3 M3 M4 M3 M3 D
     - pass, centroids 0.0000 µm apart
   * - cc_shifted
     - D M3 M3 M3 M4 M3 M3 M4 M3 D, both M4 one unit to the right
     - fail, pattern, and centroids 2.1333 µm apart
   * - cc_at_tolerance
     - cc_exact with the second M4 unit 2 nm to the right
     - pass, centroids 0.0010 µm apart
   * - cc_past_tolerance
     - cc_exact with the second M4 unit 3 nm to the right
     - fail, centroids 0.0015 µm apart (passes with --tolerance 0.002)
   * - cc_split
     - D M3 M4 R M4 M3 D
     - fail, R in the group
   * - cc_exact with cc_exact.spice, cc_count.spice
     - netlists of 6 M3 and 2 M4 units, and of 7 M3 units
     - pass, fail with M3 count

The broken inputs each stop the check with status 2: no_vss_label.gds2 (row_ok without its vss label), no_mirror.gds2 (D R R D, no mirror unit), empty.gds2 (a library without cells), garbled.gds2 (row_ok cut off halfway with text after it), a file of zero bytes, a file that does not exist and a netlist that does not exist. test_built_layout_passes builds the layout and netlist of tests/cases/design_point.toml in a temporary folder and checks that they pass.

Fault dummy_dropped
~~~~~~~~~~~~~~~~~~~

tests/faults/dummy_dropped.patch leaves the dummy out of Floorplan.right_roles, so M5R stands at the right end of the row. signoff/fvf.toml holds it as a fault built with ``make layout`` and caught by ``make rules``. On a copy of the checkout with the patch applied, ``make layout`` built the cell, the rule measurement passed as before, and the structure check printed the lines below and exited with status 1, so ``make rules`` failed::

    DUMMY  right end  (30.180, 13.530) to (31.860, 14.640)  not a dummy: gate on ibf, source and drain on vcm and vss
    DUMMY  worst  no dummy at the right end of the nmos row at y 13.530 um (13 units)
    CENTROID  worst  0.0000 um between the M3 and M4 centroids (at most 0.001 um), 8 M3 and 2 M4 units, M3 M3 M4 M3 M3 M3 M3 M4 M3 M3
    FAIL  1 violation

Structure of gimfo_fvf
~~~~~~~~~~~~~~~~~~~~~~

The output of ``$PYTHON_EXE -m gimfo.rules.structure build/fvf/gimfo_fvf.gds --netlist build/fvf/gimfo_fvf.spice`` on the layout of the design point of doc/sizing.rst, section The design, with exit status 0::

    DUMMY  worst  dummies at both ends of the nmos row at y 13.530 um (14 units)
    CENTROID  worst  0.0000 um between the M3 and M4 centroids (at most 0.001 um), 8 M3 and 2 M4 units, M3 M3 M4 M3 M3 M3 M3 M4 M3 M3
    PASS

The row holds, from the left, a dummy, M3R, the ten mirror units, M5R and a dummy. The eight M3 and two M4 units match the netlist's XM3_1 to XM3_8 and XM4_1 and XM4_2.
