gimfo_fvf
=========

gimfo_fvf is a flipped voltage follower on the IHP SG13G2 1.2 V core devices. It follows a baseband VGA output one source-gate voltage higher and drives 2 kΩ ∥ 1 pF to ground. The input device M1 is a PMOS whose n-well is tied to its source, so its gain has no body-effect loss. The sink M3 holds the current of M1 constant, and the shunt device M2 closes a local loop through node x that supplies the load current and lowers the output resistance by the loop gain g_m1·(r_o1 ∥ r_o3)·g_m2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd
     - supply
     - 1.2 V
   * - vss
     - supply
     - ground and substrate
   * - in
     - input
     - signal from the VGA, quiescent level equal to v(vcm)
   * - out
     - output
     - drives the load
   * - ibias
     - input
     - 20 µA sunk into M4 from the chip's bias generator
   * - vcm
     - output
     - preferred input level, the reference of the VGA's common-mode feedback

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Drain
     - Gate
     - Source
     - Bulk
     - Size
   * - M1
     - sg13_lv_pmos
     - x
     - in
     - out
     - out
     - fingers, width and length from the search, one finger for each mirror unit
   * - M2
     - sg13_lv_pmos
     - out
     - x
     - vdd
     - vdd
     - M1's and the load's current at the chosen output level, in fingers near 1 µm
   * - M3
     - sg13_lv_nmos
     - x
     - ibf
     - vss
     - vss
     - one unit of 10 µA for each finger of M1
   * - M4
     - sg13_lv_nmos
     - ibias
     - ibias
     - vss
     - vss
     - 2 units, for the 20 µA reference
   * - RF
     - rppd
     - ibias
     - ibf
     -
     - vss
     - 0.5 µm wide, 12 µm long with 3 bends
   * - CF
     - sg13_lv_nmos
     - vss
     - ibf
     - vss
     - vss
     - 2 units of 10 µm, L 10 µm, as a capacitor
   * - M1R
     - sg13_lv_pmos
     - vcm
     - vcm
     - sr
     - sr
     - one finger of M1
   * - M2R
     - sg13_lv_pmos
     - sr
     - xr
     - vdd
     - vdd
     - one finger at M2's current density, 20 µA
   * - M3R, M5R
     - sg13_lv_nmos
     - xr, vcm
     - ibf
     - vss
     - vss
     - one mirror unit each
   * - M6R
     - sg13_lv_pmos
     - xr
     - xr
     - sr
     - sr
     - diode that holds the V_SD1 target at 10 µA at the typical corner, in M1R's n-well, fingers no wider than M1R
   * - CC
     - cap_cmim
     - x (top plate)
     -
     - out (bottom plate)
     -
     - the smallest square that keeps the peaking rows and a 60 ° phase margin

The table gives the roles. The sizes are chosen by ``gimfo size fvf`` and written to build/fvf/design.toml, and those of the default specification are listed in doc/sizing.rst, section The design. Each mirror unit carries 10 µA, and M1 has one finger for each unit of M3.

Design point
------------

A design point is a TOML file that ``gimfo render`` and ``gimfo layout`` read. Each device is a table ``[device.NAME]`` with its model and sizes. A MOS device is drawn as ``units`` repeated instances of one PCell of ``fingers`` gates, each finger ``w_um`` wide. Every key below is required, none has a default, and every bound is checked when the file is read. A missing key or a value outside its bound stops the command with one line that names the file, the key and the reason, and exit status 2. A design point whose cell is another block's is named as such before its other keys are read. A bound named by a kit parameter is read from the kit's technology file under PDK_ROOT. The other ceilings are the project's own, far above any real size, so that a size typed in nanometres is caught.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Bounds
   * - cell
     - the cell's name
     - gimfo_fvf
   * - origin
     - how the point was made, printed in the netlist header
     - simulation or sizing
   * - ibias_ua
     - reference current into ibias
     - 1 µA to 200 µA
   * - model
     - kit device
     - sg13_lv_nmos or sg13_lv_pmos for M1 to M6R and CF, rppd for RF, cap_cmim for CC
   * - w_um (MOS)
     - width of one finger
     - 0.3 µm to nmos_maxW (10 µm), on a 10 nm grid, because the PCells draw fingers without contacts below 0.3 µm off that grid
   * - l_um (MOS)
     - gate length
     - nmos_minL (0.13 µm) to nmos_maxL (10 µm), on the kit's 5 nm grid
   * - fingers
     - gates of one instance
     - 1 to nmos_maxNG (100)
   * - units
     - repeated instances
     - 1 to 32
   * - w_um (rppd)
     - resistor width
     - rppd_minW (0.5 µm) to 10 µm, on the 5 nm grid
   * - l_um (rppd)
     - resistor length
     - rppd_minL (0.5 µm) to 500 µm, on the 5 nm grid
   * - bends
     - bends of the resistor
     - 0 to rppd_maxB (100)
   * - w_um, l_um (cap_cmim)
     - plate width and length
     - cmim_minLW (1.14 µm) or more, on the 5 nm grid, with an area of at most Mim_g (5625 µm²)

