PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
# run from the tree, so a patched copy of the project runs its own code
GIMFO := $(BIN)/python -m gimfo.cli
SPEC := specs/vga_buffer.toml
OBJECTIVE := noise
DESIGN := build/fvf/design.toml
NETLIST := build/fvf/gimfo_fvf.spice
LAYOUT := build/fvf/gimfo_fvf.gds
CHECK := build/fvf/check.json
VGA_SPEC := specs/vga.toml
VGA_DESIGN := build/vga/design.toml
VGA_NETLIST := build/vga/gimfo_vga.spice
VGA_CHECK := build/vga/check.json
VIEWS := build/views/fvf/gimfo_fvf.osdi
SOURCES := $(wildcard gimfo/*.py gimfo/fvf/*.py gimfo/fvf/*.j2)
VGA_SOURCES := $(wildcard gimfo/*.py gimfo/vga/*.py gimfo/vga/*.j2)
LAYOUT_SOURCES := $(wildcard gimfo/layout/*.py)
VIEW_SOURCES := $(wildcard gimfo/views/*.py gimfo/views/*.j2)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# the own rule measurement needs a python with the klayout module
export PYTHON_EXE ?= /opt/eda/bin/python3
RULES := build/fvf/rules.txt
STRUCTURE := build/fvf/structure.txt
TABLES := build/lut/plots/sg13_lv_pmos_mos_tt_27.png
TABLE_SOURCES := gimfo/lut.py gimfo/tables.py gimfo/spice.py gimfo/kit.py

.PHONY: all build design netlist layout rules tables check views mc vga vga-check test clean

all: tables build rules check views vga vga-check

$(BIN)/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: design netlist layout

tables: $(TABLES)

# gimfo lut keeps every table whose header matches the kit and the grid, and
# writes the pmos plot last, so that plot stands for the tables
$(TABLES): $(TABLE_SOURCES) $(BIN)/activate
	$(GIMFO) lut --plot

design: $(DESIGN)

netlist: $(NETLIST)

layout: $(LAYOUT)

# the sizing runs at the bias current of the benches and predicts the drawn box
# with the layout's own floorplan
$(DESIGN): $(SPEC) $(SOURCES) $(LAYOUT_SOURCES) $(TABLES) $(wildcard benches/fvf_*.sp) $(BIN)/activate
	$(GIMFO) size fvf --spec $(SPEC) --minimise $(OBJECTIVE)

$(NETLIST): $(DESIGN) $(SOURCES) $(BIN)/activate
	$(GIMFO) render fvf --design $(DESIGN)

$(LAYOUT): $(DESIGN) $(SOURCES) $(LAYOUT_SOURCES) $(BIN)/activate
	$(GIMFO) layout fvf --design $(DESIGN)

rules: $(RULES) $(STRUCTURE)

$(RULES): $(LAYOUT) $(wildcard gimfo/rules/*.py)
	$(PYTHON_EXE) -m gimfo.rules.measure $(LAYOUT) > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

# the structure check runs after the rule measurement, and holds the row to the
# netlist's unit counts
$(STRUCTURE): $(LAYOUT) $(NETLIST) $(wildcard gimfo/rules/*.py) | $(RULES)
	$(PYTHON_EXE) -m gimfo.rules.structure $(LAYOUT) --netlist $(NETLIST) > $@.part || { cat $@.part; exit 1; }
	mv $@.part $@
	cat $@

vga: $(VGA_NETLIST)

# the vga is sized with the buffer's design point, whose v(vcm) and input it takes
$(VGA_DESIGN): $(VGA_SPEC) $(VGA_SOURCES) $(TABLES) $(DESIGN) $(BIN)/activate
	$(GIMFO) size vga --spec $(VGA_SPEC)

$(VGA_NETLIST): $(VGA_DESIGN) $(VGA_SOURCES) $(BIN)/activate
	$(GIMFO) render vga --design $(VGA_DESIGN)

vga-check: $(VGA_CHECK)

$(VGA_CHECK): $(VGA_DESIGN) $(VGA_NETLIST) $(NETLIST) $(VGA_SOURCES) $(wildcard benches/vga_*.sp) $(BIN)/activate
	$(GIMFO) check vga --design $(VGA_DESIGN) --spec $(VGA_SPEC)

check: $(CHECK)

# the check holds the predicted area against the drawn layout's box
$(CHECK): $(DESIGN) $(NETLIST) $(LAYOUT) $(SOURCES) $(wildcard benches/*.sp) $(BIN)/activate
	$(GIMFO) check fvf --design $(DESIGN) --spec $(SPEC)

views: $(VIEWS)

# the compiled model is written last, so it stands for the symbol, the LEF and
# the Verilog-A source
$(VIEWS): $(DESIGN) $(NETLIST) $(LAYOUT) $(CHECK) $(SPEC) $(SOURCES) $(VIEW_SOURCES) $(BIN)/activate
	$(GIMFO) views fvf --design $(DESIGN) --spec $(SPEC)

# the 300-sample monte carlo, outside the default build
mc: $(DESIGN) $(NETLIST) $(BIN)/activate
	$(GIMFO) check fvf --design $(DESIGN) --spec $(SPEC) --samples 300

test: $(BIN)/activate
	$(BIN)/pytest -q

clean:
	rm -rf build
