# gimfo

gimfo sizes follower buffers for the IHP SG13G2 1.2 V core devices from a written specification and carries each buffer through ngspice, a gdstk layout and sign-off after extraction. The first block is gimfo_fvf, a flipped voltage follower that drives 2 kΩ ∥ 1 pF after a baseband VGA. The second is gimfo_vga, that VGA, a degenerated PMOS pair with four gain settings 6 dB apart, sized by `gimfo size vga`, checked against its predictions by `gimfo check vga`, and signed off at schematic level in this release (doc/vga.rst). Its datasheet is doc/datasheet_fvf.md. Its design and measured figures are described in doc/fvf.rst, the sizing step in doc/sizing.rst and the check of its predictions in doc/check.rst.

On a fresh machine:

    make
    make test

`make` creates a virtual environment in .venv, installs gimfo into it with its Python dependencies, builds the device tables, sizes gimfo_fvf from specs/vga_buffer.toml, renders its netlist, draws its layout, measures two kit rules on it with the project's own script, checks the dummies and the common-centroid mirror of its NMOS row with a second own script, and checks the sizing's predictions against simulation of the schematic and its predicted area against the drawn layout. It then sizes gimfo_vga from specs/vga.toml with the buffer's design point on its outputs, renders its netlist and checks its predictions against simulation. `make test` runs the tests with pytest. After `make` the command is `.venv/bin/gimfo` (or `gimfo` once `. .venv/bin/activate` has been run). The Makefile calls it as `.venv/bin/python -m gimfo.cli` from the checkout, so a patched copy of the project runs its own code.

The sign-off step is

    signoff run signoff/fvf.toml

and for the VGA

    signoff run signoff/vga.toml

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints. signoff/fvf.toml includes the locked limits in signoff/fvf.limits.toml and adds rows of the project's own: noise_real_bias and peaking_source, which drive the buffer from a real bias mirror and from a 1 kΩ source, span_below and span_above, which hold the span with the input 30 mV off v(vcm), vcm_floor and vcm_ceiling, which hold v(vcm) between 0.28 V and 0.54 V, vcm_floor_mismatch and vcm_ceiling_mismatch, which hold the same ends over 30 mismatch samples where v(vcm) is least and greatest, powerup_bias, powerup_x and powerup_vcm, which hold that the cell reaches its operating point by itself when its supply and bias current ramp from zero, and the stretch row thd.

## Time and disk

Measured on a machine with 8 cores, one run each, at the commit that added this table. On 2 cores the ngspice steps take about three to four times as long. The whole of .ci/run from a clean clone took 2364 s there (taskset on two cores, HOME an empty folder) at the commit that added the VGA's sizing and check (tables 56 s, `gimfo check fvf` 71 s, `gimfo size vga` 24 s of search, `gimfo check vga` 107 s, `make test` 271 s, the spec and faults of `signoff run signoff/fvf.toml` 411 s and 314 s, and those of `signoff run signoff/vga.toml` 810 s and 189 s).

| Step | Time | Disk afterwards |
|---|---|---|
| `make` from an empty build/ | 76 s | build/ 150 MB, of which the device tables are 145 MB |
| `make test` (run beside `signoff run signoff/fvf.toml`) | 202 s | files in pytest's temporary folder only |
| `signoff run signoff/fvf.toml` | 174 s | build/signoff/fvf 12 MB |
| `signoff run signoff/vga.toml` | 208 s | build/signoff/vga 6.1 MB |
| `gimfo check fvf --samples 300 --jobs 4` (as `make mc`, on 4 workers) | 100 s | build/fvf/check 19 MB, with the folders of the default 30 samples beside its own |
| `gimfo size vga` in `make`, measured at the commit that added the VGA's sizing | 23.7 s of search, about 45 s with the passives' and junctions' runs | build/vga 6.1 MB after the check below |
| `gimfo check vga` in `make`, at the same commit | 37.8 s, 150 ngspice runs | included above |

Before the run folders of the tables were removed once their tables were read back, `make` left 886 MB in build/.