The bias current has one place, the line ``.param ibias_ref = 20u`` of every testbench benches/fvf_*.sp, because sign-off simulates the decks as they are committed. ``gimfo size fvf`` reads it before its search, sizes at it and writes it as ibias_ua, and the check's saturation deck and the datasheet's sweeps and port table take it from the same lines (gimfo/fvf/benches.py). Every command that reads a design point (render, layout, check, check --crossings and views) refuses one whose ibias_ua is not that current, to a relative 10⁻⁹, with one line that names the file, the key ibias_ua and both currents, and exit status 2, before any simulation. A testbench without the line, with a value that is not a number with an optional SPICE scale factor, with the line twice, with no use of ibias_ref, with a current outside the bound of ibias_ua, or with another current than the other testbenches stops every command that reads the benches (these and size and datasheet) in the same way, naming the testbench and the key ibias_ref. To run the block at another current, change the line in every testbench and size again. The VGA's decks (benches/vga_*.sp) feed their buffers from 20 µA sources of their own, which are not read.

The netlist carries every size exactly as the PCell draws it, so a finger of 8.01 µm in 16 fingers is written as w=128.16u.

Input level
-----------

M2 holds node x at vdd − V_SG2, so M1 stays saturated only while v(out) − v(x) exceeds its saturation voltage. Both source-gate voltages fall from the slow, cold corner to the fast, hot one, by about 300 mV in sum in the replica of the sized design, and a fixed input level would push M1 into triode at the fast corner. The block therefore exports the input level at which M1 keeps its V_SD target across it.

The replica carries one finger of M1 (M1R) and a copy of M2 (M2R) at close to their main-path current densities. M2R, with its gate at xr, is drawn so that its 20 µA match M2's current density, which includes the load current at the nominal output level, and xr then stands for x. The diode M6R carries the 10 µA of M3R from sr down to xr, so sr lies one V_SG6R above xr and stands for the output. M1R hangs from sr as a diode into M5R. Around the loop

    v(vcm) = vdd − V_SG2R − V_SG1R + V_SG6R

and the VGA's common-mode feedback holds its outputs at vcm, so M1 sees about V_SG6R across it. V_SG6R is a PMOS source-gate voltage in weak to moderate inversion, so it falls from the slow, cold corner to the fast, hot one with the other two and takes back part of their drift. The spread of v(vcm) over the corners is the drift of V_SG1R + V_SG2R less that of V_SG6R, and the rppd corner no longer enters. The earlier replica held I·R_T across M1 with an rppd resistor instead, whose drop rises where the transistors are fast because rppd is slow there, and its v(vcm) spread from 0.173 V to 0.538 V.

The interface to the VGA is a window for v(vcm), at least 0.28 V and at most 0.54 V at every corner point. The floor keeps the VGA's output sinks in saturation at its range, and the ceiling keeps its input pair in saturation at the fast, hot corner. Both are rows of the project's own (vcm_floor and vcm_ceiling in signoff/fvf.toml) and rows of the specification file with design margins of 0.30 V and 0.50 V, which the sizing holds at every corner point.

The table gives the replica of the sized design at every corner point, first by hand from the device tables (V_SG of M1R and M6R on their diode lines at 10 µA, V_SG of M2R at 20 µA with its V_SD one V_SG6R below its V_SG) and then by ngspice on the schematic (``python studies/replica.py``). The slow and fast corners equal their passive crossings here, because no resistor sets the level. The tables put V_SG2R 10 mV to 20 mV high, as the 0.82 µm finger of M2R is narrower than the devices of the tables, and the sizing's own solution of the replica lands within 20 mV of ngspice (``gimfo check fvf``).

