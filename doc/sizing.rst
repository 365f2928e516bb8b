Sizing
======

``gimfo size fvf`` chooses the devices of gimfo_fvf from the specification file and the device tables, and writes the design point that every later step reads. The VGA's sizing, ``gimfo size vga``, is described in doc/vga.rst, section Sizing.

::

    gimfo size fvf --spec specs/vga_buffer.toml --minimise noise

It writes build/fvf/design.toml, build/fvf/prediction.json with every predicted figure at every corner point and the predicted box of the layout (section Drawn area), the netlist build/fvf/gimfo_fvf.spice and its probe variant build/fvf/gimfo_fvf_probe.spice, whose M2 gate is brought out as port xg beside x so that a loop probe can open the local loop there. It then prints each row of the specification as predicted at its worst corner point, with the row's design margin and its margin to the limit. ``--minimise`` takes noise, current or area, and defaults to the objective of the specification file.

Equation layer
--------------

gimfo/equations.py holds the follower relations as plain functions of small-signal values, without tables or ngspice. The closed forms are the follower's gain g_m/(g_m + g_mb + g_ds + g_L) and output resistance 1/(g_m + g_mb + g_ds), the loaded gain, the FVF short-circuit transconductance g_m1·r_o1·g_m2, its output resistance 1/(g_m1·(r_o1 ∥ r_o3)·g_m2), the poles at x and at the output, the follower's lower follow limit and the FVF window.

The class Fvf is the two-node small-signal model of the buffer. It stamps M1, M2, M3, CC, the load and an optional source resistance into conductance and capacitance matrices over the nodes x, out and in, and solves them for the closed-loop gain, the output impedance with the load conductance removed, the supply gain, the loop gain with M2's gate driven apart from x, and the input-referred noise of the drain-current noise of M1, M2 and M3 and of the load. Every parameter may be an array, so a batch of candidates is solved at once.

tests/test_equations.py reads the lesson "The source follower" from its line of expected measurements in tests/fixtures and recomputes the gain 0.8414, the output resistance 3282 Ω and the loaded gain 0.6327 into 10 kΩ with 3298 Ω. The same file holds the closed forms against the model at their limits: the output resistance within 2 % (and a factor of 2 away when r_o3 is left out), the short-circuit transconductance within 2 %, the output pole within 3 % and the pole at x within 3 % of the open loop's 3 dB point.

Operating point
---------------

A design is evaluated at a corner point by solving its DC operating point over the tables, with every device at V_SB = 0 because each body is tied to its source. The mirror diode M4 sets the gate of the sinks. The replica branch is solved for v(xr) and v(vcm), with the drop across the diode M6R read from its table on the line V_DS = V_GS at M3R's current, and the main path for v(x) and v(out) with the input held at v(vcm). The passives of the filter and the compensation are measured in ngspice at every corner point, rppd as a straight line in its length and cap_cmim as area and perimeter terms. The small-signal values then come from the tables at that operating point. The bias noise of M4 and RF reaches M3 through the RF-CF low-pass, and CF, a gate longer than any table, takes the capacitance per area of the 1 µm gate.

The span is predicted by the same rule as the span testbench, on a DC sweep of the input ±0.5 V about v(vcm) in 3 mV steps. One sweep gives the span at v(vcm) and with the quiescent input held 30 mV below and above it, as in the testbench. The mismatch rows come from the kit's threshold mismatch (delvto_mm over the root of each instance's gate area), with the block's sensitivity to each device found by solving it again with that threshold moved by 1 mV. The level-shift sigma is predicted directly. The span under mismatch is the lower of the spans with the input held 2.04 σ of V_SD1 above and below v(vcm), 2.04 being the expected greatest of 30 normal samples. The gain under mismatch is the typical gain.

Drawn area
----------

