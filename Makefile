# ============================================================================
# Makefile : main job (lib) and tests (check)
# ============================================================================

CARGO   ?= cargo
CORNER  ?= tt_025C_1v80
EBBWATT := target/release/ebbwatt

export PDK_ROOT ?= /opt/pdk

.PHONY: build lib check

build:
	$(CARGO) build --release --locked

lib: build
	$(EBBWATT) lib --corner $(CORNER) --pending signoff/pending

check: lib
	$(CARGO) test --release --locked
	$(EBBWATT) pending signoff/pending
	signoff run signoff/ebbwatt.toml
