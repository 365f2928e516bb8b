PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
GIMFO := $(BIN)/gimfo
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all build netlist layout test clean

all: build

$(BIN)/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: netlist layout

netlist: $(BIN)/activate
	$(GIMFO) render fvf

layout: $(BIN)/activate
	$(GIMFO) layout fvf

test: $(BIN)/activate
	$(BIN)/pytest -q

clean:
	rm -rf build