All figures are in V.

.. list-table::
   :header-rows: 1

   * - Corner point
     - tables: V_SG1R
     - V_SG2R
     - V_SG6R
     - v(vcm)
     - ngspice: V_SG1R
     - V_SG2R
     - V_SG6R
     - v(vcm)
     - V_SD1 of M1
   * - typ 0 °C
     - 0.448
     - 0.799
     - 0.414
     - 0.367
     - 0.446
     - 0.785
     - 0.417
     - 0.386
     - 0.433
   * - typ 85 °C
     - 0.383
     - 0.793
     - 0.364
     - 0.388
     - 0.382
     - 0.778
     - 0.368
     - 0.407
     - 0.374
   * - slow 0 °C
     - 0.518
     - 0.851
     - 0.461
     - 0.292
     - 0.514
     - 0.831
     - 0.462
     - 0.318
     - 0.485
   * - slow 85 °C
     - 0.457
     - 0.849
     - 0.412
     - 0.307
     - 0.454
     - 0.828
     - 0.414
     - 0.332
     - 0.427
   * - fast 0 °C
     - 0.383
     - 0.742
     - 0.364
     - 0.439
     - 0.384
     - 0.733
     - 0.370
     - 0.453
     - 0.381
   * - fast 85 °C
     - 0.315
     - 0.732
     - 0.313
     - 0.466
     - 0.318
     - 0.722
     - 0.321
     - 0.480
     - 0.322
   * - slow_fast_passives 0 °C
     - 0.518
     - 0.851
     - 0.461
     - 0.292
     - 0.514
     - 0.831
     - 0.462
     - 0.318
     - 0.485
   * - slow_fast_passives 85 °C
     - 0.457
     - 0.849
     - 0.412
     - 0.307
     - 0.454
     - 0.828
     - 0.414
     - 0.332
     - 0.427
   * - fast_slow_passives 0 °C
     - 0.383
     - 0.742
     - 0.364
     - 0.439
     - 0.384
     - 0.733
     - 0.370
     - 0.453
     - 0.381
   * - fast_slow_passives 85 °C
     - 0.315
     - 0.732
     - 0.313
     - 0.466
     - 0.318
     - 0.722
     - 0.321
     - 0.480
     - 0.322

From ss with fast passives at 0 °C to ff with slow passives at 85 °C, V_SG1R + V_SG2R fall by 305 mV in ngspice, V_SG6R falls by 141 mV, and v(vcm) rises by 162 mV, from 0.318 V to 0.480 V. The V_SD target of M1 falls with V_SG6R, from 0.485 V to 0.322 V, which leaves M2 more of the supply where it carries the most current and keeps M1's saturation voltage covered where it is largest.

Bias filter
-----------

Noise on the mirror gate reaches the input through the transconductance of M3, and with the 4:1 mirror the diode M4 alone was the largest source of noise. RF and CF form a low-pass of a few MHz between M4 and the gates of M3, M3R and M5R. On the hand-chosen design point that the sizing step later replaced, the noise at 10 MHz fell from 7.8 nV/√Hz to 6.5 nV/√Hz at the worst corner with an ideal bias source, and from 9.5 nV/√Hz to 6.7 nV/√Hz with ibias fed from one PMOS mirror device of a bias generator (noise and noise_bias testbenches on the schematic with and without RF and CF). The second testbench is the project's own sign-off row noise_real_bias, which the sized design meets at 5.94 nV/√Hz on the schematic.

Compensation
------------

Without CC the local loop has two poles near each other, one at x (r_o1 ∥ r_o3 with the gate of M2) and one at the output (the 1 pF load). On the hand-chosen design point the closed-loop gain peaked by 8.7 dB to 10.0 dB over the locked corners with CC taken out. CC from x to out splits them.

The buffer's input is a follower's, with a negative real part at high frequency, so the source resistance in front of it takes phase margin away. The sizing chooses CC for the VGA's output resistance at 1 kΩ, as the smallest square that keeps the peaking from that source within the design margin of the peaking row. On the hand-chosen design point the peaking from a 2 kΩ source was 1.21 dB, so the VGA must present 1 kΩ or less at the buffer's input. On the schematic of the sized design the peaking from 1 kΩ is 0.26 dB at most, and from the ideal source of the ac testbench 0.06 dB, with a bandwidth of at least 199 MHz.

