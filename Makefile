# ticstart: tables, benches and sign-off

PYTHON ?= python3
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup tables tables-check layout layout-check picture unit sim signoff pending test clean

all: test

setup: build/setup.done

build/setup.done: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Device tables for sizing; the digest in doc/ is committed
tables: setup
	$(PYTHON) tools/tables.py -j $(JOBS) --out build/tables --summary doc/device_tables.md

tables-check: setup
	$(PYTHON) tools/tables.py -j $(JOBS) --out build/tables --summary build/tables/device_tables.md
	diff -u doc/device_tables.md build/tables/device_tables.md

# Drawn ring: GDS into build/, its well-diode cell and picture are committed
layout: setup
	$(PYTHON) layout/sbi_ring.py --gds build/layout/sbi_ring.gds --wells circuits/sbi_ring_wells.spice

layout-check: setup
	$(PYTHON) layout/sbi_ring.py --gds build/layout/sbi_ring.gds --wells build/layout/sbi_ring_wells.spice
	diff -u circuits/sbi_ring_wells.spice build/layout/sbi_ring_wells.spice

picture: setup
	$(PYTHON) layout/sbi_ring.py --png doc/sbi_ring.png

unit: setup
	$(PYTHON) -m pytest -q tests

# Main job: start-up from a 200 mV step at the typical corner
sim: setup
	signoff sim signoff/ticstart.toml ready --corner tt

signoff: setup layout-check
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit tables-check signoff pending

clean:
	rm -rf build
