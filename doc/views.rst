Views
=====

gimfo_fvf is handed to the level above as three views beside its netlist and layout: an xschem symbol, a LEF abstract and a Verilog-A model of the buffer at the typical corner. ``gimfo views fvf`` writes them from the design point, the layout and build/fvf/check.json::

    gimfo views fvf [--design build/fvf/design.toml] [--spec specs/vga_buffer.toml]

It writes build/views/fvf/gimfo_fvf.sym, gimfo_fvf.lef and gimfo_fvf.va, the ngspice wrapper gimfo_fvf_va.spice and the model compiled by OpenVAF, gimfo_fvf.osdi. ``make views`` runs it after the check, and ``make`` builds it. A missing netlist, layout or check.json, or a check.json without a figure of the typical point, stops the command with the file and exit status 2 before anything is written.

The symbol, the LEF and the Verilog-A source are committed under views/fvf/, each with a first line that says it was generated. Sign-off holds each equal to the one just built ([[rebuilt]] in signoff/fvf.toml) and judges the committed LEF against the layout (the lef check). The same inputs give byte-identical views, and every figure of the model is rounded to three significant digits and every level to the millivolt, so CI rebuilds the committed files from a clean clone.

Symbol
------

The symbol has the subcircuit's six ports in its order, with in and ibias on the left, out and vcm on the right, vdd on top and vss at the bottom. Its type is subcircuit, and its format names every pin, so xschem writes ``x1 vdd vss in out ibias vcm gimfo_fvf`` for an instance. Because the block has no xschem schematic, xschem would write an empty ``.subckt gimfo_fvf`` beside the instance, which would stand against the real one. The symbol's spice_sym_def puts a comment line in its place, and the netlist build/fvf/gimfo_fvf.spice or the model's wrapper is included by the testbench.

LEF abstract
------------

The abstract is MACRO gimfo_fvf of CLASS BLOCK. Its ORIGIN and SIZE are the bounding box of the layout, 41.810 µm × 41.540 µm with the pSD ring edge at −0.030 µm, so the geometry keeps the coordinates of the GDS. Layer names and numbers are read from the kit: the routing layers of sg13g2_tech.lef and their GDS layers from sg13g2.map.

The metal of each routing layer is flattened and merged. A merged piece that holds a port's label in the top cell is that port's PIN on the labelled layer, and every other piece is OBS on its layer. Both are written as rectangles, in vertical slabs merged sideways.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer
   * - vdd
     - INOUT
     - POWER
     - Metal2
   * - vss
     - INOUT
     - GROUND
     - Metal1, the p-tap ring and the metal joined to it
   * - in
     - INPUT
     - SIGNAL
     - Metal2
   * - out
     - OUTPUT
     - SIGNAL
     - Metal1
   * - ibias
     - INPUT
     - SIGNAL
     - Metal2
   * - vcm
     - OUTPUT
     - SIGNAL
     - Metal1

Verilog-A model
---------------