Layout
------

``gimfo layout fvf`` places one instance of each distinct device from the kit's SG13_dev PCells with KLayout and assembles the cell with gdstk. A device of several units is drawn as repeated instances. The mirror units M3 and M4 and the replica sinks M3R and M5R share one NMOS row with a dummy at each end, M3 and M4 interdigitated about a common centroid. CF lies below the row. The PMOS devices stand above the row in three n-wells, each tied by n-taps on Metal1.

.. list-table::
   :header-rows: 1

   * - N-well
     - Devices
     - Tied to
   * - vdd well
     - M2R, M2
     - vdd
   * - M1 well
     - M1
     - out
   * - replica well
     - M1R, M6R
     - sr

Each replica device sits directly above the mirror unit that feeds it, M2R above M3R and M1R above M5R. M6R stands beside M1R on the side away from M1, so that M1R stays next to the device it copies. The gate bus of M6R is contacted under its drains, which ties its gate and drains to xr, and xr runs on Metal3 from the gate strip of M2R to M6R. The sources of M1R and M6R and the n-taps of their well join on one Metal1 bar at sr, which Metal2 carries over to the drain of M2R. Node x stays on Metal1 and Metal2 between the drains of M1 and M3 and the gate of M2.

RF lies above the vdd well, under the capacitor, and reaches ibf and ibias on Metal4. Where RF does not fit left of the M1 well, it is placed above all three wells and the sr line instead. CC lies over the devices, with its bottom plate stacked down to out. A p-tap ring at vss surrounds the cell, and every port is labelled on metal in the top cell.

The cell's width grows with the finger count and length of M6R. For the sized design (doc/sizing.rst, section The design, with M6R of five 7.59 µm fingers at L 1 µm) the cell measures 41.8 µm × 41.5 µm, its height set by CC.

Testbenches
-----------

Every testbench instantiates gimfo_fvf as xdut, takes its supply from the parameter vdd, loads out with 2 kΩ ∥ 1 pF to ground and sinks the bias current of its ``.param ibias_ref`` line, 20 µA, into ibias from an ideal source on vdd (section Design point). The input is driven by an ideal source that follows v(vcm) through a 160 Hz low-pass, plus the signal. The low-pass holds the input quiet, so that the rows see the buffer alone: the replica's noise and the supply ripple on v(vcm) stay off the input. A channel does not hold it so. The VGA's common-mode loop follows v(vcm) past 10 MHz, so it passes v(vcm)'s noise and supply ripple at 10 MHz to both buffers' inputs, and each buffer output carries them as common mode, on top of what the noise and PSRR rows give. They cancel only in the differential signal between the two buffer outputs, so a load that takes one buffer output alone sees them. The ideal elements belong to the testbenches only. benches/fvf_noise_bias.sp replaces the ideal bias source by a PMOS mirror, whose two kit devices sign-off notes as lying in no layout.

Every testbench starts its operating point from zero with ``.option noopiter``, so ngspice goes straight to gmin stepping instead of a first bare Newton run, and the circuit is the same. At sf 0 °C that first run lands on a root of the device models far outside their range, and benches/fvf_powerup.sp shows that the cell reaches the working point by itself when its supply and bias current rise from zero (doc/check.rst, section Start from zero).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures
     - Method
   * - benches/fvf_op.sp
     - idd_ua, vout, vcm, level_shift_mv, vsd1_mv, bias_v, bias_filter_v, x_v
     - operating point. idd_ua is the current from vdd, bias reference included, and bias_v, bias_filter_v and x_v are the levels of ibias, ibf and x
   * - benches/fvf_ac.sp
     - gain, bw_mhz, peaking_db
     - magnitude of v(out)/v(in) at 1 MHz, first frequency 3 dB below it, and the greatest gain over the 1 MHz value up to 100 GHz
   * - benches/fvf_ac_source.sp
     - gain, bw_mhz, peaking_db
     - as fvf_ac, with the parameter rsource between the source and in (1 kΩ, and 1.9 kΩ for the row peaking_vga), and the gain taken from the source
   * - benches/fvf_rout.sp
     - rout_1meg
     - 1 A AC into out with the input held, the 2 kΩ load's conductance taken from the admittance at 1 MHz
   * - benches/fvf_noise.sp
     - vn_10meg
     - input-referred density at 10 MHz from .noise, in nV/√Hz
   * - benches/fvf_span.sp
     - span_mv, span_below_mv, span_above_mv, span_low, span_high
     - DC sweep of in over ±0.5 V about v(vcm) in 1 mV steps. The edges are those of the contiguous range around the quiescent point (in at v(vcm)) where dv(out)/dv(in) is at least 90 % of its greatest value in the sweep, and span_mv is twice the distance from the quiescent output to the nearer edge. span_below_mv and span_above_mv apply the same rule to the same sweep with the quiescent input 30 mV below and above v(vcm)
   * - benches/fvf_psrr.sp
     - psrr_10meg_db
     - −20·log10 of v(out)/v(vdd) at 10 MHz, input held
   * - benches/fvf_stb.sp
     - pm_deg, ugf_mhz
     - loop gain of the local loop by Middlebrook's double injection at the gate of M2, on the probe variant of the netlist, schematic only (doc/check.rst)
   * - benches/fvf_noise_bias.sp
     - vn_10meg
     - as fvf_noise, with ibias fed from one PMOS output device (2 µm, L 1 µm) of a mirror whose gate is held by a large capacitor, so that only that device adds noise
   * - benches/fvf_powerup.sp
     - bias_mv, x_mv, vcm_mv
     - the operating point, then two transients from zero (``uic``) in which vdd and the bias current ramp from zero over 10 µs and over 100 ns, with the input following v(vcm) directly. Each figure is the larger distance of ibias, x or v(vcm) at 20 µs from the operating point over the two ramps

