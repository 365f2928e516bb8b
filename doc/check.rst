Check
=====

``gimfo check fvf`` simulates the schematic of the current design point with the project's testbenches and holds every prediction of the sizing step against it. It is the proof of the sizing tool: each prediction must lie within 15 % of the figure simulated at the same corner and temperature. ``gimfo check vga`` does the same for the VGA (doc/vga.rst, section Predictions against simulation).

::

    gimfo check fvf [--design build/fvf/design.toml] [--tables build/lut] [--samples 30] [--seed 1] [--jobs N]

The testbenches are the decks that sign-off runs (op, ac, ac_source, rout, noise, noise_bias, span, psrr and powerup), the loop-gain testbench fvf_stb on the probe variant of the netlist, and an operating point that prints V_DS − V_Dsat and V_DS of every transistor instance. They run at every corner of the specification at both ends of its temperature range and at 27 °C (0, 27 and 85 °C for specs/vga_buffer.toml) and at its supply. op, ac and span run again on mismatch samples at the typical corner with the kit's mismatch libraries for the MOS devices, rppd and cap_cmim. The samples use seeds SEED to SEED + SAMPLES − 1 (``.options seed``), 1 to 30 by default, so a draw at another seed needs no change of code. ``make mc`` runs 300 samples. At least two samples are needed for a sigma. Each run has its own folder under build/fvf/check with the kit's .spiceinit beside the deck and one ngspice thread, and the runs share a process pool with one worker for each core unless ``--jobs`` sets the count. The runs done of the runs total are printed on stderr while the pool works.

The predictions are made again from the design point with the sizing's model (gimfo/fvf/model.py), and the area with the layout's floorplan over the modelled PCells (gimfo/fvf/layout.py, gimfo/layout/predict.py), so a design point written by hand is held to the same model as a sized one. The specification, the design point and the device tables are read before any run starts. A row whose figure no buffer testbench prints stops the check, and so does a netlist in build/fvf that was rendered from another design point than the one given with ``--design``.

The testbenches and the saturation deck run at the bias current of the testbenches' ``.param ibias_ref`` line, which every benches/fvf_*.sp must hold with one value. The predictions are made at the design point's ibias_ua, so a design point at another current would show the difference as misses of the prediction. Such a point is refused instead, with one line that names the file, the key ibias_ua and both currents, and exit status 2, before any run, and so are testbenches that do not agree on the current (doc/fvf.rst, section Design point).

The check writes build/fvf/check.json and build/fvf/check.md and prints two tables. The first holds each row's prediction at its worst corner point, the simulated worst value and where it occurs, the margin to the limit and the prediction error. The second gives v(vcm) and the saturation margin of every transistor at each corner point (section Operating point at each corner point). The misses of the 15 % rule follow, then the negative saturation margins and the mean, sigma and worst sample of the gain, the span and the level shift under mismatch.

Comparison
----------

The error of a row is the largest relative error of its prediction over the corner points, taken against the simulated figure at the same point. A figure in dB is compared as the linear quantity behind it, the peaking as \|H\|max/\|H(1 MHz)\| and the PSRR as the supply gain, because a relative error of a figure near 0 dB has no meaning. Each row takes its own worst, the least simulated and the least predicted value for a min row and the greatest for a max row, so two rows on one figure with opposite limits, such as a floor and a ceiling of v(vcm) on op.vcm, are each held at their own end. The mismatch rows compare one prediction with the worst of the samples, and the level-shift sigma with the sigma of the samples. The area row is compared like the others: the box that the layout's floorplan predicts for the design point (doc/sizing.rst, section Drawn area) against the bounding box of the top cell of build/fvf/gimfo_fvf.gds. Where no layout is drawn yet, or build/fvf/devices.json shows that the layout was drawn from another design point, the row keeps no simulated figure and is a miss that says so and names ``gimfo layout fvf``; a layout file that can't be read stops the check before any run. What is missed is the 15 % rule, not the limit, and the printed table says so beside the row. Every miss stands in signoff/pending as a row gimfo:prediction:fvf:NAME with both figures, where NAME is the row, or the figure for a miss of the corner-point table, and tests/test_check.py holds those rows equal to the misses of check.json in both directions.

