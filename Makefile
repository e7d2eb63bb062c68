# ============================================================================
# Makefile : main job (lib) and tests (check)
# ============================================================================

CARGO   ?= cargo
CORNER  ?= tt_025C_1v80
EBBWATT := target/release/ebbwatt

export PDK_ROOT ?= /opt/pdk

.PHONY: build lib lib-nine sample check

build:
	$(CARGO) build --release --locked

lib: build
	$(EBBWATT) lib --corner $(CORNER) --pending signoff/pending

# energy tables without the held-out runs, in build/nine, sharing build/raw
lib-nine: build
	$(EBBWATT) lib --nine-runs --corner $(CORNER) --pending signoff/pending

# committed library sample and reports, which signoff holds equal to a fresh build
sample: lib
	cp build/lib/$(CORNER)/ebbwatt_$(CORNER).lib lib/
	mkdir -p reports/$(CORNER)
	rm -f reports/$(CORNER)/*
	cp build/reports/$(CORNER)/* reports/$(CORNER)/

check: lib
	$(EBBWATT) map --library build/lib/$(CORNER)/ebbwatt_$(CORNER).lib
	$(EBBWATT) paths --library build/lib/$(CORNER)/ebbwatt_$(CORNER).lib
	$(MAKE) lib-nine
	$(CARGO) test --release --locked
	$(EBBWATT) pending signoff/pending
	$(EBBWATT) compare build/lib/$(CORNER)/ebbwatt_$(CORNER).lib build/nine/lib/$(CORNER)/ebbwatt_$(CORNER).lib
	signoff run signoff/ebbwatt.toml
	signoff run signoff/ebbwatt-nine.toml
