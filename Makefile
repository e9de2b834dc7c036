CARGO ?= cargo
TOOL := target/release/tonelesslatch
CONFIG := signoff/comparator.toml
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)
VENV := build/venv
SAMPLES ?= 200
CORNER ?= tt
VCM ?= 0.9
NOISE_CORNER ?= ff_hot_high
NOISE_VCM ?= 0.775
DRAW := build/offset_mc
JOBS ?= $(shell nproc)

# bench post-processing runs in the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views update-views signoff test check layout-check model model-bench datasheet quick load-temperature offset-mc offset-schematic offset-hand noise-check picture predict predict-check tables clean

# the prediction check reads the report that sign-off has just written
all: views
	$(MAKE) signoff
	$(MAKE) predict-check
	$(MAKE) model-bench
	$(MAKE) datasheet

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

$(VENV)/ready: benches/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r benches/requirements.txt
	touch $@

views: $(TOOL)
	$(TOOL) rules
	$(TOOL) netlist --out build/views/comparator.spice
	$(TOOL) symbol --out build/views/comparator.sym
	$(TOOL) layout --gds build/gds/comparator.gds --lef build/views/comparator.lef

# committed views follow the design file
update-views: views
	cp build/views/comparator.spice build/views/comparator.lef build/views/comparator.sym views/

signoff: views $(VENV)/ready
	signoff run $(CONFIG)

test: $(VENV)/ready
	$(CARGO) test --release --locked
	python3 -m unittest discover -s tests/benches -t .

check: test views
	signoff run $(CONFIG)

# guard rings, dummies, centroids and drain areas, read back from the drawn GDS; the
# environment is made only when absent, because a fault's copy of the project carries its own
layout-check: views
	test -x $(VENV)/bin/python || $(MAKE) $(VENV)/ready
	python3 benches/layout_check.py build/gds/comparator.gds

# behavioural model from the last sign-off run, compiled for ngspice's OSDI devices
model: $(TOOL)
	$(TOOL) verilog-a
	mkdir -p build/model
	openvaf views/comparator.va -o build/model/comparator.osdi

# the model's delay against the extracted cell's, at tt and at the corner of the largest delay
model-bench: model
	test -x $(VENV)/bin/python || $(MAKE) $(VENV)/ready
	python3 benches/model_bench.py

# datasheet and its plots from the last sign-off run, the model bench and the metastability model
datasheet: $(TOOL) $(VENV)/ready
	$(TOOL) datasheet
	python3 doc/datasheet_plots.py

quick:
	ngspice -b tests/cases/comparator_tt.sp

# stand-in for the load temperature dependence that sign-off's models drop
load-temperature: views $(VENV)/ready
	python3 benches/load_temperature.py

# long offset draws at tt and 0.9 V; a missed row must not stop the summary, which counts the samples
offset-mc: views $(VENV)/ready
	-signoff sim $(CONFIG) offset --corner tt --at vcm=0.9 --samples $(SAMPLES) --out $(DRAW)/layout
	python3 benches/offset_mc.py $(DRAW)/layout/spec/offset --samples $(SAMPLES)

offset-schematic: views $(VENV)/ready
	-signoff sim $(CONFIG) offset --corner tt --at vcm=0.9 --samples 40 --out $(DRAW)/layout
	-signoff sim $(CONFIG) offset --corner tt --at vcm=0.9 --samples 40 --schematic --out $(DRAW)/schematic
	python3 benches/offset_mc.py $(DRAW)/layout/spec/offset --samples 40 --against $(DRAW)/schematic/spec/offset

# pelgrom offset from the kit's mismatch terms at the operating point
offset-hand: $(VENV)/ready
	python3 benches/offset_hand.py $(CORNER) $(VCM)

# slow second methods of the noise bench where its figure is largest
noise-check: views $(VENV)/ready
	python3 benches/noise_check.py $(NOISE_CORNER) --vcm $(NOISE_VCM) --jobs $(JOBS)

# top view of the drawn layout for the design notes
picture: views $(VENV)/ready
	python3 doc/picture.py build/gds/comparator.gds doc/comparator_layout.png

# the design file is written only when every binding row keeps the margin at its worst corner
size: $(TOOL)
	$(TOOL) size

# predicted figures at every corner from the device tables and the drawn wiring
predict: $(TOOL)
	$(TOOL) predict

# predictions against the last sign-off run; a tau_reg or delay miss must stand in signoff/pending
predict-check: $(TOOL)
	$(TOOL) predict-check

# device tables from the kit's models at every corner of the limits file
tables: $(TOOL)
	$(TOOL) tables --jobs $(JOBS)

clean:
	rm -rf build target