Operating point at each corner point
------------------------------------

The sizing predicts v(vcm) and the margin V_DS − V_Dsat of each transistor at every corner point, and the check prints both beside the simulated figures, one table for each corner point. v(vcm) is the op testbench's figure vcm. The margin is the saturation deck's, taken at the device's worst instance, the one of least margin, where a device has several units. The table covers every MOS device of the design point except the capacitor CF, so a device that the prediction does not name stands in it with no prediction.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - predicted
     - v(vcm) or the margin from the sizing's model, in mV
   * - simulated
     - the same figure from ngspice, in mV
   * - \|V_DS\|
     - the simulated \|V_DS\| of the worst instance, in mV
   * - error
     - the prediction's error, in percent

The error of v(vcm) is taken relative to the simulated v(vcm). The error of a margin is taken relative to the simulated \|V_DS\| of the same instance, because a margin near zero makes a relative error of the margin itself meaningless. A figure that misses the rule at any corner point, or has no prediction there, is a miss. It is listed once among the misses by its figure name, op.vcm or saturation.DEVICE, with the count of corner points and the largest error. A simulated figure that is missing or not a finite number stops the check, as does a saturation deck that prints no margin or no V_DS for an instance.

Start from zero
---------------

Every testbench of the buffer and of the VGA, the check's saturation deck, the datasheet's sweeps and the replica study solve their operating point with ``.option noopiter``. ngspice then skips its first Newton run from all nodes at zero and starts with gmin stepping, in which a conductance from every node to ground holds the nodes near zero and is released step by step, so the solution is followed from the zero state. The circuit is not changed and no node is set.

The option is there because of the sf corner at 0 °C. From zero, the first Newton run of every buffer testbench landed there on a root of the device models far outside their range: the bias-filter node ibf at −9.65·10¹⁵ V, ibias at −6.77 V, M4 and every sink off, v(vcm) and x at 0 V and 2037 µA through M2. That root is no state of the circuit, because it remains when every source is taken to zero. ngspice tries gmin or source stepping only when the first run fails, and here that run converges, so neither ``gminsteps`` nor ``srcsteps`` alone, more iterations or a tighter reltol leaves the root. At that point the testbenches printed a gain of 0.828, an output resistance of 70.8 Ω and a PSRR of 9.9 dB, the loop-gain testbench found no unity-gain crossing, so ``gimfo check fvf --crossings`` stopped there, and the THD testbench ran for 15 minutes before it was stopped. The same decks with the option reach the working point (ibias 0.5143 V, x 0.4281 V, v(vcm) 0.4220 V, 536.0 µA), which the power-up testbench below reaches too.

What the option changes was measured once outside CI by running the twelve testbenches of the buffer (op, ac, ac_source, rout, noise, noise_bias, span, psrr, stb and thd) on the sized schematic with and without it, at the 15 corner points of the check and the 12 points of ``gimfo check fvf --crossings``. Apart from sf 0 °C every figure agrees within 2·10⁻⁵ of its value, except the peaking of 0.0008 dB at typical, which moves by 3·10⁻⁶ dB. ``gimfo check fvf`` on the default design gives the same check.json figures with and without the option, except the level-shift sigma of the 30 samples, 1.4783 mV against 1.4785 mV. The five VGA decks give the same figures with and without it at the same 27 points (doc/vga.rst, section Testbenches).

tests/test_start.py runs benches/fvf_op.sp from zero at all 27 points and fails where ibias, ibf, x or v(vcm) lies outside 0 V to vdd or is not printed. A second test runs the same deck without the option at sf 0 °C and expects ibf off the rails, so the hazard stays visible if the models change.

Power-up
~~~~~~~~

benches/fvf_powerup.sp solves the operating point, then runs two transients of 20 µs from zero (``uic``) in which vdd and the 20 µA bias current rise together from zero, over 10 µs and over 100 ns. It prints the larger distance over the two ramps of ibias (bias_mv), x (x_mv) and v(vcm) (vcm_mv) at 20 µs from the operating point. The rows powerup_bias, powerup_x and powerup_vcm of signoff/fvf.toml hold each within 1 mV at every locked corner at 0 °C and 85 °C on the extracted netlist, so an operating point on another root than the one the cell powers up to fails sign-off. Without the option the testbench gives 7283 mV for ibias at sf 0 °C. The fault bias_never_rises (tests/faults/bias_never_rises.patch) holds the bias current at zero in both transients and must fail powerup_bias, and tests/test_start.py applies the same patch to a copy and finds 481 mV at typical. On the schematic the three figures stay below 1·10⁻⁴ mV at all 27 points.

