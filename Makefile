# ============================================================================
# Makefile : main job (lib) and tests (check)
# ============================================================================

CARGO   ?= cargo
CORNER  ?= tt_025C_1v80
EBBWATT := target/release/ebbwatt

export PDK_ROOT ?= /opt/pdk

.PHONY: build lib sample check

build:
	$(CARGO) build --release --locked

lib: build
	$(EBBWATT) lib --corner $(CORNER) --pending signoff/pending

# committed library sample and reports, which signoff holds equal to a fresh build
sample: lib
	cp build/lib/$(CORNER)/ebbwatt_$(CORNER).lib lib/
	mkdir -p reports/$(CORNER)
	rm -f reports/$(CORNER)/*
	cp build/reports/$(CORNER)/* reports/$(CORNER)/

check: lib
	$(CARGO) test --release --locked
	$(EBBWATT) pending signoff/pending
	signoff run signoff/ebbwatt.toml
