CARGO ?= cargo
TOOL := target/release/tonelesslatch
CONFIG := signoff/comparator.toml
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
VENV := build/venv

# bench post-processing runs in the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views update-views signoff test check quick load-temperature clean

all: views signoff

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

$(VENV)/ready: benches/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r benches/requirements.txt
	touch $@

views: $(TOOL)
	$(TOOL) rules
	$(TOOL) netlist --out build/views/comparator.spice
	$(TOOL) layout --gds build/gds/comparator.gds --lef build/views/comparator.lef

# committed views follow the design file
update-views: views
	cp build/views/comparator.spice build/views/comparator.lef views/

signoff: views $(VENV)/ready
	signoff run $(CONFIG)

test: $(VENV)/ready
	$(CARGO) test --release --locked
	python3 -m unittest discover -s tests/benches -t .

check: test views
	signoff run $(CONFIG)

quick:
	ngspice -b tests/cases/comparator_tt.sp

# stand-in for the load temperature dependence that sign-off's models drop
load-temperature: views $(VENV)/ready
	python3 benches/load_temperature.py

clean:
	rm -rf build target
