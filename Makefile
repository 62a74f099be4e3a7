# toprung

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt
BENCHES := function linearity trim drift psrr settling power stability startup model
CONFIGS := $(wildcard signoff/*.toml)
GENERATED := cells/trim_string.sp benches/function.sp benches/linearity.sp

.PHONY: setup layout extracted model build run test pytest signoff tables datasheet records clean

# set up the Python environment
setup: $(BIN)/pytest

$(BIN)/pytest: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# draw the ladder core into build/layout
layout: setup
	$(BIN)/python layout/r2r_ladder.py

# extract the drawn ladder with Magic, then merge each switch's fingers into one device
extracted: layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff extract -D ladder_netlist= --to build/magic --out build/magic/log signoff/r2r_ladder.toml r2r_ladder
	$(PYTHON) scripts/merge_extracted.py build/magic/r2r_ladder.spice build/merged/r2r_ladder.spice

# compile the Verilog-A model for ngspice
model: build/models/toprung_dac.osdi

build/models/toprung_dac.osdi: models/toprung_dac.va
	mkdir -p $(@D)
	openvaf $< -o $@

# regenerate the netlists that scripts write, and fail if they differ from the committed ones
build: extracted model
	$(PYTHON) scripts/gen_trim_string.py
	$(PYTHON) scripts/gen_code_benches.py
	git diff --exit-code -- $(GENERATED)

# run every bench on the whole DAC at one corner (default tt), without mismatch, and print its figures
run: setup build
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		PATH=$(CURDIR)/$(BIN):$$PATH signoff sim signoff/toprung.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# the tests, then the whole sign-off on each configuration
test: setup build pytest signoff

pytest:
	$(BIN)/python -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== signoff run $$config"; \
		PATH=$(CURDIR)/$(BIN):$$PATH signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# datasheet curves from fresh runs at tt, two simulations at a time, and the ladder plot
datasheet: setup build
	$(BIN)/python layout/plot_r2r_ladder.py
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python scripts/plot_datasheet.py

# long records through the model into doc/records.md: 500 mismatch draws at tt, 100 at each other corner, and full scale over temperature
records: setup build
	PATH=$(CURDIR)/$(BIN):$$PATH $(BIN)/python scripts/records.py

# sizing tables from the kit's models
tables:
	$(PYTHON) scripts/sweep_tables.py

clean:
	rm -rf build $(VENV)
