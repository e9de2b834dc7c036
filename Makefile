CARGO ?= cargo
TOOL := target/release/tonelesslatch
CONFIG := signoff/comparator.toml
SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

.PHONY: all views update-views signoff test check quick clean

all: views signoff

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

views: $(TOOL)
	$(TOOL) rules
	$(TOOL) netlist --out build/views/comparator.spice
	$(TOOL) layout --gds build/gds/comparator.gds --lef build/views/comparator.lef

# committed views follow the design file
update-views: views
	cp build/views/comparator.spice build/views/comparator.lef views/

signoff: views
	signoff run $(CONFIG)

test:
	$(CARGO) test --release --locked

check: test views
	signoff run $(CONFIG)

quick:
	ngspice -b tests/cases/comparator_tt.sp

clean:
	rm -rf build target