## What the machine needs

| Item | Used for |
|---|---|
| Python 3.11 or newer, with venv | gimfo and its tests |
| a Python package index (PyPI) | numpy, scipy, matplotlib, jinja2, gdstk, pytest and the build backend flit_core, installed into .venv by `make` |
| the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk) | models, PCells, technology parameters and rule decks |
| ngspice 45 | every testbench, with the kit's OSDI models |
| the sky130A kit under $PDK_ROOT | only for `gimfo check sky130-follower` |
| KLayout 0.30 | the kit's SG13_dev PCells, stage one of `gimfo layout` |
| xschem 3.4 | the symbol's test |
| OpenVAF | compiles the Verilog-A model |
| a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3) | the own rule measurement and the structure check |
| signoff | DRC, LVS, extraction and the testbenches on the extracted netlist against the locked limits |

signoff is installed on the machine and is not part of this repository. It runs KLayout, Magic and Netgen for DRC, LVS and extraction. With PDK_ROOT set to a folder that holds no ihp-sg13g2 kit, `make test` stops at once with a message that names PDK_ROOT.

## Commands

| Command | Writes |
|---|---|
| `gimfo lut [--device ...] [--L ...] [--corners ...] [--temps ...] [--out DIR] [--jobs N] [--plot]` | build/lut/DEVICE/L_CORNER_TEMP.npz, and with --plot build/lut/plots/*.png (doc/tables.rst). Each run has a folder under build/lut/runs/, removed once its table is read back whole and kept, with its deck and log, where a run fails |
| `gimfo size fvf [--spec FILE] [--minimise noise\|current\|area]` | build/fvf/design.toml, build/fvf/prediction.json (with the predicted box of the layout), build/fvf/gimfo_fvf.spice, build/fvf/gimfo_fvf_probe.spice and the passives' runs in build/fvf/passives/ (doc/sizing.rst) |
| `gimfo render fvf [--design FILE]` | build/fvf/gimfo_fvf.spice and its probe variant build/fvf/gimfo_fvf_probe.spice from build/fvf/design.toml through gimfo/fvf/fvf.spice.j2 |
| `gimfo layout fvf [--design FILE]` | build/fvf/devices.json (the PCell request), build/fvf/devices.gds (kit PCells) and build/fvf/gimfo_fvf.gds |
| `gimfo check fvf [--design FILE] [--samples N] [--seed S] [--jobs N]` | build/fvf/check.json and build/fvf/check.md, one folder a run under build/fvf/check/, with the mismatch samples at seeds S to S + N − 1; the area row reads build/fvf/gimfo_fvf.gds (doc/check.rst) |
| `gimfo check fvf --crossings` | build/fvf/crossings.md, the corner testbenches and the power-up testbench at the crossing points, and mismatch samples at both ends of the v(vcm) window (ss with fast passives at 0 °C, ff with slow passives at 85 °C), run outside CI (doc/fvf.rst, section Corners and crossings) |
| `gimfo check sky130-follower` | build/sky130_follower/, the lesson's follower on sky130A, printed beside the lesson's figures |
| `make build` | the design point, the netlist and the layout |
| `make rules` | build/fvf/rules.txt, the project's own LU.b and wide-metal measurement of the layout, and build/fvf/structure.txt, its structure check (doc/rules.rst), also run by `make` |
| `gimfo views fvf` | build/views/fvf/: the xschem symbol, the LEF abstract, the Verilog-A model, its OSDI compiled by OpenVAF and a wrapper subcircuit, held equal to the committed views/fvf/ by sign-off (doc/views.rst) |
| `gimfo datasheet fvf` | build/fvf/datasheet.md and its plots in build/fvf/datasheet_fvf/, after `signoff run` (a copy is doc/datasheet_fvf.md) |
| `gimfo size vga [--spec FILE] [--minimise noise\|current\|area]` | build/vga/design.toml, build/vga/prediction.json, build/vga/gimfo_vga.spice, the passives' runs in build/vga/passives/ and the junction runs in build/vga/junctions/, sized with the buffer of build/fvf/design.toml (doc/vga.rst, section Sizing) |
| `gimfo render vga [--design FILE]` | build/vga/gimfo_vga.spice from build/vga/design.toml through gimfo/vga/vga.spice.j2 |
| `gimfo check vga [--design FILE] [--samples N] [--seed S] [--jobs N]` | build/vga/check.json and build/vga/check.md, one folder a run under build/vga/check/ (doc/vga.rst, section Predictions against simulation) |
| `gimfo check vga --crossings` | build/vga/crossings.md, the VGA's op, chain, range and start-up testbenches at the crossing points and mismatch samples at both ends of the v(vcm) window, run outside CI (doc/vga.rst, section Corners, crossings and mismatch) |
| `make mc` | `gimfo check fvf` with 300 mismatch samples |
| `signoff run signoff/fvf.toml` | build/signoff/fvf/, which holds report.json and each tool's scripts, logs and netlists |

`make clean` removes build/ and everything in it. The virtual environment .venv stays.

A design point that can't be read, lacks a key or holds a value that can't be drawn stops every command that reads it with one line that names the file, the key and the reason, and exit status 2. A specification, a sign-off report or a command-line option that can't be used stops the same way, before any simulation starts. A design point whose ibias_ua is not the bias current of the testbenches (`.param ibias_ref` in benches/fvf_*.sp), or testbenches that disagree on it, stop the same way. The keys of a design point and their bounds are listed in doc/fvf.rst, section Design point. `gimfo --help` and the help of each command list every option with its default, and `gimfo --version` prints the version.

The long steps (`gimfo lut`, the screening of `gimfo size fvf` and `gimfo check fvf`) print the runs done of the runs total on stderr while they work. Nothing of it goes into the files they write.

The design point is written by `gimfo size fvf` from the specification and the device tables, and every later step reads it. Items that are not built or not met yet stand in signoff/pending.

## Repository

| Path | Holds |
|---|---|
| gimfo/ | the shared modules: the command line (cli.py) and its block lookup (blocks.py), the kit (kit.py), the ngspice runner (spice.py), the specification and design-point readers (spec.py, design.py), the corner points (corners.py), the passives' characterisation (passives.py), the device tables (lut.py builds them, tables.py reads them), the equation layer (equations.py) and the comparison rules of every check (check.py) |
| gimfo/fvf/ | the buffer: its design-point shape (cell.py), netlist template and rendering, operating point and predictions (model.py), sizing search (size.py), check (check.py), layout (layout.py), views and datasheet |
| gimfo/vga/ | the VGA: its instances and design-point shape (cell.py), netlist template and rendering, model (model.py), sizing search (size.py) and its starting point (start.toml), check (check.py) |
| gimfo/layout/ | the drawing shared by the blocks: the PCell script, the gdstk primitives, guard ring and taps, and the modelled PCells of the area prediction without KLayout (predict.py) |
| benches/ | ngspice testbenches shared by sign-off and the project's own runs; their `.param ibias_ref` is the block's bias current |
| specs/ | the specifications of the buffer and the VGA |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the block description and the design review |
| gimfo/rules/ | the own rule measurement and the structure check, KLayout Python scripts run with $PYTHON_EXE |
| gimfo/views/ | the symbol, LEF and Verilog-A writers |
| views/ | the committed views of each block |
| benchmarks/ | timing scripts that are run by hand, outside the tests |
| studies/ | scripts of the design's own studies, run by hand: replica.py gives the replica's source-gate voltages by the tables and by ngspice at every corner point (doc/fvf.rst, section Input level); vga_point.py runs the VGA's testbenches on a design point at the corner points, the crossing points or under mismatch, vga_trim.py trims its ladder lengths across the corners by simulation, vga_hand.py prints its gain relation and input capacitance by hand, and vga_model.py prints the sizing's model against simulated figures (doc/vga.rst) |
| tests/ | pytest; tests/cases holds inputs the project writes, tests/fixtures files taken from elsewhere, tests/faults the fault patches |
| .ci/run | the CI entry |