The model is a behavioural buffer at the typical corner (tt, typical passives) and 27 °C. Gain, level shift and output limits hold at the output into the rated 2 kΩ, so the source behind R_out is raised by the divider that R_out forms with it. Into 2 kΩ the model gives the gain, the output level and the span edges of the check, and its output resistance is R_out. Two poles follow the source, and the output is limited to the span edges before them. The limits bend in round knees of width knee, 1 mV, which are moved out by three knee widths, where the slope has fallen to 90 % of the gain, so that the span testbench finds its edges at vout_min and vout_max. With a hard corner at each limit, the testbench's derivative (ngspice deriv) overshoots beside the corner, to 1.18 times the gain on a copy of this model with min and max in place of the knees, so its 90 % threshold lies above the gain and the span comes out as 0. The output current is drawn from vdd, vdd also draws a constant current so that the op testbench sees the typical supply current at the quiescent point, and ibias sinks the bias current at its typical level. vcm is an ideal source at its typical level, referred to vss.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - gain
     - 0.932
     - ac.gain, 0.93216
   * - level_shift
     - 0.428 V
     - op.level_shift_mv, 428.124 mV
   * - vcm_level
     - 0.391 V
     - op.vcm, 0.391406 V
   * - rout
     - 28.5 Ω
     - rout.rout_1meg, 28.5138 Ω
   * - f0
     - 332 MHz
     - ac.bw_mhz (311.976 MHz) with q
   * - q
     - 0.666
     - fit to the ac testbench's response from 1 MHz to the bandwidth
   * - vout_min
     - 0.581 V
     - span.span_low, 0.58117 V
   * - vout_max
     - 1.014 V
     - span.span_high, 1.01428 V
   * - knee
     - 1 mV
     - fixed in gimfo/views/model.va.j2
   * - rload
     - 2000 Ω
     - load.resistance_ohm of specs/vga_buffer.toml, the testbenches' load
   * - supply_current
     - 527 µA
     - op.idd_ua, 527.26 µA, with the bias current and the load current
   * - bias_current
     - 20 µA
     - ibias_ua of the design point
   * - bias_level
     - 0.487 V
     - v(ib) at the operating point of the fit run, 0.487023 V

The values are those of views/fvf/gimfo_fvf.va as ``make views`` wrote it for the design point of build/fvf/design.toml, and the source figures are those of check.json at the typical corner and 27 °C. The poles come from a run of benches/fvf_ac.sp on the netlist at the same point (build/views/fvf/fit), which also gives v(ib) and must reproduce the gain of check.json within 0.1 %. For each q, f0 is chosen so that the second-order response has the simulated bandwidth, and q is the value whose response lies closest to the simulated one, in complex relative error, from 1 MHz to the bandwidth. The fit gives f0 = 332.4 MHz and q = 0.6661, and the two poles form a complex pair at −250 MHz ± j220 MHz. Into the 1 pF load, R_out adds a third pole near 5.6 GHz. In the fit run the schematic's response falls faster than the fit above the bandwidth, to 0.028 at 1 GHz against 0.101, reaches a notch of 0.006 near 1.2 GHz and rises again to about 0.07 from 10 GHz to the end of the sweep at 100 GHz, which the model leaves out.

Comparison
----------

tests/test_views.py compiles the model and runs the op, ac, rout and span testbenches on it and on the netlist at the typical corner and 27 °C, with the model loaded into ngspice as OSDI. The op testbench's V_SD1 lines read the internal node x and are left out for the model. The test holds the gain at 1 MHz within 1 %, the magnitude at the schematic's bandwidth within 5 %, the phase there within 10 °, the model's bandwidth within 5 %, R_out within 5 % and the output levels and span edges within 5 mV. The table gives the figures of the test's comparison (its compared fixture), run with the test's helpers on the current build. Copies of the model with the gain halved, R_out doubled, f0 doubled or divided by 1.5, or q doubled or halved, compared with the same helpers against the same schematic figures, each failed it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Model
   * - gain at 1 MHz
     - 0.9322
     - 0.9320
   * - magnitude at 312.0 MHz
     - 0.6599
     - 0.6572
   * - phase at 312.0 MHz
     - −86.7 °
     - −88.4 °
   * - bandwidth
     - 312.0 MHz
     - 310.6 MHz
   * - R_out at 1 MHz
     - 28.51 Ω
     - 28.50 Ω
   * - v(out)
     - 0.8195 V
     - 0.8190 V
   * - v(vcm)
     - 0.3914 V
     - 0.3910 V
   * - span edges
     - 0.5812 V to 1.0143 V
     - 0.5807 V to 1.0135 V
   * - supply current
     - 527.3 µA
     - 527.0 µA

The test also runs xschem in batch mode on tests/cases/views/place.sch, which places the symbol with a label on each pin, and holds the netlisted instance line equal to the subcircuit's ports. It parses the LEF and holds its SIZE and ORIGIN against the bounding box of the GDS, each PIN against the layer and the place of its label and against the drawn metal there, and every metal shape of the flattened cell against the PIN and OBS rectangles.