Span is measured about the quiescent point, not about the point of greatest slope, because a buffer biased near one edge of its range clips a symmetrical signal long before the width of its range is used. The measurement methods of every testbench are held to hand calculations by tests/test_benches.py, which runs each testbench on ideal cells of known span, gain, bandwidth, peaking, output resistance, noise and supply gain.

Figures
-------

The limits of every row are those of the specification, locked in signoff/fvf.limits.toml. The table gives the worst figure of each row of the sized design over the five locked corners at 0 °C and 85 °C, or over 30 mismatch samples at the typical corner, on the schematic and after extraction. The schematic figures were printed by ``gimfo check fvf`` (doc/check.rst), except peaking_vga's, which ``signoff sim signoff/fvf.toml ac_source --schematic --at rsource=1.8k`` printed. The extracted figures come from ``signoff run signoff/fvf.toml`` after ``make build``, which ended in SIGNOFF PASS with the seven faults included. The mismatch rows of the window take 30 samples on the extracted netlist and, on the schematic, the 30 samples of ``gimfo check fvf --crossings`` at the same points (section Corners and crossings). The predictions of the sizing step for the same rows are in doc/sizing.rst and doc/check.rst.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Where
     - Extracted
     - Where
   * - gain
     - 0.928
     - fast_slow_passives, 85 °C
     - 0.928
     - fast_slow_passives, 85 °C
   * - rout
     - 32.8 Ω
     - slow, 85 °C
     - 33.1 Ω
     - slow, 85 °C
   * - bandwidth
     - 253 MHz
     - slow, 85 °C
     - 241 MHz
     - slow, 85 °C
   * - peaking
     - 0.08 dB
     - slow_fast_passives, 0 °C
     - 0.02 dB
     - slow_fast_passives, 0 °C
   * - noise
     - 5.87 nV/√Hz
     - fast, 85 °C
     - 5.87 nV/√Hz
     - fast, 85 °C
   * - supply current
     - 539 µA
     - fast, 0 °C
     - 539 µA
     - fast, 0 °C
   * - span
     - 308 mV
     - fast, 85 °C
     - 308 mV
     - fast, 85 °C
   * - gain under mismatch
     - 0.927
     - sample 25
     - 0.930
     - sample 1
   * - span under mismatch
     - 366 mV
     - sample 11
     - 348 mV
     - sample 1
   * - noise_real_bias (own row)
     - 5.95 nV/√Hz
     - fast, 85 °C
     - 5.94 nV/√Hz
     - fast, 85 °C
   * - peaking_source (own row)
     - 0.32 dB
     - slow_fast_passives, 0 °C
     - 0.13 dB
     - slow_fast_passives, 0 °C
   * - peaking_vga (own row, from 1.9 kΩ)
     - 0.57 dB
     - slow_fast_passives, 0 °C
     - 0.27 dB
     - slow_fast_passives, 0 °C
   * - span_below (own row)
     - 253 mV
     - fast, 85 °C
     - 253 mV
     - fast, 85 °C
   * - span_above (own row)
     - 303 mV
     - slow, 0 °C
     - 296 mV
     - slow, 0 °C
   * - vcm_floor (own row)
     - 0.318 V
     - slow_fast_passives, 0 °C
     - 0.317 V
     - slow_fast_passives, 0 °C
   * - vcm_ceiling (own row)
     - 0.480 V
     - fast_slow_passives, 85 °C
     - 0.480 V
     - fast_slow_passives, 85 °C
   * - powerup_bias (own row)
     - 4.9·10⁻⁵ mV
     - slow, 0 °C
     - 4.4·10⁻⁵ mV
     - slow_fast_passives, 0 °C
   * - powerup_x (own row)
     - 5.0·10⁻⁵ mV
     - typ, 85 °C
     - 4.6·10⁻⁵ mV
     - fast, 0 °C
   * - powerup_vcm (own row)
     - 4.6·10⁻⁵ mV
     - typ, 85 °C
     - 4.8·10⁻⁵ mV
     - fast, 85 °C
   * - vcm_floor_mismatch (own row)
     - 0.299 V
     - slow_fast_passives, 0 °C, seed 8
     - 0.306 V
     - slow_fast_passives, 0 °C, sample 21
   * - vcm_ceiling_mismatch (own row)
     - 0.494 V
     - fast_slow_passives, 85 °C, seed 11
     - 0.495 V
     - fast_slow_passives, 85 °C, sample 4
   * - level-shift sigma (stretch)
     - 1.48 mV
     - 30 samples
     - 1.68 mV
     - 30 samples
   * - PSRR (stretch)
     - 21.8 dB
     - fast_slow_passives, 85 °C
     - 21.7 dB
     - fast_slow_passives, 85 °C
   * - area (stretch)
     - 1737 µm² predicted
     - floorplan of the design point
     - 1737 µm²
     - bounding box