The area row is predicted from the layout generator's own placement rules, without drawing the layout and without KLayout. gimfo/layout/predict.py models each PCell that the layout asks KLayout for (requests in gimfo/fvf/layout.py: nmos, pmos, rppd, cmim, ptap1, ntap1) by the boxes that the kit's PCell code (libs.tech/klayout/python/sg13g2_pycell_lib/ihp/*_code.py) draws, with the kit's technology parameters read through gimfo/kit.py: the Activ extent, Metal1 columns and gates of a transistor, pSD and NWell of a pmos, Metal5, TopMetal1 and the MIM plate of the capacitor, the heads, body, pSD, SalBlock and EXTBlock of the rppd, and Activ and Metal1 of the taps. The layout's floorplan (gimfo/fvf/layout.py, ``floorplan``: the class Floorplan and its method ``outline``, which also places RF and CC and gives the cell's width and height) then runs over these models as it runs over the cells that KLayout draws in build/fvf/devices.gds, so the predicted box is the drawn one wherever the models hold. The box is the ring's pSD, which reaches pSD_c1 (0.03 µm) past the ring's metal on every side.

tests/test_layout.py holds the models to KLayout's PCells, layer by layer to the 5 nm grid and in their whole extent, for 15 transistors, 8 resistors, 5 capacitors and 4 taps of several widths, lengths, finger counts and bends, so a change of the kit's PCells shows there. It holds the predicted box to the drawn one within a database unit (1 nm) at tests/cases/design_point.toml and at tests/cases/design_fingers.toml, whose finger and unit counts differ and whose longer rppd sets the width. ``gimfo size fvf`` prints the predicted area among its rows and writes width_um, height_um and area_um2 under layout in prediction.json. For the design point below it printed 1737 µm², a box of 41.81 µm × 41.54 µm (``make``), the box that ``gimfo layout fvf`` then drew. The area objective of the search (``--minimise area``) still ranks candidates by their gate and capacitor area, which needs no floorplan.

Search
------

The candidates are every combination of the values below, about 10^6 in all before the length of M6R, which is taken up only after the first screen.

.. list-table::
   :header-rows: 1

   * - Variable
     - Values
   * - L of M1, M1R
     - 0.13, 0.26, 0.5, 1.0 µm
   * - L of M2, M2R
     - 0.13, 0.26, 0.5 µm
   * - L of the mirror units
     - 0.5, 1.0 µm
   * - L of M6R
     - 0.13, 0.26, 0.5, 1.0 µm
   * - fingers of M1, units of M3
     - 4 to 12, one finger and one 10 µA unit each
   * - g_m/I_D of M1
     - 10 to 22 in steps of 2
   * - g_m/I_D of the mirror units
     - 6, 8, 10, 12
   * - output level
     - 0.600 V to 0.950 V in 25 mV steps
   * - V_SD1 target
     - 0.250 V to 0.500 V in 25 mV steps

The widths follow at the typical corner and 27 °C. M1's finger carries 10 µA at its g_m/I_D and V_SD target, M1R is one finger of M1, and M2 carries M1's current and the load's at the gate and drain voltages that the output level and V_SD1 give. M2 is split into fingers near 1 µm, and M2R carries 20 µA at M2's density. M6R holds the V_SD1 target as its V_SG at 10 µA at the typical corner, in as few fingers as keep each finger no wider than M1R's, and 16 at most. Finger widths are rounded to 10 nm and kept at 0.3 µm or more.

Every candidate is screened at the typical corner and 27 °C against the design margins of the specification file (bandwidth and peaking wait for the compensation), with M1 and M3 keeping 30 mV of V_DS over V_Dsat for mismatch and extraction. M6R holds the same V_SG there whatever its length, so this screen takes it at 0.5 µm. Each candidate that passes is then taken with each length of M6R and screened again at the two passive crossings, the slow corner with fast passives at 0 °C and the fast corner with slow passives at 85 °C, where v(vcm) is least and greatest. There the static and low-frequency rows must keep their design margins too, among them both ends of the v(vcm) window (vcm_floor at 0.30 V or more and vcm_ceiling at 0.50 V or less). Of the screened candidates, 1000 are predicted at all 15 corner points: the best by the screened noise for each V_SD1 target in turn, with candidates whose every device stays saturated first, so that the targets that buy span with noise are not all cut away. CC is chosen for each by bisection over square sides of 6 µm to 30 µm, as the smallest that keeps the peaking, the peaking from a 1 kΩ source and a phase margin of 60 ° at the points with fast capacitors.

A candidate is kept where every binding row, the two ends of the v(vcm) window included, keeps its design margin at every corner point, M1 and M3 keep their 30 mV, and M2, M4 and the replica devices leave saturation by 50 mV at most. The kept candidates are ranked by whether every device keeps 30 mV everywhere, then by the objective at its worst corner point, then by the other two objectives and last by the sizes themselves, so the order is total. The spans and the mismatch rows are predicted in that order, 20 candidates at a time, the spans at 85 °C first because they are least there. The VGA holds the input at v(vcm) only within its offset, so the spans with the input held 30 mV below and above v(vcm), the project's own rows span_below and span_above, must keep 220 mV beside the span row's 240 mV. The first candidate that keeps all of them is the design. When none is left, the command names the binding row and the best margin found, and exits with status 2.

The span sweep solves all its points at once by Newton's method from the line through the quiescent point, and steps from point to point only where that does not converge. On this machine the search of the default specification screened 997920 candidates at the typical corner and those that passed again with each of the four lengths of M6R at the crossings, kept 25498 and predicted 1000 at every corner point in 26.6 s on one core, of which about 11 s is the screening (``gimfo size fvf`` prints the counts and the time). That is within the 30 s of the budget.

The design
----------

The sizing of the default specification chose the design point below (``make``, which runs ``gimfo size fvf --spec specs/vga_buffer.toml --minimise noise``). Every device keeps at least 30 mV of V_DS over V_Dsat at every corner point in the prediction and in simulation (doc/check.rst gives the simulated margins).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
   * - M1
     - 8 fingers of 9.02 µm, L 0.13 µm
   * - M2
     - 20 fingers of 0.98 µm, L 0.26 µm
   * - M3, M4
     - 8 and 2 units of 1.11 µm, L 1 µm
   * - M1R
     - one finger of M1
   * - M2R
     - one finger of 0.82 µm, L 0.26 µm
   * - M3R, M5R
     - one unit each
   * - M6R
     - 5 fingers of 7.59 µm, L 1 µm, for a V_SD1 target of 0.40 V
   * - CC
     - cap_cmim 22 µm × 22 µm

Predictions against sign-off
----------------------------

The table sets the prediction of ``gimfo size fvf`` at the worst corner point beside the worst figure of ``signoff run signoff/fvf.toml`` on the extracted netlist of the same design point.

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted
     - Extracted
     - Where
   * - gain
     - 0.928
     - 0.928
     - fast_slow_passives, 85 °C
   * - rout
     - 33.5 Ω
     - 33.1 Ω
     - slow, 85 °C
   * - bandwidth
     - 241 MHz
     - 241 MHz
     - slow, 85 °C
   * - peaking
     - 0.06 dB
     - 0.02 dB
     - slow_fast_passives, 0 °C
   * - noise
     - 5.86 nV/√Hz
     - 5.87 nV/√Hz
     - fast, 85 °C
   * - supply current
     - 532 µA
     - 539 µA
     - fast, 0 °C
   * - span
     - 283 mV
     - 308 mV
     - fast, 85 °C
   * - gain under mismatch
     - 0.933
     - 0.930
     - 30 samples at typ
   * - span under mismatch
     - 356 mV
     - 348 mV
     - 30 samples at typ
   * - peaking_source (own row)
     - 0.29 dB
     - 0.13 dB
     - slow_fast_passives, 0 °C
   * - span_below (own row)
     - 227 mV
     - 253 mV
     - fast, 85 °C
   * - span_above (own row)
     - 301 mV
     - 296 mV
     - slow, 0 °C
   * - vcm_floor (own row)
     - 0.306 V
     - 0.317 V
     - slow and slow_fast_passives, 0 °C
   * - vcm_ceiling (own row)
     - 0.464 V
     - 0.480 V
     - fast and fast_slow_passives, 85 °C
   * - level-shift sigma (stretch)
     - 1.56 mV
     - 1.68 mV
     - 30 samples at typ
   * - PSRR (stretch)
     - 21.9 dB
     - 21.7 dB
     - fast_slow_passives, 85 °C
   * - area (stretch)
     - 1737 µm²
     - 1737 µm²
     - bounding box of the layout

The peaking figures differ most in dB, but as the ratio \|H\|max/\|H(1 MHz)\| behind them they agree within 2 %. ``gimfo check fvf`` compares every prediction with simulation of the schematic at every corner point (doc/check.rst).
