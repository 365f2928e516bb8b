Views
=====

gimfo_fvf is handed to the level above as three views beside its netlist and layout: an xschem symbol, a LEF abstract and a Verilog-A model of the buffer at the typical corner. ``gimfo views fvf`` writes them from the design point, the layout and build/fvf/check.json::

    gimfo views fvf [--design build/fvf/design.toml] [--spec specs/vga_buffer.toml]

It writes build/views/fvf/gimfo_fvf.sym, gimfo_fvf.lef and gimfo_fvf.va, the ngspice wrapper gimfo_fvf_va.spice and the model compiled by OpenVAF, gimfo_fvf.osdi. ``make views`` runs it after the check, and ``make`` builds it. A missing netlist, layout or check.json, or a check.json without a figure of the typical point, stops the command with the file and exit status 2 before anything is written.

The symbol, the LEF and the Verilog-A source are committed under views/fvf/, each with a first line that says it was generated. Sign-off holds each equal to the one just built ([[rebuilt]] in signoff/fvf.toml) and judges the committed LEF against the layout (the lef check). The same inputs give byte-identical views, and every figure of the model is rounded to three significant digits, so CI rebuilds the committed files from a clean clone.

Symbol
------

The symbol has the subcircuit's six ports in its order, with in and ibias on the left, out and vcm on the right, vdd on top and vss at the bottom. Its type is subcircuit, and its format names every pin, so xschem writes ``x1 vdd vss in out ibias vcm gimfo_fvf`` for an instance. Because the block has no xschem schematic, xschem would write an empty ``.subckt gimfo_fvf`` beside the instance, which would stand against the real one. The symbol's spice_sym_def puts a comment line in its place, and the netlist build/fvf/gimfo_fvf.spice or the model's wrapper is included by the testbench.

LEF abstract
------------

The abstract is MACRO gimfo_fvf of CLASS BLOCK. Its ORIGIN and SIZE are the bounding box of the layout, 34.985 µm × 43.540 µm with the pSD ring edge at −0.030 µm, so the geometry keeps the coordinates of the GDS. Layer names and numbers are read from the kit: the routing layers of sg13g2_tech.lef and their GDS layers from sg13g2.map.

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

The model is a behavioural buffer at the typical corner (tt, typical passives) and 27 °C. Gain, level shift and output limits hold at the output into the rated 2 kΩ, so the source behind R_out is raised by the divider that R_out forms with it. Into 2 kΩ the model gives the gain, the output level and the span edges of the check, and its output resistance is R_out. Two poles follow the source, and the output is limited to the span edges before them. The output current is drawn from vdd, vdd also draws a constant current so that the op testbench sees the typical supply current at the quiescent point, and ibias sinks the bias current at its typical level. vcm is an ideal source at its typical level, referred to vss.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - gain
     - 0.932
     - ac.gain, 0.931639
   * - level_shift
     - 0.429 V
     - op.level_shift_mv, 429.338 mV
   * - vcm_level
     - 0.335 V
     - op.vcm, 0.335306 V
   * - rout
     - 30.4 Ω
     - rout.rout_1meg, 30.4088 Ω
   * - f0
     - 304 MHz
     - ac.bw_mhz (273.226 MHz) with q
   * - q
     - 0.641
     - fit to the ac testbench's response from 1 MHz to the bandwidth
   * - vout_min
     - 0.570 V
     - span.span_low, 0.570104 V
   * - vout_max
     - 1.00 V
     - span.span_high, 1.00323 V
   * - rload
     - 2000 Ω
     - load.resistance_ohm of specs/vga_buffer.toml, the testbenches' load
   * - supply_current
     - 500 µA
     - op.idd_ua, 499.668 µA, with the bias current and the load current
   * - bias_current
     - 20 µA
     - ibias_ua of the design point
   * - bias_level
     - 0.487 V
     - v(ib) at the operating point of the fit run, 0.487023 V

The figures are those of check.json at the typical corner and 27 °C. The poles come from a run of benches/fvf_ac.sp on the netlist at the same point (build/views/fvf/fit), which also gives v(ib) and must reproduce the gain of check.json within 0.1 %. For each q, f0 is chosen so that the second-order response has the simulated bandwidth, and q is the value whose response lies closest to the simulated one, in complex relative error, from 1 MHz to the bandwidth. The two poles form a complex pair at −237 MHz ± j190 MHz. Into the 1 pF load, R_out adds a third pole near 5.3 GHz. Above the bandwidth the schematic's response falls faster than the fit, to a notch near 1 GHz, and rises again to about 0.07 above it, which the model leaves out.

Comparison
----------

tests/test_views.py compiles the model and runs the op, ac, rout and span testbenches on it and on the netlist at the typical corner and 27 °C, with the model loaded into ngspice as OSDI. The op testbench's V_SD1 lines read the internal node x and are left out for the model. The test holds the gain at 1 MHz within 1 %, the magnitude at the schematic's bandwidth within 5 %, the phase there within 10 °, the model's bandwidth within 5 %, R_out within 5 % and the output levels and span edges within 5 mV. Copies of the model with the gain halved, R_out doubled, f0 doubled or divided by 1.5, or q doubled or halved each failed it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Model
   * - gain at 1 MHz
     - 0.9316
     - 0.9320
   * - magnitude at 273.2 MHz
     - 0.6596
     - 0.6576
   * - phase at 273.2 MHz
     - −83.8 °
     - −85.1 °
   * - bandwidth
     - 273.2 MHz
     - 272.1 MHz
   * - R_out at 1 MHz
     - 30.41 Ω
     - 30.40 Ω
   * - v(out)
     - 0.7646 V
     - 0.7640 V
   * - v(vcm)
     - 0.3353 V
     - 0.3350 V
   * - span edges
     - 0.5701 V to 1.0032 V
     - 0.5711 V to 0.9998 V
   * - supply current
     - 499.7 µA
     - 500.0 µA

The test also runs xschem in batch mode on tests/cases/views/place.sch, which places the symbol with a label on each pin, and holds the netlisted instance line equal to the subcircuit's ports. It parses the LEF and holds its SIZE and ORIGIN against the bounding box of the GDS, each PIN against the layer and the place of its label and against the drawn metal there, and every metal shape of the flattened cell against the PIN and OBS rectangles.