Guard-ring gap
~~~~~~~~~~~~~~

The root was also reported on a benign change of the layout: with the guard ring's gap RING_GAP at 0.32 µm instead of 0.4 µm, mismatch sample 15 of the op testbench on the extracted netlist was said to settle at v(vcm) −0.176 V and 2866 µA and to fail gain_mismatch at 0.814 V/V. The case was run again here at 8a2ee4a, before the option, with RING_GAP at 0.32 µm (``make``, then ``signoff run signoff/fvf.toml --only spec`` at the default seeds and with ``--seed 20261226``, and ``signoff sim signoff/fvf.toml op --samples 300``). It did not reproduce on this machine. Sample 15 reached 526.3 µA and v(vcm) 0.392 V in ten repeated runs of its deck, every one of the 300 samples stayed between 0.366 V and 0.408 V, and both spec runs passed every row. With the option and RING_GAP at 0.32 µm, the same two spec runs on this tree passed all 21 rows, the power-up rows included, and with ``--seed 20261226`` gain_mismatch reached 0.930 V/V at the least. The case therefore stands as reported, and the option and the power-up rows cover its mechanism, the root of B1, rather than a failure seen here.

Window under mismatch
~~~~~~~~~~~~~~~~~~~~~

v(vcm) is least at ss with fast passives at 0 °C and greatest at ff with slow passives at 85 °C. signoff/fvf.toml holds both ends of its window over 30 mismatch samples at those two points on the extracted netlist, as the rows vcm_floor_mismatch (at least 0.28 V) and vcm_ceiling_mismatch (at most 0.54 V). ``gimfo check fvf --crossings`` draws its samples at the same two points, and with 300 samples at seeds 4242 to 4541 (``gimfo check fvf --crossings --samples 300 --seed 4242``) it gave the table below on the schematic.

.. list-table::
   :header-rows: 1

   * - Point
     - Mean
     - Sigma
     - Least
     - Greatest
   * - ss with fast passives, 0 °C
     - 0.3177 V
     - 7.2 mV
     - 0.2962 V (seed 4349)
     - 0.3361 V (seed 4330)
   * - ff with slow passives, 85 °C
     - 0.4801 V
     - 7.2 mV
     - 0.4543 V (seed 4536)
     - 0.4967 V (seed 4330)

The floor keeps 16 mV and the ceiling 43 mV at 300 samples.

Loop gain
---------

benches/fvf_stb.sp opens the local loop at the gate of M2 with Middlebrook's double injection. The probe variant of the netlist brings x and the gate of M2 (xg) out as ports, and the testbench puts a series voltage source from x to xg and a shunt current source into x between them. One AC run injects the voltage and gives T_v = −v(x)/v(xg), a second injects the current and gives T_i from the currents into the two sides, and T = (T_v·T_i − 1)/(T_v + T_i + 2) is the loop gain with the loading of both sides. The testbench prints the phase margin pm_deg and the unity-gain frequency ugf_mhz. On a two-pole test loop with loading on both sides of the break (tests/cases/cells/stb_two_pole.sp) it reproduces the phase margin of the known loop gain within 0.5 ° and its unity-gain frequency within 1 %. The goal is 60 ° at every corner point, and a miss stands in signoff/pending as gimfo:check:fvf:phase_margin. A test holds the probe's phase margin at the corner point of the largest closed-loop peaking against the damping that the peaking implies for a second-order loop, within 12 °, which fails a probe that opens the wrong loop or reads the wrong sense.

Saturation
----------

The margin is V_DS − V_Dsat of each transistor instance at each corner point, and each device is listed at its worst instance. A negative margin means the device has left saturation there. Every negative margin stands in signoff/pending as the row gimfo:check:fvf:saturation, with the device, the corner point and the figure, and the printed list says so in its first line.

