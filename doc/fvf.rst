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
     - 10 fingers of 4 µm, L 0.26 µm
   * - M2
     - sg13_lv_pmos
     - out
     - x
     - vdd
     - vdd
     - 15 fingers of 0.7 µm, L 0.13 µm
   * - M3
     - sg13_lv_nmos
     - x
     - ibias
     - vss
     - vss
     - 10 units of 0.5 µm, L 1 µm
   * - M4
     - sg13_lv_nmos
     - ibias
     - ibias
     - vss
     - vss
     - 2 units of 0.5 µm, L 1 µm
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
     - one finger of M2
   * - M3R, M5R
     - sg13_lv_nmos
     - xr, vcm
     - ibias
     - vss
     - vss
     - one unit of M3 each
   * - RT
     - rppd
     - sr
     - xr
     -
     - vss
     - 0.5 µm wide, 11.5 µm long with 3 bends
   * - CC
     - cap_cmim
     - x (top plate)
     -
     - out (bottom plate)
     -
     - 16.3 µm × 16.3 µm, about 0.4 pF

The sizes are those of specs/fvf_start.toml, the starting design point, which was chosen by ngspice runs of the schematic and not by the sizing step.

Input level
-----------

M2 holds node x at vdd − V_SG2, so M1 stays saturated only while v(out) − v(x) exceeds its saturation voltage. Both source-gate voltages fall by well over 100 mV from the slow, cold corner to the fast, hot one, and a fixed input level would push M1 into triode at the fast corner. The block therefore exports the input level at which M1 keeps about 0.35 V across it.

The replica carries one finger of M2 and one finger of M1 at close to their main-path current densities. M2R, with its gate at xr, copies the shunt, so xr stands for x. The rppd resistor RT carries the 10 µA of M3R from sr to xr, so sr lies I·R_T above xr and stands for the output. M1R hangs from sr as a diode into M5R, so v(vcm) = v(sr) − V_SG1. The VGA's common-mode feedback holds its outputs at vcm, and M1 then sees v(out) − v(x) ≈ I·R_T over every corner. The supply current follows the output level at 0.5 µA per millivolt through the load.

On the schematic the level held across M1 ranges from 0.31 V to 0.39 V over the locked corners at 0 °C and 85 °C, while the output level moves from 0.68 V to 0.85 V and v(vcm) from 0.13 V to 0.44 V (``signoff sim signoff/fvf.toml op --schematic``, figures vsd1_mv, vout and vcm). The rppd corner alone moves the held level by 35 mV to 55 mV, and the transistor corners at equal passives by 6 mV to 25 mV.

Compensation
------------

Without CC the local loop has two poles near each other, one at x (r_o1 ∥ r_o3 with the gate of M2) and one at the output (the 1 pF load), and the closed-loop gain peaks by 5.1 dB to 7.8 dB over the locked corners (the ac testbench on the schematic with CC taken out). CC from x to out splits them. About 0.4 pF keeps the peaking below 0.6 dB at every locked corner with its cap corner, and the bandwidth stays above 300 MHz.

Testbenches
-----------

Every testbench instantiates gimfo_fvf as xdut, takes its supply from the parameter vdd, loads out with 2 kΩ ∥ 1 pF to ground and sinks 20 µA into ibias from an ideal source on vdd. The input is driven by an ideal source that follows v(vcm) through a 160 Hz low-pass, plus the signal. The low-pass stands for the VGA's common-mode loop, which is far slower than the 10 MHz noise figure, and it keeps the replica's noise out of the input. That noise is common to both buffers of a channel and cancels in the differential signal. The ideal elements belong to the testbenches only.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figures
     - Method
   * - benches/fvf_op.sp
     - idd_ua, vout, vcm, level_shift_mv, vsd1_mv
     - operating point. idd_ua is the current from vdd, bias reference included
   * - benches/fvf_ac.sp
     - gain, bw_mhz, peaking_db
     - magnitude of v(out)/v(in) at 1 MHz, first frequency 3 dB below it, and the greatest gain over the 1 MHz value up to 100 GHz
   * - benches/fvf_rout.sp
     - rout_1meg
     - 1 A AC into out with the input held, the 2 kΩ load's conductance taken from the admittance at 1 MHz
   * - benches/fvf_noise.sp
     - vn_10meg
     - input-referred density at 10 MHz from .noise, in nV/√Hz
   * - benches/fvf_span.sp
     - span_mv, span_low, span_high
     - DC sweep of in over ±0.5 V about v(vcm) in 1 mV steps. The edges are those of the contiguous range around the quiescent point (in at v(vcm)) where dv(out)/dv(in) is at least 90 % of its greatest value in the sweep, and span_mv is twice the distance from the quiescent output to the nearer edge
   * - benches/fvf_psrr.sp
     - psrr_10meg_db
     - −20·log10 of v(out)/v(vdd) at 10 MHz, input held

Span is measured about the quiescent point, not about the point of greatest slope, because a buffer biased near one edge of its range clips a symmetrical signal long before the width of its range is used. The measurement methods of every testbench are held to hand calculations by tests/test_benches.py, which runs each testbench on ideal cells of known span, gain, bandwidth, peaking, output resistance, noise and supply gain.

Figures on the schematic
------------------------

The figures below are the worst of the five locked corners at 0 °C and 85 °C and of 30 mismatch samples at the typical corner, as printed by ``signoff sim signoff/fvf.toml BENCH --schematic`` for each testbench on the starting design point.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - gain
     - ≥ 0.90 V/V
     - 0.949
     - slow_fast_passives, 85 °C
   * - rout
     - ≤ 60 Ω
     - 32.1
     - slow, 85 °C
   * - bandwidth
     - ≥ 150 MHz
     - 344
     - slow, 85 °C
   * - peaking
     - ≤ 1 dB
     - 0.57
     - slow_fast_passives, 0 °C
   * - noise
     - ≤ 10 nV/√Hz
     - 8.27
     - slow_fast_passives, 85 °C
   * - supply current
     - ≤ 600 µA
     - 564
     - fast_slow_passives, 85 °C
   * - span
     - ≥ 200 mV
     - 249
     - fast, 85 °C
   * - gain under mismatch
     - ≥ 0.90 V/V
     - 0.954
     - sample 25
   * - span under mismatch
     - ≥ 200 mV
     - 256
     - sample 2
   * - level-shift sigma (stretch)
     - ≤ 5 mV
     - 2.39
     - 30 samples
   * - PSRR (stretch)
     - ≥ 20 dB
     - 21.8
     - slow, 85 °C

The supply current is the row with the least margin, because the load takes 0.5 µA for every millivolt of output level and the fast corners raise the output level.