The gain and the supply current are the rows with the least margin. The sizing minimises the noise and so spends the margins of the other rows down to their design margins. Extraction lowers the bandwidth by about 5 % and the peaking from the 1 kΩ source by 0.2 dB, and moves the other corner rows by 3 % or less. On the schematic every transistor keeps at least 30 mV of V_DS over V_Dsat at every corner point, M2 least (30 mV at the slow corner, 0 °C).

The noise rows and the PSRR row give the buffer alone, with its input held quiet. What a channel adds to each buffer output on top of them is in section Testbenches.

Corners and crossings
---------------------

Every row is run at the five locked corners (tt, ss with slow passives, ff with fast passives, and the two crossings of the passives against the transistors) at 0 °C and at 85 °C. The set therefore holds the slow, cold and the fast, hot points that the specification's temperature range allows, and both crossings. Because no resistor sets the replica's level any more, the slow and fast corners and their passive crossings give the same operating point, and the operating-point testbench on the schematic shows M1 holding 0.32 V to 0.49 V, with v(vcm) between 0.318 V and 0.480 V.

The crossings were also run once outside CI on the sized design point. ``gimfo check fvf --crossings`` runs the corner testbenches of the check and the power-up testbench on the schematic at the points below, and 30 mismatch samples (seeds 1 to 30) at both ends of the v(vcm) window, ss with fast passives at 0 °C and ff with slow passives at 85 °C. The process crossings of the NMOS against the PMOS devices (sf and fs) are not corners of the specification and run with typical passives. The specification fixes the supply at 1.2 V, so no low-supply point is a corner, and the runs at 1.14 V and 1.26 V at the fast, hot point are informative only. The table is that command's output (build/fvf/crossings.md), and the whole run of 312 testbenches took 44 s on three workers.