Level-shift sigma
-----------------

The level shift is V_SG of M1 at the mirror's current. By Pelgrom's rule with the kit's delvto_mm (2.2 mV·µm for the PMOS, 3.9 mV·µm for the NMOS) its sigma is the root sum of M1's threshold mismatch and the mirror's current mismatch, g_m/I_D of the mirror times the root sum of the threshold mismatch of M3 and M4, over g_m/I_D of M1. tests/test_check.py computes it so, with g_m/I_D read from the tables at the simulated operating point, and holds the simulated sigma within 35 % of it.

SKY130 follower
---------------

``gimfo check sky130-follower`` runs benches/sky130_follower.sp, the source follower of the lesson "The source follower" (an nfet_01v8 of W = 4 µm and L = 0.5 µm into a 20 µA sink, body at ground, 1.2 V in, 1.8 V supply), on sky130A's combined model library, and prints its gain and output level beside the lesson's 0.8414 and 0.3776 V. It gates nothing. On this machine it printed a gain of 0.8414 and 0.3776 V.

Results
-------

The table is the output of ``gimfo check fvf`` on the design point of doc/sizing.rst, section The design.

.. list-table::
   :header-rows: 1

   * - Row
     - Predicted
     - Simulated
     - Where
     - Error
   * - gain
     - 0.928
     - 0.928
     - fast_slow_passives, 85 °C
     - +0.1 %
   * - rout
     - 33.5 Ω
     - 32.8 Ω
     - slow, 85 °C
     - +2.7 %
   * - bandwidth
     - 241 MHz
     - 253 MHz
     - slow, 85 °C
     - −5.6 %
   * - peaking
     - 0.06 dB
     - 0.08 dB
     - slow_fast_passives, 0 °C
     - −0.3 %
   * - noise
     - 5.86 nV/√Hz
     - 5.87 nV/√Hz
     - fast, 85 °C
     - +0.6 %
   * - supply current
     - 532 µA
     - 539 µA
     - fast, 0 °C
     - −1.7 %
   * - span
     - 283 mV
     - 308 mV
     - fast, 85 °C
     - −8.3 %
   * - vcm_floor
     - 0.306 V
     - 0.318 V
     - slow_fast_passives, 0 °C
     - −3.8 %
   * - vcm_ceiling
     - 0.464 V
     - 0.480 V
     - fast_slow_passives, 85 °C
     - −3.8 %
   * - gain under mismatch
     - 0.933
     - 0.927
     - sample 25
     - +0.6 %
   * - span under mismatch
     - 356 mV
     - 366 mV
     - sample 11
     - −2.8 %
   * - level-shift sigma
     - 1.56 mV
     - 1.48 mV
     - 30 samples
     - +5.8 %
   * - PSRR
     - 21.9 dB
     - 21.8 dB
     - fast_slow_passives, 85 °C
     - −1.7 %
   * - area
     - 1737 µm²
     - 1737 µm²
     - bounding box of the drawn layout
     - 0.0 %
   * - phase margin
     - 66.2 °
     - 65.4 °
     - slow_fast_passives, 0 °C
     - +1.3 %

The error column is each row's largest error over the corner points, which need not lie where the worst value does, and the two rows on v(vcm) share the largest error of that figure. The area row's simulated figure is the drawn one: ``make`` (which runs ``gimfo layout fvf`` and then ``gimfo check fvf``) drew a box of 41.81 µm × 41.54 µm, 1736.79 µm², and the prediction is the same to the database unit. Every transistor keeps at least 30 mV of V_DS over V_Dsat at every corner point (M2 least, 30 mV at the slow corner at 0 °C), and no margin or v(vcm) misses the 15 % rule at any corner point. Over 30 mismatch samples the gain has a mean of 0.932 (sigma 0.0017), the span 391 mV (sigma 14 mV) and the level shift 428 mV (sigma 1.48 mV).

A draw at another seed, ``gimfo check fvf --samples 300 --seed 20261225`` on the same design point (seeds 20261225 to 20261524), met every mismatch row. The worst gain was 0.9243 (sample 20261329), the worst span 353.2 mV (sample 20261445) and the level-shift sigma 1.49 mV.