.. list-table::
   :header-rows: 1

   * - Point
     - Gain
     - R_out (Ω)
     - Bandwidth (MHz)
     - Noise (nV/√Hz)
     - Supply (µA)
     - Span (mV)
     - v(vcm) (V)
     - ibias (V)
     - Power-up (mV)
     - Out of saturation
   * - slow 0 °C
     - 0.933
     - 27.4
     - 310
     - 4.66
     - 531
     - 359
     - 0.318
     - 0.540
     - 5·10⁻⁵
     - none
   * - fast 85 °C
     - 0.928
     - 31.2
     - 303
     - 5.87
     - 520
     - 308
     - 0.480
     - 0.434
     - 3·10⁻⁵
     - none
   * - slow_fast_passives 0 °C
     - 0.933
     - 27.4
     - 364
     - 4.70
     - 531
     - 359
     - 0.318
     - 0.540
     - 5·10⁻⁵
     - none
   * - fast_slow_passives 0 °C
     - 0.932
     - 26.4
     - 309
     - 4.75
     - 539
     - 389
     - 0.453
     - 0.440
     - 4·10⁻⁵
     - none
   * - sf 0 °C
     - 0.933
     - 26.6
     - 330
     - 4.77
     - 536
     - 382
     - 0.422
     - 0.514
     - 4·10⁻⁵
     - none
   * - fs 0 °C
     - 0.933
     - 27.2
     - 338
     - 4.70
     - 533
     - 375
     - 0.349
     - 0.464
     - 3·10⁻⁵
     - none
   * - slow_fast_passives 85 °C
     - 0.930
     - 32.8
     - 300
     - 5.80
     - 509
     - 373
     - 0.332
     - 0.536
     - 4·10⁻⁵
     - none
   * - fast_slow_passives 85 °C
     - 0.928
     - 31.2
     - 255
     - 5.83
     - 520
     - 308
     - 0.480
     - 0.434
     - 4·10⁻⁵
     - none
   * - sf 85 °C
     - 0.929
     - 31.5
     - 273
     - 5.85
     - 516
     - 349
     - 0.446
     - 0.510
     - 4·10⁻⁵
     - none
   * - fs 85 °C
     - 0.930
     - 32.3
     - 278
     - 5.79
     - 512
     - 395
     - 0.367
     - 0.459
     - 4·10⁻⁵
     - none
   * - fast 85 °C, 1.14 V
     - 0.927
     - 32.8
     - 299
     - 5.90
     - 490
     - 290
     - 0.423
     - 0.434
     - 3·10⁻⁵
     - none
   * - fast 85 °C, 1.26 V
     - 0.929
     - 29.8
     - 306
     - 5.84
     - 550
     - 325
     - 0.537
     - 0.434
     - 3·10⁻⁵
     - none

No binding row is missed at any point, and the peaking stays below 0.08 dB. Every testbench reached its working point from zero, sf 0 °C included, where ibias lies at 0.514 V and the power-up testbench lands within 4·10⁻⁵ mV of the operating point. v(vcm) follows the supply one to one, so at 1.26 V it reaches 0.537 V. Over the 30 samples at ss with fast passives at 0 °C the span fell to 339 mV at least (mean 362 mV, sigma 15 mV), the supply current rose to 537 µA at most, and v(vcm) lay between 0.299 V and 0.331 V (sigma 8.2 mV). At ff with slow passives at 85 °C the span fell to 278 mV (mean 306 mV, sigma 16 mV), the supply current rose to 527 µA and v(vcm) lay between 0.465 V and 0.494 V (sigma 7.9 mV). The run with 300 samples is in doc/check.rst, section Window under mismatch.

Faults
------

Seven planted faults are part of the sign-off configuration. Each is a patch that sign-off applies to a copy of the project before it builds the design point, netlist and layout again, or before it runs the test that must catch it.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - shunt_shrunk
     - the sizing writes M2 with half the fingers it chose
     - spec:rout, 137 Ω at the slow corner at 85 °C
   * - x_wire_open
     - the Metal1 link from the drains of M1 to the gate of M2 stopped 0.3 µm short
     - lvs, M2's gate on a net of its own
   * - poly_spacing_cut
     - the first ibf gate-bus segment lengthened to 0.10 µm from the dummy's gate
     - drc, rule Gat.b
   * - guard_ring_removed
     - the p-tap ring left out of the layout
     - the own LU.b measurement (``make rules``), which finds no substrate tie for the NMOS row
   * - dummy_dropped
     - the right dummy of the NMOS row left out
     - the own structure check (``make rules``, doc/rules.rst), which finds M5R at the row's right end
   * - gmb_dropped
     - g_mb dropped from the follower gain of the equation layer
     - tests/test_equations.py, whose lesson gain of 0.8414 comes out as 0.994
   * - bias_never_rises
     - the bias current of the power-up testbench held at zero in both transients
     - spec:powerup_bias, as the cell stays far from the operating point that the testbench's dc values give
